#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "model/model.h"
#include "run/run.h"

namespace eracm::junction {

// Every failure names the device, the deck or the file.
struct JunctionError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// GEOMETRY
struct Side {
  double area = 0;       // m^2, all fingers
  double perimeter = 0;  // m, all fingers
};

// One device line: the kit's subcircuit, its size and the junction of each side.
struct Device {
  std::string device;  // sg13_lv_nmos
  double width = 0;    // m, all fingers
  double length = 0;   // m
  int fingers = 1;
  Side drain, source;
};
int device_type(const std::string& device);  // +1 for *_nmos, -1 for *_pmos
// " w=... l=... ng=... ad=... as=... pd=... ps=..." for an instance line.
std::string instance_text(const Device& device);

// The device that a card's junctions are fitted on: the card's test device, its drain with the area and perimeter
// of the most frequent single-finger instance line of that size in the kit's netlist, and its source with the
// same area and twice the perimeter, so that the two sides tell the area and perimeter parts apart.
Device fit_device(const kit::Paths& paths, const std::string& card);

// BIAS GRID
// Reverse bias of both junctions, type-normalised, from forward_span forward to the rail in steps of bias_step.
// The cells' nodes pass the rails by less than forward_span.
constexpr double forward_span = 0.3;  // V
constexpr double bias_step = 0.01;    // V
std::vector<double> reverse_biases(double nom_voltage);

// DECKS
// The kit's device inside its subcircuit with PSP 103's own junction capacitances, and the device's eracm card from
// a card library through the compiled model. models is the .lib or .include line.
run::Job kit_job(const kit::Paths& paths, const kit::Corner& corner, const Device& device, const std::string& models,
                 const std::string& name);
run::Job eracm_job(const kit::Corner& corner, const Device& device, const std::string& card,
                   const std::filesystem::path& cards, const std::filesystem::path& osdi, const std::string& name);

// CURVES
struct Curve {
  std::vector<double> reverse;  // V
  std::vector<double> drain;    // F
  std::vector<double> source;   // F
};
// A missing, short or garbled table, a bias off the grid or a capacitance that is not positive is an error.
Curve read_curve(const std::filesystem::path& folder, const std::string& deck, const std::vector<double>& biases);
Curve parse_curve(const std::string& text, const std::string& deck, const std::vector<double>& biases);

// The capacitance at a grid bias, and the charge that the junction takes from 0 V to a grid bias by the trapezoid
// rule over the grid. A bias off the grid is an error.
double capacitance_at(const std::vector<double>& reverse, const std::vector<double>& capacitance, double bias);
double charge_to(const std::vector<double>& reverse, const std::vector<double>& capacitance, double bias);

// The eracm model's capacitance of one side over the grid, for one device (m = 1).
std::vector<double> model_curve(const model::Parameters& parameters, const Side& side,
                                const std::vector<double>& reverse);

}  // namespace eracm::junction
