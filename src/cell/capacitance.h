#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell/characterise.h"
#include "model/model.h"

namespace eracm::cell {

// SIDE STATES
// Every level of the other inputs of every pin, by pin in input order and by ascending vector within a pin. The
// sense of these arcs is not used.
std::vector<Arc> side_states(const Function& function);

// CHARGE ON A PIN
// The pin's net with every resistor shorted, the devices whose gate is on it, and the netlist capacitors with one end
// on it and the other off it. nets lists every net whose voltage the charge needs, the pin first.
struct PinNet {
  std::string pin;
  std::vector<kit::Transistor> devices;
  std::vector<kit::Capacitor> capacitors;
  std::vector<std::string> nets;
};
PinNet pin_net(const Setup& setup, const std::string& pin);

// The gate charge of one device from the model's Table I charges, in three parts, C.
struct GateCharge {
  double channel = 0;         // -(Q_I + Q_B)
  double source_overlap = 0;  // cgso nfin (V_G - V_S)
  double drain_overlap = 0;   // cgdo nfin (V_G - V_D)
};
GateCharge gate_charge(const model::Parameters& parameters, const kit::Transistor& device,
                       const model::Terminals& terminals, double celsius);

using Cards = std::map<std::string, model::Parameters>;  // by the kit card that a device names (nmos_rvt)
using Volts = std::map<std::string, double>;              // by net

// The charge on the pin's net, C: the gate charge of every device on it and the charge of every capacitor on it.
// A net without a voltage or a device without a card throws.
double pin_charge(const PinNet& net, const Cards& cards, const Volts& volts, double celsius);

// The fitted cards of the cell's devices, by kit card, from the card library of files.
Cards cell_cards(const Setup& setup, const ModelFiles& files);

// TRANSIENTS
// The pin ramps at one index slew of the kit's grid into the cell's smallest index load, with the other inputs
// held. charges decks read the voltage of every net of the pin at the start, at the first slew threshold that the
// pin crosses, at the input threshold, at the last slew threshold and at the end; source decks integrate the current
// of the pin's source to the same instants.
constexpr double capacitance_slew = 20;  // ps, the input transition of the timed paths
enum class Measurement { charges, source };

// A net that floats with the pin at its starting level is given the rail that it reaches with the pin at the other
// level, where it last connected. By net, the level of each such net.
std::map<std::string, int> floating_levels(const Setup& setup, const Arc& state, Edge input_edge);

// The node of a net in a deck: the port itself, or the node inside the cell instance.
std::string deck_node(const Setup& setup, const std::string& net);

struct PinDeck {
  run::Job job;
  std::size_t state = 0;  // into side_states
  Edge input_edge = Edge::rise;
  Measurement measurement = Measurement::charges;
  std::vector<std::string> expected;
};
std::string pin_deck_text(const Setup& setup, const Arc& state, Edge input_edge, const ModelFiles& files,
                          Measurement measurement, bool fallback);
std::vector<PinDeck> plan_pin_decks(const Setup& setup, const ModelFiles& files, Measurement measurement);

// FIGURES
// Throws naming the cell, pin, state and edge when an output starts or ends away from the rail that the function
// gives, a figure is not positive, or a deck of a state and edge is missing or repeated.
std::vector<StateCapacitance> assemble_states(const Setup& setup, const Cards& cards, const std::vector<PinDeck>& decks,
                                              const std::vector<run::Result>& results);

// DEFINITIONS
// A: whole swing, worst side state. B: up to the input threshold, worst side state. C: up to the input threshold,
// median side state (the mean of the middle two of an even count). D: up to the last slew threshold that the pin
// crosses, worst side state. E: between the two slew thresholds, worst side state. F and G: B moved towards A by
// half and by seven tenths of their difference, on each pin and edge. H: whole swing, median side state. I to L:
// whole swing, up to the input threshold, up to the last slew threshold and between the slew thresholds, each the
// median over the side states in which the output switches with the pin.
enum class Definition {
  whole_worst,
  threshold_worst,
  threshold_median,
  last_slew_worst,
  between_slew_worst,
  half_way,
  seven_tenths,
  whole_median,
  whole_switching,
  threshold_switching,
  last_slew_switching,
  between_slew_switching
};
const std::vector<Definition>& definitions();
std::string definition_name(Definition definition);   // "A" to "L"
std::string definition_about(Definition definition);  // in words

// The rise and fall capacitance of every input. A pin without a state or a figure that is not finite throws.
std::map<std::string, PinCapacitance> pin_capacitances(const Function& function,
                                                       const std::vector<StateCapacitance>& states,
                                                       Definition definition);

// The definition that the Liberty files carry.
constexpr Definition liberty_definition = Definition::seven_tenths;

// SECOND SIMULATION
// The Table I figures of every state against the charge drawn from the pin's source.
constexpr double second_simulation_bound = 0.02;

struct Difference {
  std::string pin;
  std::string state;  // the label of the side state
  Edge input_edge = Edge::rise;
  std::string charge;  // whole, threshold, last or between
  double computed = 0;  // fF
  double drawn = 0;     // fF
  double error() const { return computed / drawn - 1; }
};

bool within_bound(const Difference& difference);

// Every figure of computed against the same figure of drawn. A state in one list and not the other throws.
std::vector<Difference> compare_states(const std::vector<StateCapacitance>& computed,
                                       const std::vector<StateCapacitance>& drawn, const Function& function);
// The difference of greatest magnitude, the first on a tie. An empty list or an error that is not finite throws.
const Difference& worst_difference(const std::vector<Difference>& differences);

}  // namespace eracm::cell
