#include <cmath>
#include <cstdio>
#include <sstream>
#include <utility>

#include "deck/deck.h"
#include "fit/fit.h"
#include "measure/measure.h"

namespace eracm::fit {

namespace {

constexpr double source_span = 0.9;    // V
constexpr double source_step = 1e-3;  // V
constexpr double bias_tolerance = 1e-9;  // V; ngspice accumulates its sweep steps

// The whole count of steps nearest span/step, a multiple of `multiple`.
long step_count(double span, double step, long multiple, const std::string& what) {
  const double steps = span / (step * multiple);
  const long count = std::isfinite(steps) && steps < 1e6 ? multiple * std::lround(steps) : 0;
  if (count < multiple) {
    std::ostringstream message;
    message << what << ": a span of " << span << " V holds no whole count of steps near " << step << " V";
    throw FitError(message.str());
  }
  return count;
}

double nanovolts(double value) { return std::round(value * 1e9) / 1e9; }

// Points start, start + step, ... up to top in `steps` equal steps. They are rounded to 1 nV so that the reports
// print 0.6 V and not 0.6000000000000001 V, and so that the last point is the rail itself.
std::vector<double> grid(double start, double top, long steps) {
  std::vector<double> points;
  for (long index = 0; index <= steps; ++index) points.push_back(nanovolts(start + index * (top - start) / steps));
  return points;
}

std::vector<double> rail_grid(double nom_voltage, double step, long multiple, const std::string& what) {
  return grid(0, nom_voltage, step_count(nom_voltage, step, multiple, what));
}

// A grid deck sweeps 0 V to the rail by its step, printed to 15 digits so that a round step reads as written. The
// sum of the steps stays within 1e-14 V of the rail, inside the 2.2e-13 V by which ngspice lets a DC sweep pass
// its end and still take the last point.
std::string step_text(const std::vector<double>& points) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.15g", points.back() / static_cast<double>(points.size() - 1));
  return buffer;
}

deck::Values common_values(const kit::DeviceDeck& device, const std::string& card, const kit::Corner& corner) {
  const int type = card_type(card);
  return {
      {"card", card},
      {"models", device.models},
      {"device", device.instance},
      {"temperature", deck::number(corner.nom_temperature)},
      {"rail", deck::number(type > 0 ? 0.0 : corner.nom_voltage)},
      {"gain", deck::number(type)},
  };
}

run::Job job_skeleton(const kit::DeviceDeck& device) {
  run::Job job;
  job.spiceinit = device.spiceinit;
  job.inputs = device.inputs;
  return job;
}

double thermal_voltage(const kit::Corner& corner) { return model::thermal_voltage(corner.nom_temperature); }

std::string sweep_output(std::size_t index) { return "sweep_" + std::to_string(index + 1) + ".txt"; }

const std::vector<double>& column(const measure::Table& table, const std::string& name) { return table.at(name); }

}  // namespace

// BIAS PLAN
int card_type(const std::string& named) {
  const std::string card = kit::kit_device(named);
  if (card.rfind("nmos_", 0) == 0 && card.size() > 5) return 1;
  if (card.rfind("pmos_", 0) == 0 && card.size() > 5) return -1;
  const auto ends = [&](const std::string& tail) {
    return card.size() > tail.size() + 5 && card.rfind("sg13_", 0) == 0 &&
           card.compare(card.size() - tail.size(), tail.size(), tail) == 0;
  };
  if (ends("_nmos")) return 1;
  if (ends("_pmos")) return -1;
  throw FitError("card " + card + ": not an nmos_, pmos_, sg13_*_nmos or sg13_*_pmos card");
}

model::Instance reference_instance(const model::Parameters& parameters) {
  model::Instance instance;
  instance.length = parameters.lref;
  instance.nfin = 1;
  instance.width = parameters.wref;
  return instance;
}

model::Terminals terminals_of(int type, double nom_voltage, double vd, double vg, double vs) {
  if (type == 1) return {vd, vg, vs, 0.0};
  if (type == -1) return {nom_voltage - vd, nom_voltage - vg, nom_voltage - vs, nom_voltage};
  throw FitError("device type must be 1 or -1, got " + std::to_string(type));
}

double guard_offset(double phit, double ideality) { return guard_offset_phit * ideality * phit; }

std::vector<double> iv_grid(double nom_voltage) { return rail_grid(nom_voltage, iv_step, 2, "I-V grid"); }

std::vector<double> cv_grid(double nom_voltage) { return rail_grid(nom_voltage, cv_step, 1, "C-V grid"); }

std::vector<double> gate_voltages(double nom_voltage) {
  return grid(gate_start, nom_voltage, step_count(nom_voltage - gate_start, gate_step, 1, "V_G list"));
}

std::vector<double> source_voltages(double vg, double phit) {
  if (!(phit > 0) || !std::isfinite(phit)) throw FitError("phi_t " + std::to_string(phit) + " V is not positive");
  const long below = std::lround(source_span / source_step);
  const long above = static_cast<long>(std::ceil(guard_offset(phit, ideality_limit) / source_step - 1e-6));
  std::vector<double> sources;
  for (long index = 0; index <= below + above; ++index) sources.push_back(vg - source_span + index * source_step);
  return sources;
}

// DECKS
// BSIM-CMG reports ids as the drain current in the terminal's own sign (negative for a p-type card in forward
// operation) and didsdvs, didsdvg, didsdvd as derivatives of ids against the terminal voltages. The mirror flips
// the current and every voltage, so the derivatives are already those of the normalised current, and only ids
// takes the type's sign. PSP 103 gives gm, gds and gmb, positive under the mirror (kit::device_deck). The sign
// tests in tests/fit compare both with central differences on a p-type card.
run::Job sweep_job(const kit::Paths& paths, const std::string& card, const kit::Corner& corner, double drain,
                   const std::vector<double>& gates) {
  const int type = card_type(card);
  const auto device = kit::device_deck(paths, corner, kit::test_device(paths, card));
  const double phit = thermal_voltage(corner);
  std::ostringstream sweeps;
  for (std::size_t index = 0; index < gates.size(); ++index) {
    const double vg = gates[index];
    const auto sources = source_voltages(vg, phit);
    sweeps << "\n* V_G = " << deck::number(vg) << " V\n"
           << "alter vgn " << deck::number(vg) << "\n"
           << "dc vsn " << deck::number(nanovolts(sources.front())) << " " << deck::number(nanovolts(sources.back()))
           << " " << deck::number(source_step) << "\n"
           << "let vs = v(sn)\n"
           << "let id = " << deck::number(-type) << "*i(ed)\n"
           << "let ids = " << device.ids << "\n"
           << "let gms = " << device.gms << "\n"
           << "let gmg = " << device.gmg << "\n"
           << "let gmd = " << device.gmd << "\n"
           << "wrdata " << sweep_output(index) << " vs id ids gms gmg gmd\n";
  }

  deck::Values values = common_values(device, card, corner);
  values["drain"] = deck::number(drain);
  values["sweeps"] = sweeps.str();
  values["saved"] = kit::saved_vectors({device.ids, device.gms, device.gmg, device.gmd});

  run::Job job = job_skeleton(device);
  job.name = "sweep_vs_" + card;
  const auto standard = gate_voltages(corner.nom_voltage);
  if (drain != corner.nom_voltage || gates != standard) {
    job.name += "_vd" + deck::number(drain) + "_vg" + deck::number(gates.front()) + "_" + deck::number(gates.back()) +
                "_" + std::to_string(gates.size());
  }
  job.deck = deck::expand_file("sweep_vs.sp", values);
  for (std::size_t index = 0; index < gates.size(); ++index) job.outputs.push_back(sweep_output(index));
  return job;
}

run::Job iv_job(const kit::Paths& paths, const std::string& card, const kit::Corner& corner) {
  const auto points = iv_grid(corner.nom_voltage);
  const auto device = kit::device_deck(paths, corner, kit::test_device(paths, card));
  deck::Values values = common_values(device, card, corner);
  values["top"] = deck::number(points.back());
  values["step"] = step_text(points);
  values["current_sign"] = deck::number(-card_type(card));

  run::Job job = job_skeleton(device);
  job.name = "grid_iv_" + card;
  job.deck = deck::expand_file("grid_iv.sp", values);
  job.outputs = {"iv_normal.txt", "iv_exchanged.txt"};
  return job;
}

run::Job cv_job(const kit::Paths& paths, const std::string& card, const kit::Corner& corner) {
  const auto points = cv_grid(corner.nom_voltage);
  const auto device = kit::device_deck(paths, corner, kit::test_device(paths, card));
  deck::Values values = common_values(device, card, corner);
  values["top"] = deck::number(points.back());
  values["step"] = step_text(points);
  values["saved"] = kit::saved_vectors({device.cgg, device.cgs, device.cgd});
  values["cgg"] = device.cgg;
  values["cgs"] = device.cgs;
  values["cgd"] = device.cgd;
  values["device_model"] = kit::device_model(corner.kit);

  run::Job job = job_skeleton(device);
  job.name = "grid_cv_" + card;
  job.deck = deck::expand_file("grid_cv.sp", values);
  job.outputs = {"cv.txt"};
  return job;
}

// READERS
namespace {

Sweep sweep_of_table(const measure::Table& table, const std::string& deck, double vg, double phit) {
  const std::string where = "deck " + deck + ", V_G = " + deck::number(vg) + " V";
  const auto expected = source_voltages(vg, phit);
  const auto& vs = column(table, "vs");
  if (vs.size() != expected.size()) {
    throw FitError(where + ": " + std::to_string(vs.size()) + " sweep points, expected " +
                   std::to_string(expected.size()));
  }
  for (std::size_t row = 0; row < vs.size(); ++row) {
    if (std::fabs(vs[row] - expected[row]) > bias_tolerance) {
      throw FitError(where + ": row " + std::to_string(row + 1) + " has V_S = " + deck::number(vs[row]) +
                     " V, expected " + deck::number(expected[row]) + " V");
    }
  }

  Sweep sweep;
  sweep.vg = vg;
  sweep.vs = expected;
  sweep.id = column(table, "id");
  sweep.gms = column(table, "gms");
  sweep.gmg = column(table, "gmg");
  sweep.gmd = column(table, "gmd");
  return sweep;
}

const std::vector<std::string> sweep_columns = {"vs", "id", "ids", "gms", "gmg", "gmd"};

// Matches every row of a nested sweep to one point of the square grid.
std::vector<std::pair<long, long>> grid_indices(const std::vector<double>& outer, const std::vector<double>& inner,
                                                const std::vector<double>& points, const std::string& where) {
  const std::size_t size = points.size();
  if (outer.size() != size * size || inner.size() != size * size) {
    throw FitError(where + ": " + std::to_string(outer.size()) + " rows, expected " + std::to_string(size * size));
  }
  const double step = points[1] - points[0];
  std::vector<std::pair<long, long>> indices;
  std::vector<bool> seen(size * size, false);
  for (std::size_t row = 0; row < outer.size(); ++row) {
    const long first = std::lround(outer[row] / step);
    const long second = std::lround(inner[row] / step);
    const bool on_grid = first >= 0 && second >= 0 && first < static_cast<long>(size) &&
                         second < static_cast<long>(size) &&
                         std::fabs(outer[row] - points[first]) <= bias_tolerance &&
                         std::fabs(inner[row] - points[second]) <= bias_tolerance;
    if (!on_grid) throw FitError(where + ": row " + std::to_string(row + 1) + " is off the planned grid");
    const std::size_t slot = first * size + second;
    if (seen[slot]) throw FitError(where + ": row " + std::to_string(row + 1) + " repeats a grid point");
    seen[slot] = true;
    indices.emplace_back(first, second);
  }
  return indices;
}

}  // namespace

Sweep parse_sweep(const std::string& text, const std::string& deck, double vg, double phit) {
  return sweep_of_table(measure::parse_table(text, deck, sweep_columns), deck, vg, phit);
}

std::vector<Sweep> read_sweeps(const std::filesystem::path& folder, const std::string& deck,
                               const std::vector<double>& gates, double phit) {
  std::vector<Sweep> sweeps;
  for (std::size_t index = 0; index < gates.size(); ++index) {
    const auto name = sweep_output(index);
    const auto table = measure::read_table(folder / name, deck + " " + name, sweep_columns);
    sweeps.push_back(sweep_of_table(table, deck + " " + name, gates[index], phit));
  }
  return sweeps;
}

std::vector<IvPoint> read_iv(const std::filesystem::path& folder, const std::string& deck, double nom_voltage) {
  const auto points = iv_grid(nom_voltage);
  std::vector<IvPoint> result;
  for (const bool exchanged : {false, true}) {
    const std::string name = exchanged ? "iv_exchanged.txt" : "iv_normal.txt";
    const std::string swept = exchanged ? "vs" : "vd";
    const auto table = measure::read_table(folder / name, deck + " " + name, {"vg", swept, "id"});
    const auto indices = grid_indices(column(table, "vg"), column(table, swept), points, "deck " + deck + " " + name);
    const auto& current = column(table, "id");
    for (std::size_t row = 0; row < indices.size(); ++row) {
      IvPoint point;
      point.vg = points[indices[row].first];
      (exchanged ? point.vs : point.vd) = points[indices[row].second];
      point.id = current[row];
      point.held_back = indices[row].first % 2 != 0 || indices[row].second % 2 != 0;
      result.push_back(point);
    }
  }
  return result;
}

std::vector<CvPoint> read_cv(const std::filesystem::path& folder, const std::string& deck, double nom_voltage) {
  const auto points = cv_grid(nom_voltage);
  const auto table = measure::read_table(folder / "cv.txt", deck + " cv.txt", {"vg", "vd", "cgg", "cgs", "cgd"});
  const auto indices = grid_indices(column(table, "vg"), column(table, "vd"), points, "deck " + deck + " cv.txt");
  std::vector<CvPoint> result;
  for (std::size_t row = 0; row < indices.size(); ++row) {
    CvPoint point;
    point.vg = points[indices[row].first];
    point.vd = points[indices[row].second];
    point.cgg = column(table, "cgg")[row];
    point.cgs = column(table, "cgs")[row];
    point.cgd = column(table, "cgd")[row];
    for (const double value : {point.cgg, point.cgs, point.cgd}) {
      if (!(value > 0)) {
        throw FitError("deck " + deck + ": capacitance " + deck::number(value) + " F at V_G = " +
                       deck::number(point.vg) + " V, V_D = " + deck::number(point.vd) + " V is not positive");
      }
    }
    result.push_back(point);
  }
  return result;
}

std::vector<Measurement> measure_cards(run::Pool& pool, const kit::Paths& paths, const std::vector<std::string>& cards,
                                       const kit::Corner& corner) {
  // Three decks a card, and on SG13G2 a fourth with the junctions of the card's fit device.
  const auto gates = gate_voltages(corner.nom_voltage);
  std::vector<run::Job> jobs;
  std::vector<std::size_t> first;
  std::vector<std::optional<junction::Device>> junction_devices;
  for (const auto& card : cards) {
    first.push_back(jobs.size());
    jobs.push_back(sweep_job(paths, card, corner, corner.nom_voltage, gates));
    jobs.push_back(iv_job(paths, card, corner));
    jobs.push_back(cv_job(paths, card, corner));
    junction_devices.emplace_back();
    if (corner.kit == kit::Kit::sg13g2) {
      junction_devices.back() = junction::fit_device(paths, card);
      const auto device = kit::device_deck(paths, corner, kit::test_device(paths, card));
      jobs.push_back(junction::kit_job(paths, corner, *junction_devices.back(), device.models, "junction_cv_" + card));
    }
  }
  first.push_back(jobs.size());
  const auto results = pool.run(jobs);
  if (results.size() != jobs.size()) throw FitError("job pool returned " + std::to_string(results.size()) +
                                                    " results for " + std::to_string(jobs.size()) + " jobs");

  std::string simulator;
  std::istringstream version(run::ngspice_version());
  for (std::string line; std::getline(version, line);) {
    const auto release = line.find("ngspice-");
    if (release != std::string::npos) {
      simulator = line.substr(release, line.find(' ', release) - release);
      break;
    }
  }
  if (simulator.empty()) throw FitError("ngspice --version names no release");

  std::vector<Measurement> measurements;
  for (std::size_t index = 0; index < cards.size(); ++index) {
    const std::size_t at = first[index];
    Measurement measurement;
    measurement.card = cards[index];
    measurement.type = card_type(cards[index]);
    measurement.corner = corner;
    measurement.device = kit::test_device(paths, cards[index]);
    measurement.model_file = kit::device_deck(paths, corner, measurement.device).inputs.front().filename().string();
    measurement.simulator = simulator;
    measurement.sweeps = read_sweeps(results[at].folder, jobs[at].name, gates, thermal_voltage(corner));
    for (auto& one : measurement.sweeps) one.vd = corner.nom_voltage;
    measurement.iv = read_iv(results[at + 1].folder, jobs[at + 1].name, corner.nom_voltage);
    measurement.cv = read_cv(results[at + 2].folder, jobs[at + 2].name, corner.nom_voltage);
    if (junction_devices[index]) {
      measurement.junction_device = junction_devices[index];
      measurement.junction = junction::read_curve(results[at + 3].folder, jobs[at + 3].name,
                                                  junction::reverse_biases(corner.nom_voltage));
    }
    for (std::size_t job = at; job < first[index + 1]; ++job) {
      measurement.runs.push_back(jobs[job].name + " " + results[job].folder.filename().string());
    }
    measurements.push_back(std::move(measurement));
  }
  return measurements;
}

// MODEL SWEEPS
double normalised_current(const model::Parameters& parameters, const kit::Corner& corner, double vd, double vg,
                          double vs) {
  const auto terminals = terminals_of(parameters.type, corner.nom_voltage, vd, vg, vs);
  return parameters.type *
         model::evaluate(parameters, reference_instance(parameters), terminals, corner.nom_temperature).id;
}

model::Capacitances normalised_capacitances(const model::Parameters& parameters, const kit::Corner& corner, double vd,
                                           double vg) {
  const auto terminals = terminals_of(parameters.type, corner.nom_voltage, vd, vg, 0);
  return model::capacitances(parameters, reference_instance(parameters), terminals, corner.nom_temperature);
}

std::vector<Sweep> model_sweeps(const model::Parameters& parameters, const kit::Corner& corner,
                                const std::vector<double>& gates) {
  constexpr double step = 1e-6;  // V; central differences
  const double vd = corner.nom_voltage;
  std::vector<Sweep> sweeps;
  for (const double vg : gates) {
    Sweep sweep;
    sweep.vg = vg;
    sweep.vd = vd;
    sweep.vs = source_voltages(vg, thermal_voltage(corner));
    for (const double vs : sweep.vs) {
      auto current = [&](double drain, double gate, double source) {
        return normalised_current(parameters, corner, drain, gate, source);
      };
      sweep.id.push_back(current(vd, vg, vs));
      sweep.gms.push_back(-(current(vd, vg, vs + step) - current(vd, vg, vs - step)) / (2 * step));
      sweep.gmg.push_back((current(vd, vg + step, vs) - current(vd, vg - step, vs)) / (2 * step));
      sweep.gmd.push_back((current(vd + step, vg, vs) - current(vd - step, vg, vs)) / (2 * step));
    }
    sweeps.push_back(std::move(sweep));
  }
  return sweeps;
}

}  // namespace eracm::fit
