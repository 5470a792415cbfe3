#include "drive/drive.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <sstream>
#include <tuple>

#include "deck/deck.h"
#include "kit/detail.h"
#include "measure/measure.h"

namespace eracm::drive {

namespace fs = std::filesystem;

namespace {

const std::string output_name = "drive_points.txt";

long picometres(double metres) { return std::lround(metres * 1e12); }

std::string figure(double value, int digits = 4) {
  std::ostringstream text;
  text.precision(digits);
  text << value;
  return text.str();
}

std::string percent(double fraction) {
  char text[32];
  std::snprintf(text, sizeof text, "%+.2f %%", 100 * fraction);
  return text;
}

int type_of(const std::string& device) { return device.size() > 5 && device.substr(device.size() - 4) == "nmos" ? 1 : -1; }

std::string current_name(std::size_t index) { return "current_" + std::to_string(index + 1); }

// The device lines, one a bias, and the lines that form the type-normalised current of each.
struct Placement {
  std::string devices;
  std::string currents;
  std::string names;
};

template <typename Line>
Placement place(const Geometry& geometry, const std::vector<Bias>& biases, Line device_line) {
  const int gain = type_of(geometry.device);
  std::ostringstream devices, currents, names;
  for (std::size_t index = 0; index < biases.size(); ++index) {
    const std::string k = std::to_string(index + 1);
    devices << "vd" << k << " d" << k << " rail " << deck::number(gain * biases[index].vd) << "\n"
            << "vg" << k << " g" << k << " rail " << deck::number(gain * biases[index].vg) << "\n"
            << device_line(k) << "\n";
    currents << "let " << current_name(index) << " = " << deck::number(-gain) << "*i(vd" << k << ")\n";
    names << (index ? " " : "") << current_name(index);
  }
  return {devices.str(), currents.str(), names.str()};
}

std::string geometry_text(const Geometry& geometry) { return junction::instance_text(geometry.junction_device()); }

run::Job job_of(const std::string& name, const kit::Corner& corner, const Geometry& geometry,
                const std::string& models, const Placement& placement) {
  deck::Values values = {
      {"geometry", geometry.name()},
      {"models", models},
      {"temperature", deck::number(corner.nom_temperature)},
      {"rail", deck::number(type_of(geometry.device) > 0 ? 0.0 : corner.nom_voltage)},
      {"devices", placement.devices},
      {"currents", placement.currents},
      {"names", placement.names},
      {"output", output_name},
  };
  run::Job job;
  job.name = name;
  job.deck = deck::expand_file("drive_points.sp", values);
  job.outputs = {output_name};
  return job;
}

std::string variable(const char* name) {
  const char* value = std::getenv(name);
  return value ? value : "";
}

}  // namespace

const std::vector<std::string>& sg13g2_cells() {
  static const std::vector<std::string> cells = {"sg13g2_inv_1",   "sg13g2_buf_4",   "sg13g2_nand2_1", "sg13g2_nand3_1",
                                                 "sg13g2_a22oi_1", "sg13g2_o21ai_1", "sg13g2_xnor2_1"};
  return cells;
}

// GEOMETRIES
std::string Geometry::name() const {
  const std::string middle = device.substr(5, device.size() - 10);  // lv of sg13_lv_nmos
  char text[96];
  std::snprintf(text, sizeof text, "%s_%c_w%ld_l%ld_ng%d", middle.c_str(), device[device.size() - 4],
                std::lround(width * 1e9), std::lround(length * 1e9), fingers);
  return text;
}

junction::Device Geometry::junction_device() const {
  junction::Device result;
  result.device = device;
  result.width = width;
  result.length = length;
  result.fingers = fingers;
  result.drain = drain;
  result.source = source;
  return result;
}

std::vector<Geometry> geometries(const kit::Paths& paths, const std::vector<std::string>& cells) {
  const auto netlist = kit::Netlist::read(paths.sg13g2_netlist());
  std::map<std::tuple<int, long, long, int, std::string>, Geometry> found;
  for (const auto& cell : cells) {
    if (!netlist.has(cell)) throw DriveError(netlist.path().string() + " has no cell " + cell);
    for (const auto& element : netlist.subcircuit(cell).elements) {
      const std::string device = kit::detail::lower(element.model);
      if (device != "sg13_lv_nmos" && device != "sg13_lv_pmos") continue;
      const std::string where = cell + "/" + element.name;
      const auto value = [&](const std::string& key, const std::string& fallback) {
        const auto entry = element.parameters.find(key);
        if (entry == element.parameters.end() && fallback.empty()) throw DriveError(where + " gives no " + key);
        return kit::detail::spice_number(entry == element.parameters.end() ? fallback : entry->second, where + " " + key);
      };
      Geometry geometry;
      geometry.device = device;
      geometry.width = value("w", "");
      geometry.length = value("l", "");
      const double fingers = value("ng", "1");
      if (!(geometry.width > 0) || !(geometry.length > 0) || !(fingers >= 1) || fingers != std::floor(fingers)) {
        throw DriveError(where + ": w and l must be positive and ng whole");
      }
      geometry.fingers = static_cast<int>(fingers);
      geometry.drain = {value("ad", ""), value("pd", "")};
      geometry.source = {value("as", ""), value("ps", "")};
      for (double size : {geometry.drain.area, geometry.drain.perimeter, geometry.source.area,
                          geometry.source.perimeter}) {
        if (!(size > 0)) throw DriveError(where + ": ad, as, pd and ps must be positive");
      }
      geometry.card = kit::planar_card(paths, device, geometry.length, cell, element.name);
      const auto key = std::make_tuple(-type_of(device), picometres(geometry.length), picometres(geometry.width),
                                       geometry.fingers, device);
      auto& entry = found.emplace(key, geometry).first->second;
      const auto same = [](const junction::Side& a, const junction::Side& b) {
        return std::fabs(a.area - b.area) <= 1e-9 * a.area && std::fabs(a.perimeter - b.perimeter) <= 1e-9 * a.perimeter;
      };
      if (!same(entry.drain, geometry.drain) || !same(entry.source, geometry.source)) {
        throw DriveError(where + ": geometry " + geometry.name() + " has other junctions than in " + entry.cells.front());
      }
      if (std::find(entry.cells.begin(), entry.cells.end(), cell) == entry.cells.end()) entry.cells.push_back(cell);
    }
  }
  std::vector<Geometry> result;
  for (auto& [key, geometry] : found) result.push_back(geometry);
  if (result.empty()) throw DriveError("the cells carry no sg13_lv_nmos or sg13_lv_pmos device");
  return result;
}

// BIAS POINTS
std::vector<Bias> delay_biases(double nom_voltage) {
  return {{nom_voltage, nom_voltage}, {nom_voltage, nom_voltage / 2}, {nom_voltage / 2, nom_voltage}};
}

// DECKS
run::Job psp_job(const kit::Paths& paths, const kit::Corner& corner, const Geometry& geometry,
                 const std::string& models) {
  const auto device = kit::device_deck(paths, corner, kit::test_device(paths, geometry.device));
  const auto placement = place(geometry, delay_biases(corner.nom_voltage), [&](const std::string& k) {
    return "x" + k + " d" + k + " g" + k + " rail rail " + geometry.device + geometry_text(geometry) + " m=1";
  });
  auto job = job_of("drive_kit_" + geometry.name(), corner, geometry, models, placement);
  job.spiceinit = device.spiceinit;
  job.inputs = device.inputs;
  return job;
}

run::Job eracm_job(const kit::Corner& corner, const Geometry& geometry, const fs::path& cards, const fs::path& osdi) {
  const auto placement = place(geometry, delay_biases(corner.nom_voltage), [&](const std::string& k) {
    return "n" + k + " d" + k + " g" + k + " rail rail " + kit::eracm_card(geometry.card) + geometry_text(geometry);
  });
  auto job = job_of("drive_eracm_" + geometry.name(), corner, geometry, ".include " + cards.string(), placement);
  job.spiceinit = "osdi " + osdi.string() + "\n";
  job.inputs = {cards, osdi};
  return job;
}

std::vector<double> read_currents(const fs::path& folder, const std::string& deck, std::size_t count) {
  std::vector<std::string> names;
  for (std::size_t index = 0; index < count; ++index) names.push_back(current_name(index));
  const auto table = measure::read_table(folder / output_name, deck, names);
  std::vector<double> currents;
  for (const auto& name : names) {
    const auto& column = table.at(name);
    if (column.size() != 1) {
      throw DriveError(deck + ": " + name + " has " + std::to_string(column.size()) + " values, expected one");
    }
    if (!(column.front() > 0) || !std::isfinite(column.front())) {
      throw DriveError(deck + ": " + name + " = " + deck::number(column.front()) + " A is not a positive current");
    }
    currents.push_back(column.front());
  }
  return currents;
}

// PLAYBACK
Playback compare(const Geometry& geometry, const std::vector<Bias>& biases, const std::vector<double>& kit,
                 const std::vector<double>& eracm) {
  if (kit.size() != biases.size() || eracm.size() != biases.size()) {
    throw DriveError(geometry.name() + ": " + std::to_string(kit.size()) + " and " + std::to_string(eracm.size()) +
                     " currents for " + std::to_string(biases.size()) + " biases");
  }
  Playback playback;
  playback.geometry = geometry;
  for (std::size_t index = 0; index < biases.size(); ++index) {
    if (!(kit[index] > 0) || !(eracm[index] > 0)) {
      throw DriveError(geometry.name() + ": a current at bias " + std::to_string(index + 1) + " is not positive");
    }
    Point point{biases[index], kit[index], eracm[index], eracm[index] / kit[index] - 1};
    playback.worst = std::max(playback.worst, std::fabs(point.error));
    playback.points.push_back(point);
  }
  return playback;
}

std::vector<Playback> play_back(run::Pool& pool, const kit::Paths& paths, const kit::Corner& corner,
                                const std::vector<Geometry>& geometries, const std::string& models,
                                const fs::path& cards, const fs::path& osdi) {
  std::vector<run::Job> jobs;
  for (const auto& geometry : geometries) {
    jobs.push_back(psp_job(paths, corner, geometry, models));
    jobs.push_back(eracm_job(corner, geometry, cards, osdi));
  }
  const auto results = pool.run(jobs);
  const auto biases = delay_biases(corner.nom_voltage);
  std::vector<Playback> playbacks;
  for (std::size_t index = 0; index < geometries.size(); ++index) {
    const auto kit = read_currents(results[2 * index].folder, jobs[2 * index].name, biases.size());
    const auto eracm = read_currents(results[2 * index + 1].folder, jobs[2 * index + 1].name, biases.size());
    playbacks.push_back(compare(geometries[index], biases, kit, eracm));
  }
  return playbacks;
}

std::string table_text(const std::vector<Playback>& playbacks, double limit_pct) {
  if (playbacks.empty()) throw DriveError("drive table: no geometry");
  std::ostringstream text;
  text << "| Geometry | Card | Cells |";
  for (const auto& point : playbacks.front().points) {
    text << " V_G = " << figure(point.bias.vg) << " V, V_D = " << figure(point.bias.vd) << " V |";
  }
  text << " Worst |\n| --- | --- | --- |";
  for (std::size_t index = 0; index <= playbacks.front().points.size(); ++index) text << " ---: |";
  text << "\n";
  for (const auto& playback : playbacks) {
    std::string cells;
    for (const auto& cell : playback.geometry.cells) cells += (cells.empty() ? "" : ", ") + cell;
    text << "| " << playback.geometry.name() << " | " << playback.geometry.card << " | " << cells << " |";
    for (const auto& point : playback.points) {
      text << " " << figure(point.kit * 1e6) << " uA, " << percent(point.error) << " |";
    }
    text << " " << percent(playback.worst).substr(1) << (100 * playback.worst > limit_pct ? " (misses)" : "") << " |\n";
  }
  return text.str();
}

// JUNCTIONS
JunctionPlayback compare_junction(const Geometry& geometry, const junction::Curve& kit, const junction::Curve& eracm,
                                  double nom_voltage) {
  if (kit.reverse != eracm.reverse) throw DriveError(geometry.name() + ": the junction curves have other biases");
  JunctionPlayback playback;
  playback.geometry = geometry;
  const std::string rail = figure(nom_voltage);
  playback.points = {
      {"C(0 V)", junction::capacitance_at(kit.reverse, kit.drain, 0),
       junction::capacitance_at(eracm.reverse, eracm.drain, 0), 0},
      {"C(" + rail + " V)", junction::capacitance_at(kit.reverse, kit.drain, nom_voltage),
       junction::capacitance_at(eracm.reverse, eracm.drain, nom_voltage), 0},
      {"Q(0 to " + rail + " V)", junction::charge_to(kit.reverse, kit.drain, nom_voltage),
       junction::charge_to(eracm.reverse, eracm.drain, nom_voltage), 0},
  };
  for (auto& point : playback.points) {
    if (!(point.kit > 0) || !(point.eracm > 0)) {
      throw DriveError(geometry.name() + ": the drain junction's " + point.figure + " is not positive");
    }
    point.error = point.eracm / point.kit - 1;
    playback.worst = std::max(playback.worst, std::fabs(point.error));
  }
  return playback;
}

std::vector<JunctionPlayback> play_back_junctions(run::Pool& pool, const kit::Paths& paths, const kit::Corner& corner,
                                                  const std::vector<Geometry>& geometries, const std::string& models,
                                                  const fs::path& cards, const fs::path& osdi) {
  std::vector<run::Job> jobs;
  for (const auto& geometry : geometries) {
    jobs.push_back(junction::kit_job(paths, corner, geometry.junction_device(), models, "junction_kit_" + geometry.name()));
    jobs.push_back(junction::eracm_job(corner, geometry.junction_device(), geometry.card, cards, osdi,
                                       "junction_eracm_" + geometry.name()));
  }
  const auto results = pool.run(jobs);
  const auto biases = junction::reverse_biases(corner.nom_voltage);
  std::vector<JunctionPlayback> playbacks;
  for (std::size_t index = 0; index < geometries.size(); ++index) {
    const auto kit = junction::read_curve(results[2 * index].folder, jobs[2 * index].name, biases);
    const auto eracm = junction::read_curve(results[2 * index + 1].folder, jobs[2 * index + 1].name, biases);
    playbacks.push_back(compare_junction(geometries[index], kit, eracm, corner.nom_voltage));
  }
  return playbacks;
}

std::string junction_table_text(const std::vector<JunctionPlayback>& playbacks, double limit_pct) {
  if (playbacks.empty()) throw DriveError("junction table: no geometry");
  std::ostringstream text;
  text << "| Geometry | Card | ad (um^2), pd (um) |";
  for (const auto& point : playbacks.front().points) text << " " << point.figure << " |";
  text << " Worst |\n| --- | --- | --- |";
  for (std::size_t index = 0; index <= playbacks.front().points.size(); ++index) text << " ---: |";
  text << "\n";
  for (const auto& playback : playbacks) {
    const auto& geometry = playback.geometry;
    text << "| " << geometry.name() << " | " << geometry.card << " | " << figure(geometry.drain.area * 1e12) << ", "
         << figure(geometry.drain.perimeter * 1e6) << " |";
    for (const auto& point : playback.points) {
      text << " " << figure(point.kit * 1e15) << (point.figure.front() == 'Q' ? " fC, " : " fF, ")
           << percent(point.error) << " |";
    }
    text << " " << percent(playback.worst).substr(1) << (100 * playback.worst > limit_pct ? " (misses)" : "") << " |\n";
  }
  return text.str();
}

// SIGN-OFF BENCH
int run_bench(const fs::path& cards, const fs::path& osdi, const std::vector<std::string>& held,
              const std::vector<std::string>& held_junctions, std::ostream& out, std::ostream& errors) {
  const std::string folder = variable("SIGNOFF_DIR");
  const std::string header = variable("SIGNOFF_HEADER");
  try {
    if (folder.empty() || header.empty()) throw DriveError("SIGNOFF_DIR and SIGNOFF_HEADER must be set");
    if (!fs::is_regular_file(header)) throw DriveError(header + ": the sign-off's model header is missing");
    if (held.empty()) throw DriveError("no geometry is held");
    if (held_junctions.empty()) throw DriveError("no geometry's junction is held");
    const auto paths = kit::Paths::from_environment();
    const auto corner = kit::signoff_corner(paths, kit::Kit::sg13g2);
    const auto all = geometries(paths, sg13g2_cells());
    for (const auto& [list, option] : {std::make_pair(&held, "--held"), std::make_pair(&held_junctions, "--held-junctions")}) {
      for (const auto& name : *list) {
        const bool known = std::any_of(all.begin(), all.end(), [&](const Geometry& g) { return g.name() == name; });
        if (!known) {
          throw DriveError("geometry " + name + " of " + option + " is not one of the cells' geometries");
        }
      }
    }

    const auto biases = delay_biases(corner.nom_voltage);
    double worst = 0;
    for (const auto& geometry : all) {
      const auto kit_job = psp_job(paths, corner, geometry, ".include " + header);
      const auto eracm = eracm_job(corner, geometry, fs::absolute(cards), fs::absolute(osdi));
      for (const auto* job : {&kit_job, &eracm}) run::run_once(*job, fs::path(folder) / job->name);
      const auto playback =
          compare(geometry, biases, read_currents(fs::path(folder) / kit_job.name, kit_job.name, biases.size()),
                  read_currents(fs::path(folder) / eracm.name, eracm.name, biases.size()));
      const bool counted = std::find(held.begin(), held.end(), geometry.name()) != held.end();
      if (counted) worst = std::max(worst, playback.worst);
      errors << "eracm drive-playback: " << corner.name << " " << geometry.name() << " (" << geometry.card << ")"
             << (counted ? "" : ", not held") << ":";
      for (const auto& point : playback.points) {
        errors << " " << percent(point.error) << " at V_G = " << figure(point.bias.vg) << " V, V_D = "
               << figure(point.bias.vd) << " V;";
      }
      errors << " worst " << percent(playback.worst).substr(1) << "\n";
    }

    // JUNCTIONS
    const auto biases_of_junctions = junction::reverse_biases(corner.nom_voltage);
    double junction_worst = 0;
    for (const auto& geometry : all) {
      const auto kit_job = junction::kit_job(paths, corner, geometry.junction_device(), ".include " + header,
                                             "junction_kit_" + geometry.name());
      const auto eracm = junction::eracm_job(corner, geometry.junction_device(), geometry.card, fs::absolute(cards),
                                             fs::absolute(osdi), "junction_eracm_" + geometry.name());
      for (const auto* job : {&kit_job, &eracm}) run::run_once(*job, fs::path(folder) / job->name);
      const auto playback = compare_junction(
          geometry, junction::read_curve(fs::path(folder) / kit_job.name, kit_job.name, biases_of_junctions),
          junction::read_curve(fs::path(folder) / eracm.name, eracm.name, biases_of_junctions), corner.nom_voltage);
      const bool counted =
          std::find(held_junctions.begin(), held_junctions.end(), geometry.name()) != held_junctions.end();
      if (counted) junction_worst = std::max(junction_worst, playback.worst);
      errors << "eracm drive-playback: " << corner.name << " " << geometry.name() << " drain junction"
             << (counted ? "" : ", not held") << ":";
      for (const auto& point : playback.points) errors << " " << percent(point.error) << " in " << point.figure << ";";
      errors << " worst " << percent(playback.worst).substr(1) << "\n";
    }
    out << "worst_pct = " << figure(100 * worst, 6) << "\n";
    out << "junction_worst_pct = " << figure(100 * junction_worst, 6) << "\n";
    return 0;
  } catch (const std::exception& error) {
    errors << "eracm drive-playback: " << error.what() << "\n";
    return 1;
  }
}

}  // namespace eracm::drive
