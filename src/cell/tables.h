#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "cell/function.h"
#include "kit/kit.h"

namespace eracm::cell {

// GRID
// Library units (ps and fF). values[i][j] belongs to slew[i] and load[j].
struct Grid {
  std::vector<double> slew;
  std::vector<double> load;
};

// The kit's index with the geometric midpoint of every interval added: 7 points give 13.
std::vector<double> refine_axis(const std::vector<double>& index, const std::string& what);
Grid refine_grid(const kit::Index& index, const std::string& cell);

using Matrix = std::vector<std::vector<double>>;

// TABLES
struct ArcTables {
  Arc arc;
  Matrix cell_rise, cell_fall, rise_transition, fall_transition;
};

struct PinCapacitance {
  double rise = 0;  // fF, with the pin rising, by the definition of capacitance.h
  double fall = 0;
  double value() const { return rise > fall ? rise : fall; }
};

// Charge over voltage of one side state of a pin, fF, by the edge of the input: over the whole swing, up to the input
// threshold, up to the last slew threshold that the pin crosses, and between the slew thresholds.
struct StateCapacitance {
  Arc state;
  double rise_whole = 0, rise_threshold = 0, rise_last = 0, rise_between = 0;
  double fall_whole = 0, fall_threshold = 0, fall_last = 0, fall_between = 0;
};

struct Counts {
  int decks = 0;       // decks of this cell
  int cached = 0;      // decks answered by the cache
  int transients = 0;  // transients started, retries included
  int retries = 0;     // decks that needed the fallback options
};

struct Tables {
  std::string cell;
  kit::Header header;  // from the kit file of the same flavour and corner
  double area = 0;     // um2, from the LEF
  Function function;
  Grid grid;
  std::vector<ArcTables> arcs;  // one per side state, in the order of find_arcs
  std::map<std::string, PinCapacitance> capacitance;  // by input pin
  std::vector<StateCapacitance> states;               // every side state of every pin
  std::vector<std::string> cards;  // model cards the decks named, sorted
  std::string card_source;         // file the cards come from, by file name only
  Counts counts;
};

// What the Liberty file carries for one related pin: the default arc first, then one conditional arc a side
// state where the pin has two or more.
struct TimingGroup {
  std::string pin;
  Sense sense = Sense::positive_unate;
  std::optional<Arc> condition;
  Matrix cell_rise, cell_fall, rise_transition, fall_transition;
};

// Largest value at every grid point; the tables must share one shape.
Matrix worst_of(const std::vector<const Matrix*>& tables, const std::string& what);
std::vector<TimingGroup> timing_groups(const Tables& tables);

// Throws naming the cell when a table is missing, out of shape or not finite, or a pin has no capacitance.
void check_tables(const Tables& tables);

}  // namespace eracm::cell
