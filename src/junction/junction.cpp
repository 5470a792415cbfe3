#include "junction/junction.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

#include "deck/deck.h"
#include "measure/measure.h"

namespace eracm::junction {

namespace fs = std::filesystem;

namespace {

const std::string output_name = "junction.txt";
constexpr double bias_tolerance = 1e-9;  // V; ngspice accumulates its sweep steps

std::size_t grid_index(const std::vector<double>& reverse, double bias, const std::string& what) {
  for (std::size_t index = 0; index < reverse.size(); ++index) {
    if (std::fabs(reverse[index] - bias) < bias_tolerance) return index;
  }
  throw JunctionError(what + ": " + deck::number(bias) + " V is not a bias of the grid");
}

run::Job job_of(const std::string& name, const kit::Corner& corner, const Device& device, const std::string& title,
                const std::string& models, const std::string& line, const std::string& operating_point) {
  const int type = device_type(device.device);
  const auto biases = reverse_biases(corner.nom_voltage);
  const std::string cjd = operating_point + "[cjd]";
  const std::string cjs = operating_point + "[cjs]";
  deck::Values values = {
      {"geometry", device.device + instance_text(device)},
      {"device_model", title},
      {"models", models},
      {"temperature", deck::number(corner.nom_temperature)},
      {"rail", deck::number(type > 0 ? 0.0 : corner.nom_voltage)},
      {"body_gain", deck::number(-type)},
      {"device", line},
      {"saved", cjd + " " + cjs},
      {"start", deck::number(biases.front())},
      {"stop", deck::number(biases.back())},
      {"step", deck::number(bias_step)},
      {"cjd", cjd},
      {"cjs", cjs},
  };
  run::Job job;
  job.name = name;
  job.deck = deck::expand_file("junction_cv.sp", values);
  job.outputs = {output_name};
  return job;
}

}  // namespace

// GEOMETRY
int device_type(const std::string& device) {
  const auto ends = [&](const std::string& tail) {
    return device.size() >= tail.size() && device.compare(device.size() - tail.size(), tail.size(), tail) == 0;
  };
  if (ends("nmos")) return 1;
  if (ends("pmos")) return -1;
  throw JunctionError("device " + device + " is neither an nmos nor a pmos");
}

std::string instance_text(const Device& device) {
  return " w=" + deck::number(device.width) + " l=" + deck::number(device.length) +
         " ng=" + std::to_string(device.fingers) + " ad=" + deck::number(device.drain.area) +
         " as=" + deck::number(device.source.area) + " pd=" + deck::number(device.drain.perimeter) +
         " ps=" + deck::number(device.source.perimeter);
}

Device fit_device(const kit::Paths& paths, const std::string& card) {
  const auto test = kit::test_device(paths, card);
  if (test.kit != kit::Kit::sg13g2) throw JunctionError("card " + card + " has no planar test device");
  if (!(test.drain_area > 0) || !(test.drain_perimeter > 0)) {
    throw JunctionError("card " + card + ": no single-finger line of its test device in the kit's netlist gives ad "
                        "and pd");
  }
  Device device;
  device.device = test.card;
  device.width = test.width;
  device.length = test.length;
  device.fingers = 1;
  device.drain = {test.drain_area, test.drain_perimeter};
  device.source = {test.drain_area, 2 * test.drain_perimeter};
  return device;
}

// BIAS GRID
std::vector<double> reverse_biases(double nom_voltage) {
  const double span = nom_voltage + forward_span;
  const long steps = std::lround(span / bias_step);
  if (!(nom_voltage > 0) || std::fabs(steps * bias_step - span) > bias_tolerance) {
    throw JunctionError("the rail " + deck::number(nom_voltage) + " V is not a whole count of " +
                        deck::number(bias_step) + " V steps from " + deck::number(-forward_span) + " V");
  }
  std::vector<double> biases;
  for (long index = 0; index <= steps; ++index) {
    biases.push_back(std::round((-forward_span + index * bias_step) * 1e9) / 1e9);
  }
  return biases;
}

// DECKS
run::Job kit_job(const kit::Paths& paths, const kit::Corner& corner, const Device& device, const std::string& models,
                 const std::string& name) {
  const auto test = kit::test_device(paths, device.device);
  const auto placement = kit::device_deck(paths, corner, test);
  auto job = job_of(name, corner, device, kit::device_model(corner.kit), models,
                    "x1 d g s b " + device.device + instance_text(device) + " m=1", "@n.x1.n" + device.device);
  job.spiceinit = placement.spiceinit;
  job.inputs = placement.inputs;
  return job;
}

run::Job eracm_job(const kit::Corner& corner, const Device& device, const std::string& card, const fs::path& cards,
                   const fs::path& osdi, const std::string& name) {
  auto job = job_of(name, corner, device, "eracm", ".include " + cards.string(),
                    "n1 d g s b " + kit::eracm_card(card) + instance_text(device), "@n1");
  job.spiceinit = "osdi " + osdi.string() + "\n";
  job.inputs = {cards, osdi};
  return job;
}

// CURVES
Curve parse_curve(const std::string& text, const std::string& deck, const std::vector<double>& biases) {
  const auto table = measure::parse_table(text, deck, {"reverse", "cjd", "cjs"});
  Curve curve{table.at("reverse"), table.at("cjd"), table.at("cjs")};
  if (curve.reverse.size() != biases.size()) {
    throw JunctionError(deck + ": " + std::to_string(curve.reverse.size()) + " biases, expected " +
                        std::to_string(biases.size()));
  }
  for (std::size_t index = 0; index < biases.size(); ++index) {
    if (std::fabs(curve.reverse[index] - biases[index]) > bias_tolerance) {
      throw JunctionError(deck + ": row " + std::to_string(index + 1) + " is at " + deck::number(curve.reverse[index]) +
                          " V, expected " + deck::number(biases[index]) + " V");
    }
    curve.reverse[index] = biases[index];
    if (!(curve.drain[index] > 0) || !(curve.source[index] > 0)) {
      throw JunctionError(deck + ": a junction capacitance at " + deck::number(biases[index]) + " V is not positive");
    }
  }
  return curve;
}

Curve read_curve(const fs::path& folder, const std::string& deck, const std::vector<double>& biases) {
  const auto file = folder / output_name;
  if (!fs::is_regular_file(file)) throw JunctionError(deck + ": " + file.string() + " is missing");
  std::ifstream stream(file);
  std::ostringstream text;
  text << stream.rdbuf();
  return parse_curve(text.str(), deck, biases);
}

double capacitance_at(const std::vector<double>& reverse, const std::vector<double>& capacitance, double bias) {
  if (reverse.size() != capacitance.size()) throw JunctionError("a curve's biases and capacitances differ in count");
  return capacitance[grid_index(reverse, bias, "capacitance")];
}

double charge_to(const std::vector<double>& reverse, const std::vector<double>& capacitance, double bias) {
  if (reverse.size() != capacitance.size()) throw JunctionError("a curve's biases and capacitances differ in count");
  const auto from = grid_index(reverse, 0, "charge");
  const auto to = grid_index(reverse, bias, "charge");
  double charge = 0;
  for (std::size_t index = std::min(from, to); index < std::max(from, to); ++index) {
    charge += (reverse[index + 1] - reverse[index]) * (capacitance[index] + capacitance[index + 1]) / 2;
  }
  return to >= from ? charge : -charge;
}

std::vector<double> model_curve(const model::Parameters& parameters, const Side& side,
                                const std::vector<double>& reverse) {
  std::vector<double> curve;
  for (double bias : reverse) curve.push_back(model::junction(parameters, side.area, side.perimeter, bias).capacitance);
  return curve;
}

}  // namespace eracm::junction
