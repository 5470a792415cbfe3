#include "cell/capacitance.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>

#include "deck/deck.h"
#include "fit/fit.h"
#include "measure/measure.h"

namespace eracm::cell {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool same(const std::string& a, const std::string& b) { return lower(a) == lower(b); }

std::string number(double value) { return deck_value(value); }

std::string femto(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.5g", value);
  return buffer;
}

std::string measurement_name(Measurement measurement) {
  return measurement == Measurement::charges ? "charges" : "source";
}

std::string where(const Setup& setup, const Arc& state, Edge input_edge) {
  return setup.cell + " pin " + state.pin_name + " state " + state.label(setup.function) + " " +
         edge_name(input_edge) + " input";
}

bool on_axis(double value, const std::vector<double>& axis) {
  return std::any_of(axis.begin(), axis.end(), [&](double point) { return std::fabs(point - value) <= 1e-9 * value; });
}

// The probed nets of a charges deck: those of the pin's net, then the output where the charge does not need it.
std::vector<std::string> probed_nets(const Setup& setup, const PinNet& net) {
  std::vector<std::string> nets = net.nets;
  const bool has_output = std::any_of(nets.begin(), nets.end(),
                                      [&](const std::string& name) { return same(name, setup.function.output); });
  if (!has_output) nets.push_back(setup.function.output);
  return nets;
}

// TIMING
// The instants at which the ramp of the pin crosses the input threshold and the two slew thresholds, these in the
// order in which the pin crosses them.
struct Timing {
  Transient transient;
  std::size_t load = 0;        // into the grid's loads
  double threshold_time = 0;   // s
  double first_slew_time = 0;  // s
  double last_slew_time = 0;   // s
};

Timing timing(const Setup& setup, const Arc& state, Edge input_edge) {
  if (!on_axis(capacitance_slew, setup.grid.slew)) {
    throw CellError(setup.cell + ": the slew " + number(capacitance_slew) +
                    " of the pin capacitance is not on its slew axis");
  }
  const kit::Header& header = setup.header;
  const bool rising = input_edge == Edge::rise;
  const double percent = rising ? header.input_threshold_rise : header.input_threshold_fall;
  if (!(percent > 0 && percent < 100)) {
    throw CellError(setup.cell + ": the kit's input threshold is not inside the swing");
  }

  const double lower = rising ? header.slew_lower_rise : header.slew_lower_fall;
  const double upper = rising ? header.slew_upper_rise : header.slew_upper_fall;
  if (!(lower > 0 && lower < percent && percent < upper && upper < 100)) {
    throw CellError(setup.cell + ": the kit's slew thresholds do not lie inside the swing on either side of its input "
                    "threshold");
  }

  Timing result;
  result.transient = transient_settings(setup, state, input_edge, capacitance_slew);
  const auto instant = [&](double level) {
    const double share = rising ? level / 100 : 1 - level / 100;
    return result.transient.start + result.transient.ramp * share;
  };
  result.threshold_time = instant(percent);
  result.first_slew_time = instant(rising ? lower : upper);
  result.last_slew_time = instant(rising ? upper : lower);
  return result;
}

}  // namespace

// SIDE STATES
std::vector<Arc> side_states(const Function& function) {
  std::vector<Arc> states;
  const int inputs = function.inputs_count();
  for (int pin = 0; pin < inputs; ++pin) {
    const int bit = 1 << pin;
    for (int vector = 0; vector < function.vector_count(); ++vector) {
      if (vector & bit) continue;
      Arc state;
      state.pin = pin;
      state.pin_name = function.inputs[static_cast<std::size_t>(pin)];
      for (int i = 0; i < inputs; ++i) state.side.push_back(i == pin ? -1 : (vector >> i) & 1);
      states.push_back(state);
    }
  }
  return states;
}

// CHARGE ON A PIN
PinNet pin_net(const Setup& setup, const std::string& pin) {
  PinNet net;
  net.pin = pin;
  net.nets.push_back(pin);
  const auto add = [&](const std::string& name) {
    for (const std::string& known : net.nets)
      if (same(known, name)) return;
    net.nets.push_back(name);
  };

  for (const kit::Transistor& device : setup.transistors) {
    if (!same(device.gate, pin)) continue;
    net.devices.push_back(device);
    add(device.drain);
    add(device.source);
    add(device.bulk);
  }
  if (net.devices.empty()) throw CellError(setup.cell + ": no device has its gate on pin " + pin);

  for (const kit::Capacitor& capacitor : setup.capacitors) {
    const bool first = same(capacitor.first, pin);
    const bool second = same(capacitor.second, pin);
    if (first == second) continue;
    net.capacitors.push_back(capacitor);
    add(first ? capacitor.second : capacitor.first);
  }
  return net;
}

GateCharge gate_charge(const model::Parameters& parameters, const kit::Transistor& device,
                       const model::Terminals& terminals, double celsius) {
  const model::Instance instance{device.length, device.nfin};
  const model::State state = model::evaluate(parameters, instance, terminals, celsius);
  GateCharge charge;
  charge.source_overlap = parameters.cgso * device.nfin * (terminals.vg - terminals.vs);
  charge.drain_overlap = parameters.cgdo * device.nfin * (terminals.vg - terminals.vd);
  charge.channel = state.qg - charge.source_overlap - charge.drain_overlap;
  return charge;
}

double pin_charge(const PinNet& net, const Cards& cards, const Volts& volts, double celsius) {
  const auto voltage = [&](const std::string& name) {
    for (const auto& [known, value] : volts)
      if (same(known, name)) return value;
    throw CellError("pin " + net.pin + ": no voltage for net " + name);
  };

  double charge = 0;
  for (const kit::Transistor& device : net.devices) {
    const auto card = cards.find(device.card);
    if (card == cards.end()) throw CellError("pin " + net.pin + ": no card for " + device.card + " of " + device.name);
    const model::Terminals terminals{voltage(device.drain), voltage(device.gate), voltage(device.source),
                                     voltage(device.bulk)};
    const GateCharge part = gate_charge(card->second, device, terminals, celsius);
    charge += part.channel + part.source_overlap + part.drain_overlap;
  }

  const double pin_voltage = voltage(net.pin);
  for (const kit::Capacitor& capacitor : net.capacitors) {
    const std::string& other = same(capacitor.first, net.pin) ? capacitor.second : capacitor.first;
    charge += capacitor.farads * (pin_voltage - voltage(other));
  }
  return charge;
}

Cards cell_cards(const Setup& setup, const ModelFiles& files) {
  if (files.card_library.empty()) throw CellError(setup.cell + ": the Table I charges need the eracm card library");
  const auto library = fit::read_model_cards(files.card_library);
  Cards cards;
  for (const auto& [kit_card, card] : setup.card_map) {
    const auto found = library.find(card);
    if (found == library.end()) {
      throw CellError(setup.cell + ": " + files.card_library.string() + " has no card " + card + " for " + kit_card);
    }
    cards[kit_card] = found->second;
  }
  return cards;
}

// TRANSIENTS
std::map<std::string, int> floating_levels(const Setup& setup, const Arc& state, Edge input_edge) {
  const int start = input_edge == Edge::rise ? 0 : 1;
  const auto at_start = node_levels(setup.function, setup.transistors, state.vector(start));
  const auto at_other = node_levels(setup.function, setup.transistors, state.vector(1 - start));
  std::set<std::string> nodes;
  for (const kit::Transistor& device : setup.transistors) {
    nodes.insert(lower(device.drain));
    nodes.insert(lower(device.source));
  }
  std::map<std::string, int> levels;
  for (const std::string& node : nodes) {
    if (at_start.count(node)) continue;
    const auto other = at_other.find(node);
    if (other != at_other.end()) levels[node] = other->second;
  }
  return levels;
}

std::string deck_node(const Setup& setup, const std::string& net) {
  if (net == "0") return "0";
  for (const std::string& port : setup.ports)
    if (same(port, net)) return lower(port);
  if (net.find('/') != std::string::npos) {
    throw CellError(setup.cell + ": net " + net + " has no node at the cell's level to probe");
  }
  return "xcell." + lower(net);
}

std::string pin_deck_text(const Setup& setup, const Arc& state, Edge input_edge, const ModelFiles& files,
                          Measurement measurement, bool fallback) {
  const kit::Header& header = setup.header;
  const Function& function = setup.function;
  const double vdd = header.nom_voltage;
  const bool rising = input_edge == Edge::rise;
  const Timing settings = timing(setup, state, input_edge);
  const Transient& transient = settings.transient;
  const double stop = transient.stop.at(settings.load);
  const double max_step = transient.max_step.at(settings.load) * (fallback ? 0.5 : 1.0);

  const BenchLines lines = bench_lines(setup, state, files);

  // FLOATING NODES
  std::string initial;
  for (const auto& [node, level] : floating_levels(setup, state, input_edge)) {
    initial += ".ic v(" + deck_node(setup, node) + ")=" + number(level ? vdd : 0.0) + "\n";
  }
  if (!initial.empty()) initial.pop_back();

  deck::Values values = {
      {"cell", setup.cell},
      {"pin", state.pin_name},
      {"state", state.label(function)},
      {"edge", edge_name(input_edge)},
      {"slew", number(capacitance_slew) + " x " + header.time_unit},
      {"includes", lines.includes},
      {"reltol", fallback ? "1e-4" : "1e-3"},
      {"temperature", number(header.nom_temperature)},
      {"netlist", setup.netlist},
      {"connections", lines.connections},
      {"vdd", number(vdd)},
      {"from", number(rising ? 0.0 : vdd)},
      {"to", number(rising ? vdd : 0.0)},
      {"start", number(transient.start)},
      {"end", number(transient.start + transient.ramp)},
      {"sides", lines.sides},
      {"output", function.output},
      {"load", number(setup.grid.load.at(settings.load) * header.farads_per_load_unit)},
      {"initial", initial},
      {"step", number(max_step / 10)},
      {"stop", number(stop)},
      {"max_step", number(max_step)},
  };

  if (measurement == Measurement::source) {
    values["threshold_time"] = number(settings.threshold_time);
    values["first_time"] = number(settings.first_slew_time);
    values["last_time"] = number(settings.last_slew_time);
    return deck::expand_file("pin_source.sp", values);
  }

  // PROBES
  const std::vector<std::string> nets = probed_nets(setup, pin_net(setup, state.pin_name));
  std::string probes;
  for (std::size_t k = 0; k < nets.size(); ++k) {
    probes += deck::expand_file("pin_probe.sp", {{"k", std::to_string(k)},
                                                 {"node", deck_node(setup, nets[k])},
                                                 {"threshold_time", number(settings.threshold_time)},
                                                 {"first_time", number(settings.first_slew_time)},
                                                 {"last_time", number(settings.last_slew_time)},
                                                 {"redirect", k == 0 ? ">" : ">>"}});
  }
  if (!probes.empty() && probes.back() == '\n') probes.pop_back();
  values["probes"] = probes;
  return deck::expand_file("pin_charge.sp", values);
}

std::vector<PinDeck> plan_pin_decks(const Setup& setup, const ModelFiles& files, Measurement measurement) {
  std::string spiceinit;
  for (const auto& path : files.osdi) spiceinit += "osdi " + path.string() + "\n";
  std::vector<std::filesystem::path> inputs = files.includes;
  inputs.insert(inputs.end(), files.osdi.begin(), files.osdi.end());

  const std::vector<Arc> states = side_states(setup.function);
  std::vector<PinDeck> decks;
  for (std::size_t s = 0; s < states.size(); ++s) {
    const Arc& state = states[s];
    std::size_t nets = 0;
    if (measurement == Measurement::charges) nets = probed_nets(setup, pin_net(setup, state.pin_name)).size();
    for (Edge edge : {Edge::rise, Edge::fall}) {
      PinDeck deck;
      deck.state = s;
      deck.input_edge = edge;
      deck.measurement = measurement;
      deck.job.name = "pin/" + setup.cell + "/" + state.label(setup.function) + "/" + edge_name(edge) + "/" +
                      measurement_name(measurement);
      deck.job.deck = pin_deck_text(setup, state, edge, files, measurement, false);
      deck.job.fallback = pin_deck_text(setup, state, edge, files, measurement, true);
      deck.job.spiceinit = spiceinit;
      deck.job.inputs = inputs;
      deck.job.outputs = {"measures.txt"};
      if (measurement == Measurement::source) {
        deck.expected = {"drawn_first", "drawn_threshold", "drawn_last",   "drawn_final",  "pin_start",
                         "pin_first",   "pin_threshold",   "pin_last",     "pin_final",    "output_start",
                         "output_final"};
      } else {
        for (std::size_t k = 0; k < nets; ++k)
          for (const char* kind : {"start_", "first_", "threshold_", "last_", "final_"})
            deck.expected.push_back(kind + std::to_string(k));
      }
      decks.push_back(std::move(deck));
    }
  }
  return decks;
}

// FIGURES
std::vector<StateCapacitance> assemble_states(const Setup& setup, const Cards& cards, const std::vector<PinDeck>& decks,
                                              const std::vector<run::Result>& results) {
  if (decks.size() != results.size()) {
    throw CellError(setup.cell + ": " + std::to_string(results.size()) + " results for " +
                    std::to_string(decks.size()) + " pin decks");
  }
  const kit::Header& header = setup.header;
  const double vdd = header.nom_voltage;
  const double celsius = header.nom_temperature;
  const std::vector<Arc> states = side_states(setup.function);

  std::vector<StateCapacitance> figures(states.size());
  std::vector<int> rise_seen(states.size(), 0), fall_seen(states.size(), 0);
  for (std::size_t s = 0; s < states.size(); ++s) figures[s].state = states[s];

  for (std::size_t d = 0; d < decks.size(); ++d) {
    const PinDeck& deck = decks[d];
    if (deck.state >= states.size()) throw CellError(setup.cell + ": pin deck " + deck.job.name + " has no side state");
    const Arc& state = states[deck.state];
    const std::string place = where(setup, state, deck.input_edge);
    const measure::Measures measures =
        measure::read_measures(results[d].folder / "measures.txt", deck.job.name, deck.expected);

    // LEVELS
    // The pin and the output must start and end at the rails that the edge and the function give.
    const bool rising = deck.input_edge == Edge::rise;
    const int start_vector = state.vector(rising ? 0 : 1);
    const int end_vector = state.vector(rising ? 1 : 0);
    double pin_start = 0, pin_first = 0, pin_threshold = 0, pin_last = 0, pin_final = 0;
    double output_start = 0, output_final = 0;
    double charge_first = 0, charge_threshold = 0, charge_last = 0, charge_final = 0;

    if (deck.measurement == Measurement::source) {
      pin_start = measures.at("pin_start");
      pin_first = measures.at("pin_first");
      pin_threshold = measures.at("pin_threshold");
      pin_last = measures.at("pin_last");
      pin_final = measures.at("pin_final");
      output_start = measures.at("output_start");
      output_final = measures.at("output_final");
      charge_first = -measures.at("drawn_first");
      charge_threshold = -measures.at("drawn_threshold");
      charge_last = -measures.at("drawn_last");
      charge_final = -measures.at("drawn_final");
    } else {
      const PinNet net = pin_net(setup, state.pin_name);
      const std::vector<std::string> nets = probed_nets(setup, net);
      Volts start, first, threshold, last, final;
      for (std::size_t k = 0; k < nets.size(); ++k) {
        const std::string index = std::to_string(k);
        start[nets[k]] = measures.at("start_" + index);
        first[nets[k]] = measures.at("first_" + index);
        threshold[nets[k]] = measures.at("threshold_" + index);
        last[nets[k]] = measures.at("last_" + index);
        final[nets[k]] = measures.at("final_" + index);
      }
      pin_start = start.at(net.pin);
      pin_first = first.at(net.pin);
      pin_threshold = threshold.at(net.pin);
      pin_last = last.at(net.pin);
      pin_final = final.at(net.pin);
      for (const auto& [name, value] : start)
        if (same(name, setup.function.output)) output_start = value;
      for (const auto& [name, value] : final)
        if (same(name, setup.function.output)) output_final = value;
      const double charge_start = pin_charge(net, cards, start, celsius);
      charge_first = pin_charge(net, cards, first, celsius) - charge_start;
      charge_threshold = pin_charge(net, cards, threshold, celsius) - charge_start;
      charge_last = pin_charge(net, cards, last, celsius) - charge_start;
      charge_final = pin_charge(net, cards, final, celsius) - charge_start;
    }

    const auto check_level = [&](double volts, double rail, const std::string& what) {
      if (std::fabs(volts - rail) > 0.1 * vdd) {
        throw CellError(place + ": " + what + " is at " + femto(volts) + " V, not within a tenth of the supply of " +
                        femto(rail) + " V");
      }
    };
    check_level(pin_start, rising ? 0.0 : vdd, "the pin at the start");
    check_level(pin_final, rising ? vdd : 0.0, "the pin at the end");
    const std::string output = "output " + setup.function.output;
    check_level(output_start, setup.function.level(start_vector) ? vdd : 0.0, output + " at the start");
    check_level(output_final, setup.function.level(end_vector) ? vdd : 0.0, output + " at the end");

    // CHARGE OVER VOLTAGE
    const double unit = header.farads_per_load_unit;
    const double threshold_capacitance = charge_threshold / (pin_threshold - pin_start) / unit;
    const double last_capacitance = charge_last / (pin_last - pin_start) / unit;
    const double between_capacitance = (charge_last - charge_first) / (pin_last - pin_first) / unit;
    const double whole_capacitance = charge_final / (pin_final - pin_start) / unit;
    for (const auto& [value, what] : {std::make_pair(threshold_capacitance, "up to the threshold"),
                                      std::make_pair(last_capacitance, "up to the last slew threshold"),
                                      std::make_pair(between_capacitance, "between the slew thresholds"),
                                      std::make_pair(whole_capacitance, "over the whole swing")}) {
      if (!std::isfinite(value) || !(value > 0)) {
        throw CellError(place + ": the " + measurement_name(deck.measurement) + " capacitance " + what + " is " +
                        femto(value) + " fF, not positive");
      }
    }

    StateCapacitance& figure = figures[deck.state];
    int& seen = rising ? rise_seen[deck.state] : fall_seen[deck.state];
    if (++seen > 1) throw CellError(place + ": two decks");
    (rising ? figure.rise_threshold : figure.fall_threshold) = threshold_capacitance;
    (rising ? figure.rise_last : figure.fall_last) = last_capacitance;
    (rising ? figure.rise_between : figure.fall_between) = between_capacitance;
    (rising ? figure.rise_whole : figure.fall_whole) = whole_capacitance;
  }

  for (std::size_t s = 0; s < states.size(); ++s) {
    if (rise_seen[s] != 1) throw CellError(where(setup, states[s], Edge::rise) + ": no deck");
    if (fall_seen[s] != 1) throw CellError(where(setup, states[s], Edge::fall) + ": no deck");
  }
  return figures;
}

// DEFINITIONS
const std::vector<Definition>& definitions() {
  static const std::vector<Definition> all = {Definition::whole_worst, Definition::threshold_worst,
                                              Definition::threshold_median, Definition::last_slew_worst,
                                              Definition::between_slew_worst, Definition::half_way,
                                              Definition::seven_tenths,       Definition::whole_median,
                                              Definition::whole_switching,    Definition::threshold_switching,
                                              Definition::last_slew_switching, Definition::between_slew_switching};
  return all;
}

std::string definition_name(Definition definition) {
  switch (definition) {
    case Definition::whole_worst: return "A";
    case Definition::threshold_worst: return "B";
    case Definition::threshold_median: return "C";
    case Definition::last_slew_worst: return "D";
    case Definition::between_slew_worst: return "E";
    case Definition::half_way: return "F";
    case Definition::seven_tenths: return "G";
    case Definition::whole_median: return "H";
    case Definition::whole_switching: return "I";
    case Definition::threshold_switching: return "J";
    case Definition::last_slew_switching: return "K";
    case Definition::between_slew_switching: return "L";
  }
  throw CellError("unknown definition of pin capacitance");
}

std::string definition_about(Definition definition) {
  switch (definition) {
    case Definition::whole_worst: return "charge over the whole swing, worst side state";
    case Definition::threshold_worst:
      return "charge up to the input threshold over the threshold voltage, worst side state";
    case Definition::threshold_median:
      return "charge up to the input threshold over the threshold voltage, median side state";
    case Definition::last_slew_worst:
      return "charge up to the last slew threshold that the pin crosses over the voltage to it, worst side state";
    case Definition::between_slew_worst:
      return "charge between the slew thresholds over the voltage between them, worst side state";
    case Definition::half_way:
      return "charge up to the input threshold over the threshold voltage moved half way to the charge over the "
             "whole swing, each in its worst side state";
    case Definition::seven_tenths:
      return "charge up to the input threshold over the threshold voltage moved seven tenths of the way to the "
             "charge over the whole swing, each in its worst side state";
    case Definition::whole_median: return "charge over the whole swing, median side state";
    case Definition::whole_switching: return "charge over the whole swing, median side state that switches the output";
    case Definition::threshold_switching:
      return "charge up to the input threshold over the threshold voltage, median side state that switches the output";
    case Definition::last_slew_switching:
      return "charge up to the last slew threshold that the pin crosses over the voltage to it, median side state "
             "that switches the output";
    case Definition::between_slew_switching:
      return "charge between the slew thresholds over the voltage between them, median side state that switches the "
             "output";
  }
  throw CellError("unknown definition of pin capacitance");
}

namespace {

double worst(std::vector<double> values) { return *std::max_element(values.begin(), values.end()); }

double median(std::vector<double> values) {
  std::sort(values.begin(), values.end());
  const std::size_t middle = values.size() / 2;
  return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

}  // namespace

std::map<std::string, PinCapacitance> pin_capacitances(const Function& function,
                                                       const std::vector<StateCapacitance>& states,
                                                       Definition definition) {
  if (definition == Definition::half_way || definition == Definition::seven_tenths) {
    const double share = definition == Definition::half_way ? 0.5 : 0.7;
    const auto whole = pin_capacitances(function, states, Definition::whole_worst);
    auto result = pin_capacitances(function, states, Definition::threshold_worst);
    for (auto& [pin, value] : result) {
      value.rise += share * (whole.at(pin).rise - value.rise);
      value.fall += share * (whole.at(pin).fall - value.fall);
    }
    return result;
  }
  // The charge of each definition, and how it picks among the side states.
  enum class Charge { whole, threshold, last, between };
  enum class Pick { worst, median, switching_median };
  const auto [charge, pick_kind] = [definition]() -> std::pair<Charge, Pick> {
    switch (definition) {
      case Definition::whole_worst: return {Charge::whole, Pick::worst};
      case Definition::threshold_worst: return {Charge::threshold, Pick::worst};
      case Definition::threshold_median: return {Charge::threshold, Pick::median};
      case Definition::last_slew_worst: return {Charge::last, Pick::worst};
      case Definition::between_slew_worst: return {Charge::between, Pick::worst};
      case Definition::whole_median: return {Charge::whole, Pick::median};
      case Definition::whole_switching: return {Charge::whole, Pick::switching_median};
      case Definition::threshold_switching: return {Charge::threshold, Pick::switching_median};
      case Definition::last_slew_switching: return {Charge::last, Pick::switching_median};
      case Definition::between_slew_switching: return {Charge::between, Pick::switching_median};
      default: break;
    }
    throw CellError("unknown definition of pin capacitance");
  }();
  const auto rise_figure = [charge = charge](const StateCapacitance& figure) {
    return charge == Charge::whole ? figure.rise_whole
           : charge == Charge::last ? figure.rise_last
           : charge == Charge::between ? figure.rise_between
                                        : figure.rise_threshold;
  };
  const auto fall_figure = [charge = charge](const StateCapacitance& figure) {
    return charge == Charge::whole ? figure.fall_whole
           : charge == Charge::last ? figure.fall_last
           : charge == Charge::between ? figure.fall_between
                                        : figure.fall_threshold;
  };
  const bool switching_only = pick_kind == Pick::switching_median;
  const auto pick = pick_kind == Pick::worst ? worst : median;
  std::map<std::string, PinCapacitance> result;
  for (int pin = 0; pin < function.inputs_count(); ++pin) {
    const std::string& name = function.inputs[static_cast<std::size_t>(pin)];
    std::vector<double> rise, fall;
    for (const StateCapacitance& figure : states) {
      if (figure.state.pin != pin) continue;
      if (switching_only) {
        if (figure.state.side.size() != function.inputs.size()) {
          throw CellError(function.cell + ": pin " + name + " has a side state of " +
                          std::to_string(figure.state.side.size()) + " levels for " +
                          std::to_string(function.inputs.size()) + " inputs");
        }
        if (function.level(figure.state.vector(0)) == function.level(figure.state.vector(1))) continue;
      }
      rise.push_back(rise_figure(figure));
      fall.push_back(fall_figure(figure));
    }
    if (rise.empty()) {
      throw CellError(function.cell + ": pin " + name +
                      (switching_only ? " has no side state in which the output switches" : " has no side state"));
    }
    for (double value : rise)
      if (!std::isfinite(value)) throw CellError(function.cell + ": pin " + name + " has a figure that is not finite");
    for (double value : fall)
      if (!std::isfinite(value)) throw CellError(function.cell + ": pin " + name + " has a figure that is not finite");
    result[name] = PinCapacitance{pick(rise), pick(fall)};
  }
  return result;
}

// SECOND SIMULATION
std::vector<Difference> compare_states(const std::vector<StateCapacitance>& computed,
                                       const std::vector<StateCapacitance>& drawn, const Function& function) {
  if (computed.size() != drawn.size()) {
    throw CellError(function.cell + ": " + std::to_string(computed.size()) + " computed states against " +
                    std::to_string(drawn.size()) + " drawn");
  }
  std::vector<Difference> differences;
  for (const StateCapacitance& figure : computed) {
    const std::string label = figure.state.label(function);
    const auto other = std::find_if(drawn.begin(), drawn.end(), [&](const StateCapacitance& candidate) {
      return candidate.state.pin == figure.state.pin && candidate.state.label(function) == label;
    });
    if (other == drawn.end()) throw CellError(function.cell + ": state " + label + " has no drawn charge");
    const auto add = [&](Edge edge, const char* charge, double mine, double theirs) {
      differences.push_back(Difference{figure.state.pin_name, label, edge, charge, mine, theirs});
    };
    add(Edge::rise, "whole", figure.rise_whole, other->rise_whole);
    add(Edge::rise, "threshold", figure.rise_threshold, other->rise_threshold);
    add(Edge::rise, "last", figure.rise_last, other->rise_last);
    add(Edge::rise, "between", figure.rise_between, other->rise_between);
    add(Edge::fall, "whole", figure.fall_whole, other->fall_whole);
    add(Edge::fall, "threshold", figure.fall_threshold, other->fall_threshold);
    add(Edge::fall, "last", figure.fall_last, other->fall_last);
    add(Edge::fall, "between", figure.fall_between, other->fall_between);
  }
  return differences;
}

bool within_bound(const Difference& difference) {
  return std::isfinite(difference.error()) && std::fabs(difference.error()) <= second_simulation_bound;
}

const Difference& worst_difference(const std::vector<Difference>& differences) {
  if (differences.empty()) throw CellError("no difference to take the worst of");
  const Difference* found = &differences.front();
  for (const Difference& entry : differences) {
    if (!std::isfinite(entry.error())) {
      throw CellError("pin " + entry.pin + " state " + entry.state + ": an error that is not finite");
    }
    if (std::fabs(entry.error()) > std::fabs(found->error())) found = &entry;
  }
  return *found;
}

}  // namespace eracm::cell
