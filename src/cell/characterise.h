#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "cell/function.h"
#include "cell/tables.h"
#include "kit/kit.h"
#include "run/run.h"

namespace eracm::cell {

// MODEL CARDS
// Kit card (nmos_rvt) to the card every device line of the deck names.
using CardMap = std::map<std::string, std::string>;

struct ModelFiles {
  std::vector<std::filesystem::path> includes;  // loaded with .include
  std::vector<std::filesystem::path> osdi;      // loaded by the .spiceinit
  std::string card_source;                      // file name of the cards, for the Liberty comment
  std::filesystem::path card_library;           // the eracm cards, for the Table I charges; empty for the kit's
};

// Reference mode keeps the kit's BSIM-CMG cards; eracm mode names eracm_nmos_rvt for nmos_rvt.
CardMap reference_cards(kit::Flavour flavour);
CardMap eracm_cards(kit::Flavour flavour);
ModelFiles reference_files(const kit::Paths& paths, const std::string& corner = "tt");
ModelFiles eracm_files(const std::filesystem::path& card_library, const std::filesystem::path& osdi);

// CELL SETUP
struct Setup {
  std::string cell;
  kit::Header header;
  double area = 0;
  Grid grid;
  Function function;
  std::vector<Arc> arcs;
  std::vector<std::string> ports;             // .subckt order
  std::vector<kit::Transistor> transistors;   // shorted view, for the drive estimate and the pin charge
  std::vector<kit::Capacitor> capacitors;     // on the same nets, for the pin charge
  std::string netlist;                        // closure text with the card map applied
  CardMap card_map;                           // kit card to the card the netlist text names
  std::vector<std::string> cards;             // cards named by the netlist text, sorted
};

Setup prepare(const kit::Paths& paths, const std::string& cell, const CardMap& cards, const std::string& corner = "tt");

// TRANSIENT SETTINGS
// Times in seconds. The ramp runs from start to start + ramp, and load k stops at stop[k].
struct Transient {
  double start = 0;
  double ramp = 0;
  std::vector<double> stop;
  std::vector<double> max_step;
};

constexpr double ramp_start = 20e-12;         // quiet time after the operating point, s
constexpr double resistance_per_fin = 25e3;   // ohm, pessimistic on-resistance of one fin
constexpr double stage_allowance = 50e-12;    // s for every stage between input and output
constexpr double time_constants = 3;          // drive time constants after the ramp
constexpr double steps_per_span = 100;        // the maximum step is the span over this

// Output-to-rail resistance of the conducting channels for one input vector, every fin at
// resistance_per_fin. Parallel paths are combined, so the figure is the network's own.
double drive_resistance(const Function& function, const std::vector<kit::Transistor>& transistors, int vector);

Transient transient_settings(const Setup& setup, const Arc& arc, Edge input_edge, double slew);

// DECKS
// One deck a (arc, input edge, slew), the loads swept inside one ngspice run.
struct Deck {
  run::Job job;
  std::size_t arc = 0;  // into Setup::arcs
  Edge input_edge = Edge::rise;
  std::size_t slew = 0;
  std::vector<std::string> expected;  // measure names
};

// A number as every cell deck writes it, rounded to 12 digits, so 0.7 x 90 % reads 0.63.
std::string deck_value(double value);

// The lines that the arc and pin decks share: .include of every model file, the ports of the cell instance and
// one source for each input held by the side state.
struct BenchLines {
  std::string includes;
  std::string connections;
  std::string sides;
};
BenchLines bench_lines(const Setup& setup, const Arc& arc, const ModelFiles& files);

std::string deck_text(const Setup& setup, const Arc& arc, Edge input_edge, std::size_t slew, const ModelFiles& files,
                      bool fallback);
std::vector<Deck> plan_decks(const Setup& setup, const ModelFiles& files);

// Turns the measures of every deck into delay and slew tables. The pin capacitance is left to capacitance.h.
Tables assemble(const Setup& setup, const ModelFiles& files, const std::vector<Deck>& decks,
                const std::vector<run::Result>& results);

// The whole cell: prepare, plan, run on the pool, assemble, and the pin capacitance of every side state by
// capacitance.h, from the Table I charges with the eracm cards and from the charge drawn from the pin's source
// with the kit's. Counts cover this call only.
Tables characterise(run::Pool& pool, const kit::Paths& paths, const std::string& cell, const CardMap& cards,
                    const ModelFiles& files, const std::string& corner = "tt");

}  // namespace eracm::cell
