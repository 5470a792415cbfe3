#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit/kit.h"

namespace eracm::cell {

// Every failure names the cell and, where there is one, the input vector or arc.
struct CellError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// SWITCH-LEVEL FUNCTION
// Vector v sets input i to bit i of v. truth[v] is the settled output level.
struct Function {
  std::string cell;
  std::vector<std::string> inputs;  // in .subckt port order
  std::string output;
  std::vector<int> truth;
  int stages = 0;  // channel-connected stages from an input to the output, the longest over all vectors

  int inputs_count() const { return static_cast<int>(inputs.size()); }
  int level(int vector) const { return truth.at(static_cast<std::size_t>(vector)); }
  int vector_count() const { return 1 << inputs_count(); }
};

constexpr int max_inputs = 4;

bool is_power(const std::string& port);   // VDD, case-insensitive
bool is_ground(const std::string& port);  // VSS, case-insensitive

// Evaluates every input vector on the channel graph. An n-type channel conducts when its gate is 1 and a p-type
// one when its gate is 0. A stage is settled only when every gate inside it is known, so internal nodes that
// drive later stages are resolved stage by stage.
Function evaluate_function(const std::string& cell, const std::vector<std::string>& ports,
                           const std::vector<kit::Transistor>& transistors);
Function cell_function(const kit::Netlist& netlist, const std::string& cell);

// Settled level of every node for one vector, by lower-case node name; floating nodes are left out.
std::map<std::string, int> node_levels(const Function& function, const std::vector<kit::Transistor>& transistors,
                                       int vector);

// Minimal sum of products in Liberty syntax, for example "!A | !B | !C" or "(!A & !B) | (A & B)".
std::string sum_of_products(const Function& function);

// ARCS
enum class Edge { rise, fall };
enum class Sense { positive_unate, negative_unate, non_unate };

std::string edge_name(Edge edge);    // rise, fall
std::string sense_name(Sense sense); // positive_unate, ...
Edge opposite(Edge edge);

// One sensitising side state of one input. side[j] is the level of input j, and side[pin] is unused (-1).
struct Arc {
  int pin = 0;
  std::string pin_name;
  std::vector<int> side;
  Sense sense = Sense::positive_unate;  // positive or negative within its own side state

  Edge output_edge(Edge input_edge) const;
  int vector(int pin_level) const;  // the input vector with the pin at pin_level
  std::string when(const Function& function) const;      // "B & !C"
  std::string sdf_cond(const Function& function) const;  // "B & ~C"
  std::string label(const Function& function) const;     // "A_B1_C0", a name for decks and jobs
};

// Arcs by pin in input order, and by side state in ascending vector order within a pin.
std::vector<Arc> find_arcs(const Function& function);
Sense pin_sense(const std::vector<Arc>& arcs, int pin);  // throws when the pin has no arc

}  // namespace eracm::cell
