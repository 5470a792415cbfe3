#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cell/capacitance.h"
#include "cell/characterise.h"
#include "fit/fit.h"
#include "measure/measure.h"
#include "model/model.h"

namespace {

const std::filesystem::path source = ERACM_SOURCE_DIR;
const std::filesystem::path binary = ERACM_BINARY_DIR;
const std::filesystem::path scratch = binary / "scratch" / "pin_capacitance";

const std::string cell = "INVx1_ASAP7_75t_R";
const std::string pin = "A";

// The netlist, overlap and coupling capacitances are linear and the output swings rail to rail, so the one bias is
// exact for them and only the channel charge, under a fifth of the total, is linearised at the switching point. 10
// percent allows for that and for the simulator's charge integration, and still fails a factor of 2 and a Miller
// term left out or doubled.
constexpr double tolerance = 0.10;

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// NETLIST CAPACITANCE
// The kit reader flattens transistors only, so the capacitors of the cell and of its PM_ pieces are flattened here
// the same way, every resistor shorted.
class Nets {
 public:
  int node(const std::string& key) {
    const auto found = ids_.find(key);
    if (found != ids_.end()) return found->second;
    const int id = static_cast<int>(parent_.size());
    ids_[key] = id;
    parent_.push_back(id);
    return id;
  }

  int find(int id) {
    while (parent_[id] != id) id = parent_[id];
    return id;
  }

  void join(int a, int b) { parent_[find(a)] = find(b); }

 private:
  std::map<std::string, int> ids_;
  std::vector<int> parent_;
};

struct Capacitor {
  std::string name;
  int first = 0, second = 0;
  double farads = 0;
};

void expand(const eracm::kit::Netlist& netlist, const eracm::kit::Subcircuit& subcircuit, const std::string& prefix,
            const std::map<std::string, int>& ports, Nets& nets, std::vector<Capacitor>& capacitors) {
  const auto resolve = [&](const std::string& written) {
    const std::string key = lower(written);
    if (key == "0") return nets.node("0");
    const auto port = ports.find(key);
    if (port != ports.end()) return port->second;
    return nets.node(prefix + key);
  };

  for (const auto& element : subcircuit.elements) {
    const char type = lower(element.name).front();
    if (type == 'r') {
      nets.join(resolve(element.nodes[0]), resolve(element.nodes[1]));
    } else if (type == 'c') {
      const double farads = eracm::measure::parse_number(element.value, netlist.path().string(), 0);
      capacitors.push_back({prefix + element.name, resolve(element.nodes[0]), resolve(element.nodes[1]), farads});
    } else if (type == 'x') {
      const auto& child = netlist.subcircuit(element.model);
      if (child.ports.size() != element.nodes.size())
        throw std::runtime_error("instance " + element.name + " does not match the ports of " + child.name);
      std::map<std::string, int> child_ports;
      for (std::size_t i = 0; i < child.ports.size(); ++i) child_ports[lower(child.ports[i])] = resolve(element.nodes[i]);
      expand(netlist, child, prefix + lower(element.name) + "/", child_ports, nets, capacitors);
    }
  }
}

struct NetCapacitance {
  double grounded = 0;  // to a rail, F
  double coupled = 0;   // to the output, F
  int count = 0;
};

NetCapacitance net_capacitance(const eracm::kit::Netlist& netlist, const std::string& output) {
  const auto& top = netlist.subcircuit(cell);
  Nets nets;
  std::map<std::string, int> ports;
  for (const auto& port : top.ports) ports[lower(port)] = nets.node(lower(port));
  std::vector<Capacitor> capacitors;
  expand(netlist, top, "", ports, nets, capacitors);

  std::set<int> rails = {nets.find(nets.node("0"))};
  for (const auto& port : top.ports)
    if (eracm::cell::is_power(port) || eracm::cell::is_ground(port)) rails.insert(nets.find(ports.at(lower(port))));
  const int input = nets.find(ports.at(lower(pin)));
  const int swing = nets.find(ports.at(lower(output)));

  NetCapacitance result;
  for (const auto& capacitor : capacitors) {
    const int a = nets.find(capacitor.first);
    const int b = nets.find(capacitor.second);
    if (a != input && b != input) continue;
    const int other = a == input ? b : a;
    if (other == input) continue;
    if (other == swing) result.coupled += capacitor.farads;
    else if (rails.count(other)) result.grounded += capacitor.farads;
    else throw std::runtime_error(capacitor.name + " couples pin " + pin + " to a node that is neither a rail nor " + output);
    ++result.count;
  }
  return result;
}

// CALCULATION
// Every part in F. The input swings by one supply and the output by one supply the other way, so a capacitance
// between input and output draws twice its charge (Miller). miller = 2 is the calculation, 1 and 3 leave the Miller
// term out and double it.
struct Calculation {
  double grounded = 0;     // netlist C from the pin's net to a rail
  double coupled = 0;      // netlist C from the pin's net to the output
  double gate_source = 0;  // C_gs of every device on the pin, overlap included
  double gate_drain = 0;   // C_gd of every device on the pin, overlap included
  int devices = 0;

  double total(double miller) const { return grounded + gate_source + miller * (coupled + gate_drain); }
};

Calculation calculate(const eracm::kit::Paths& paths, const eracm::cell::Setup& setup) {
  const auto netlist = eracm::kit::Netlist::read(paths.netlist(eracm::kit::Flavour::R));
  const std::string& output = setup.function.output;
  const NetCapacitance net = net_capacitance(netlist, output);
  if (net.count == 0) throw std::runtime_error(cell + ": no netlist capacitor on pin " + pin);

  Calculation calculation;
  calculation.grounded = net.grounded;
  calculation.coupled = net.coupled;

  // SWITCHING POINT
  // Input and output at half the supply, source and body of each device at its own rail.
  const auto n_type = eracm::fit::read_parameter_file(source / "models" / "tt" / "R_n.param");
  const auto p_type = eracm::fit::read_parameter_file(source / "models" / "tt" / "R_p.param");
  const double vdd = setup.header.nom_voltage;
  for (const auto& transistor : setup.transistors) {
    if (lower(transistor.gate) != lower(pin)) continue;
    const bool n_device = transistor.polarity > 0;
    const auto& parameters = n_device ? n_type : p_type;
    if (parameters.type != transistor.polarity) throw std::runtime_error(transistor.name + ": parameter file of the wrong type");
    const std::string rail = n_device ? "VSS" : "VDD";
    if (lower(transistor.drain) != lower(output) || lower(transistor.source) != lower(rail) ||
        lower(transistor.bulk) != lower(rail))
      throw std::runtime_error(transistor.name + " is not an inverter device from " + output + " to " + rail);

    const double rail_voltage = n_device ? 0.0 : vdd;
    const eracm::model::Instance instance{transistor.length, transistor.nfin};
    const eracm::model::Terminals terminals{vdd / 2, vdd / 2, rail_voltage, rail_voltage};
    const auto capacitances =
        eracm::model::capacitances(parameters, instance, terminals, setup.header.nom_temperature);
    calculation.gate_source += capacitances.cgs;
    calculation.gate_drain += capacitances.cgd;  // counted twice in total(2), Miller
    ++calculation.devices;
  }
  if (calculation.devices == 0) throw std::runtime_error(cell + ": no device has its gate on pin " + pin);
  return calculation;
}

// MEASUREMENT
// The pin's charges decks with the fitted cards, run as the flow runs them, and their Table I figures in F.
struct Measured {
  double rise = 0;  // whole swing
  double fall = 0;
  double rise_threshold = 0;
  double fall_threshold = 0;
};

Measured measure(const eracm::cell::Setup& setup) {
  const std::filesystem::path osdi = binary / "eracm.osdi";
  if (!std::filesystem::exists(osdi))
    throw std::runtime_error(osdi.string() + " is missing, build the osdi target into this build folder first");
  const auto files = eracm::cell::eracm_files(source / "models" / "tt" / "eracm_tt.lib", osdi);
  const auto decks = eracm::cell::plan_pin_decks(setup, files, eracm::cell::Measurement::charges);
  std::vector<eracm::run::Job> jobs;
  for (const auto& deck : decks) jobs.push_back(deck.job);
  eracm::run::Pool pool(scratch / "pool", 2);
  const auto states = eracm::cell::assemble_states(setup, eracm::cell::cell_cards(setup, files), decks, pool.run(jobs));
  if (states.size() != 1) throw std::runtime_error(cell + ": pin " + pin + " has more than one side state");

  const double unit = setup.header.farads_per_load_unit;
  return {states[0].rise_whole * unit, states[0].fall_whole * unit, states[0].rise_threshold * unit,
          states[0].fall_threshold * unit};
}

std::string femto(double farads) {
  std::ostringstream text;
  text << farads * 1e15;
  return text.str();
}

// INVx1 pin A against C = C_net + 2 C_couple + sum over both devices of (C_gs + 2 C_gd), where C_net is the
// netlist C from the pin's net to a rail, C_couple the netlist C from the pin's net to Y, and C_gs, C_gd the
// Table I capacitances with overlap of the fitted cards at the switching point (A = Y = nom_voltage/2). C_gd and
// C_couple count twice because Y swings one supply against A. With the committed R_n.param and R_p.param the
// parts are 0.1299 + 2 x 0.0797 + 0.1659 + 2 x 0.0657 = 0.587 fF, against 0.613 fF over the whole swing in the last
// run. The whole-swing figure of either edge must lie within the bound.
TEST(PinCapacitance, InverterPinAAgainstTheCalculation) {
  const auto paths = eracm::kit::Paths::from_environment();
  const auto setup = eracm::cell::prepare(paths, cell, eracm::cell::eracm_cards(eracm::kit::Flavour::R));
  ASSERT_EQ(setup.function.output, "Y");

  // CALCULATION
  const Calculation calculation = calculate(paths, setup);
  EXPECT_EQ(calculation.devices, 2);
  const double expected = calculation.total(2);
  RecordProperty("net_to_rail_fF", femto(calculation.grounded));
  RecordProperty("net_to_output_fF", femto(calculation.coupled));
  RecordProperty("gate_source_fF", femto(calculation.gate_source));
  RecordProperty("gate_drain_fF", femto(calculation.gate_drain));
  RecordProperty("calculation_fF", femto(expected));

  // SIMULATION
  const Measured measured = measure(setup);
  RecordProperty("rise_fF", femto(measured.rise));
  RecordProperty("fall_fF", femto(measured.fall));

  // COMPARISON
  const std::string parts = "calculation " + femto(expected) + " fF = " + femto(calculation.grounded) + " + 2 x " +
                            femto(calculation.coupled) + " + " + femto(calculation.gate_source) + " + 2 x " +
                            femto(calculation.gate_drain) + ", rise " + femto(measured.rise) + " fF, fall " +
                            femto(measured.fall) + " fF";
  EXPECT_NEAR(measured.rise, expected, tolerance * expected) << parts;
  EXPECT_NEAR(measured.fall, expected, tolerance * expected) << parts;
}

// INVx1 pin A over the whole swing against the model's charges at the two rails: both devices' gate charge with A at
// the supply and Y at ground less that with A at ground and Y at the supply, and the netlist capacitors, the
// coupling to Y twice. The transient settles to the rails within millivolts, so 0.5 percent is ample, and the same sum
// with Y held at its starting level (the Miller charge left out) must miss by more.
TEST(PinCapacitance, InverterWholeSwingAgainstTheModelAtTheRails) {
  const auto paths = eracm::kit::Paths::from_environment();
  const auto setup = eracm::cell::prepare(paths, cell, eracm::cell::eracm_cards(eracm::kit::Flavour::R));
  const auto netlist = eracm::kit::Netlist::read(paths.netlist(eracm::kit::Flavour::R));
  const NetCapacitance net = net_capacitance(netlist, setup.function.output);
  const auto n_type = eracm::fit::read_parameter_file(source / "models" / "tt" / "R_n.param");
  const auto p_type = eracm::fit::read_parameter_file(source / "models" / "tt" / "R_p.param");
  const double vdd = setup.header.nom_voltage;
  const double celsius = setup.header.nom_temperature;

  const auto gate_charge = [&](double a, double y) {
    double charge = 0;
    for (const auto& transistor : setup.transistors) {
      if (lower(transistor.gate) != lower(pin)) continue;
      const bool n_device = transistor.polarity > 0;
      const double rail_voltage = n_device ? 0.0 : vdd;
      const eracm::model::Instance instance{transistor.length, transistor.nfin};
      charge += eracm::model::evaluate(n_device ? n_type : p_type, instance, {y, a, rail_voltage, rail_voltage}, celsius).qg;
    }
    return charge;
  };
  const double hand =
      (gate_charge(vdd, 0) - gate_charge(0, vdd) + net.grounded * vdd + net.coupled * 2 * vdd) / vdd;
  const double without_miller = (gate_charge(vdd, vdd) - gate_charge(0, vdd) + net.grounded * vdd + net.coupled * vdd) / vdd;

  const Measured measured = measure(setup);
  const std::string parts = "hand " + femto(hand) + " fF, rise " + femto(measured.rise) + " fF, fall " +
                            femto(measured.fall) + " fF";
  EXPECT_NEAR(measured.rise, hand, 0.005 * hand) << parts;
  EXPECT_NEAR(measured.fall, hand, 0.005 * hand) << parts;
  EXPECT_GT(std::abs(measured.rise - without_miller), 0.005 * hand) << "without the Miller charge " << femto(without_miller);

  // Up to the threshold the output has barely moved, so the figure lies well below the whole swing.
  EXPECT_LT(measured.rise_threshold, 0.9 * measured.rise);
  EXPECT_LT(measured.fall_threshold, 0.9 * measured.fall);
}

// The same calculation with the Miller term left out (C_gd and C_couple once) and doubled (C_gd and C_couple three
// times) must miss the measurement by more than the bound, or the comparison above could not tell them apart.
TEST(PinCapacitance, MillerTermLeftOutOrDoubledMissesTheBound) {
  const auto paths = eracm::kit::Paths::from_environment();
  const auto setup = eracm::cell::prepare(paths, cell, eracm::cell::eracm_cards(eracm::kit::Flavour::R));
  const Calculation calculation = calculate(paths, setup);
  const Measured measured = measure(setup);
  const double larger = std::max(measured.rise, measured.fall);

  for (double miller : {1.0, 3.0}) {
    const double variant = calculation.total(miller);
    EXPECT_GT(std::abs(larger - variant), tolerance * variant)
        << "Miller factor " << miller << ": calculation " << femto(variant) << " fF, measured " << femto(larger)
        << " fF";
  }
}

}  // namespace
