#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <set>
#include <stdexcept>

#include "kit/kit.h"
#include "liberty/liberty.h"
#include "liberty/merge.h"
#include "liberty/reader.h"
#include "paths/mapping.h"
#include "paths/paths.h"

namespace {

namespace fs = std::filesystem;
using eracm::cell::Edge;
using eracm::liberty::ReadArc;
using eracm::liberty::ReadCell;
using eracm::liberty::ReadLibrary;
using eracm::liberty::ReadPin;
using eracm::liberty::ReadTable;
using eracm::paths::Design;
using eracm::paths::Instance;
using eracm::paths::LibraryCell;
using eracm::paths::PathSpec;

const fs::path source = ERACM_SOURCE_DIR;
const fs::path scratch = fs::path(ERACM_BINARY_DIR) / "scratch" / "paths_hand_calculation";

struct CalculationError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// BILINEAR INTERPOLATION
// The lower of the two index points around value, or of the first or last interval outside the axis, as OpenSTA
// takes them.
std::size_t lower_point(const std::vector<double>& axis, double value, const std::string& where) {
  if (axis.size() < 2) throw CalculationError(where + ": an axis of fewer than two points");
  for (std::size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i])) throw CalculationError(where + ": an axis point that is not finite");
    if (i > 0 && axis[i] <= axis[i - 1]) throw CalculationError(where + ": an axis that does not increase");
  }
  if (!std::isfinite(value)) throw CalculationError(where + ": a look-up point that is not finite");
  std::size_t i = 0;
  while (i + 2 < axis.size() && value >= axis[i + 1]) ++i;
  return i;
}

double interpolate(const ReadTable& table, double slew, double load) {
  const std::string where = table.name + " of line " + std::to_string(table.line);
  if (table.values.size() != table.index_1.size()) throw CalculationError(where + ": rows do not match index_1");
  for (const auto& row : table.values) {
    if (row.size() != table.index_2.size()) throw CalculationError(where + ": a row does not match index_2");
  }
  const std::size_t i = lower_point(table.index_1, slew, where + " index_1");
  const std::size_t j = lower_point(table.index_2, load, where + " index_2");
  const double s = (slew - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i]);
  const double c = (load - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j]);
  return (1 - s) * (1 - c) * table.values[i][j] + s * (1 - c) * table.values[i + 1][j] +
         (1 - s) * c * table.values[i][j + 1] + s * c * table.values[i + 1][j + 1];
}

// ARCS
std::string arc_name(const ReadArc& arc) {
  return "arc from " + arc.related_pin + (arc.when.empty() ? "" : " when \"" + arc.when + "\"") + " of line " +
         std::to_string(arc.line);
}

const ReadTable& table_of(const ReadArc& arc, const std::string& name, const std::string& where) {
  for (const auto& table : arc.tables) {
    if (table.name == name) return table;
  }
  throw CalculationError(where + ": the " + arc_name(arc) + " has no " + name + " table");
}

std::string delay_table(Edge output) { return output == Edge::rise ? "cell_rise" : "cell_fall"; }
std::string transition_table(Edge output) { return output == Edge::rise ? "rise_transition" : "fall_transition"; }

// The input edges of an arc that end in the output edge.
std::vector<Edge> input_edges(const ReadArc& arc, Edge output, const std::string& where) {
  if (arc.timing_type != "combinational") {
    throw CalculationError(where + ": the " + arc_name(arc) + " is " + arc.timing_type + ", not combinational");
  }
  if (arc.timing_sense == "positive_unate") return {output};
  if (arc.timing_sense == "negative_unate") return {eracm::cell::opposite(output)};
  if (arc.timing_sense == "non_unate") return {Edge::rise, Edge::fall};
  throw CalculationError(where + ": the " + arc_name(arc) + " has timing_sense \"" + arc.timing_sense + "\"");
}

// LIBRARY AND NETLIST
const ReadCell& cell_of(const ReadLibrary& library, const Instance& instance) {
  for (const auto& cell : library.cells) {
    if (cell.name == instance.cell) return cell;
  }
  throw CalculationError("instance " + instance.name + ": " + instance.cell + " is not in " + library.source);
}

const ReadPin& pin_of(const ReadCell& cell, const std::string& name) {
  for (const auto& pin : cell.pins) {
    if (pin.name == name) return pin;
  }
  throw CalculationError(cell.name + " has no pin " + name);
}

const ReadPin& output_of(const ReadCell& cell) {
  const ReadPin* found = nullptr;
  for (const auto& pin : cell.pins) {
    if (pin.direction != "output") continue;
    if (found) throw CalculationError(cell.name + " has more than one output");
    found = &pin;
  }
  if (!found) throw CalculationError(cell.name + " has no output");
  return *found;
}

const std::string& net_at(const Instance& instance, const std::string& pin) {
  const auto found = instance.pins.find(pin);
  if (found == instance.pins.end()) throw CalculationError("instance " + instance.name + ": pin " + pin + " is open");
  return found->second;
}

bool is_port_net(const Design& design, const std::string& direction, const std::string& net) {
  for (const auto& bit : design.bits(direction)) {
    if (design.net_of(bit) == net) return true;
  }
  return false;
}

// LOAD
// The pin capacitances of every input on the net, rise_capacitance for a rising net and fall_capacitance for a
// falling one as OpenSTA's report_checks shows them, and the port load for each output port bit on the net.
double load_of(const Design& design, const ReadLibrary& library, const std::string& net, Edge edge,
               double port_load) {
  double load = 0;
  for (const auto& instance : design.instances) {
    const ReadCell& cell = cell_of(library, instance);
    for (const auto& [name, connected] : instance.pins) {
      if (connected != net) continue;
      const ReadPin& pin = pin_of(cell, name);
      if (pin.direction != "input") continue;
      const double capacitance = edge == Edge::rise ? pin.rise_capacitance : pin.fall_capacitance;
      if (!std::isfinite(capacitance)) {
        throw CalculationError("instance " + instance.name + ": pin " + name + " of " + cell.name + " has no " +
                               eracm::cell::edge_name(edge) + " capacitance");
      }
      load += capacitance;
    }
  }
  for (const auto& bit : design.bits("output")) {
    if (design.net_of(bit) == net) load += port_load;
  }
  return load;
}

// SLEWS AS OPENSTA FORMS THEM
// OpenSTA gives a driver pin, for each edge, the greatest transition over every arc into that pin and edge: the
// arcs of every input pin, a pin held by case analysis too, each at the slew of its own input pin, whatever the
// arc's when says. The case analysis only picks the arc of the delay. A report_dcalc run on both XNOR2 stages of
// b3_s3 under the path's vector shows it. The rising output of the first stage takes 24.67 ps from the arc of
// when !A, which is false, and the falling output 18.98 ps from an arc of the held pin A, above the 18.95 ps of
// every arc of the switching pin B.
class Slews {
 public:
  Slews(const Design& design, const ReadLibrary& library, double port_slew, double port_load)
      : design_(design), library_(library), port_slew_(port_slew), port_load_(port_load) {}

  double at(const std::string& net, Edge edge) {
    const auto key = std::make_pair(net, edge);
    const auto found = known_.find(key);
    if (found != known_.end()) return found->second;
    if (net == "0" || net == "1") throw CalculationError("net " + net + " is a constant and has no slew");
    if (is_port_net(design_, "input", net)) return known_[key] = port_slew_;
    if (!open_.insert(key).second) throw CalculationError("net " + net + " is on a loop");

    const Instance* driver = nullptr;
    for (const auto& instance : design_.instances) {
      const auto connected = instance.pins.find(output_of(cell_of(library_, instance)).name);
      if (connected == instance.pins.end() || connected->second != net) continue;
      if (driver) throw CalculationError("net " + net + " has two drivers");
      driver = &instance;
    }
    if (!driver) throw CalculationError("net " + net + " has no driver");

    const ReadCell& cell = cell_of(library_, *driver);
    const ReadPin& output = output_of(cell);
    const std::string where = "instance " + driver->name + " (" + cell.name + ")";
    const double load = load_of(design_, library_, net, edge, port_load_);
    double greatest = -std::numeric_limits<double>::infinity();
    for (const auto& arc : output.arcs) {
      const std::string& from = net_at(*driver, arc.related_pin);
      for (Edge input : input_edges(arc, edge, where)) {
        greatest = std::max(greatest, interpolate(table_of(arc, transition_table(edge), where), at(from, input), load));
      }
    }
    if (!std::isfinite(greatest)) throw CalculationError(where + ": no arc ends in a " + eracm::cell::edge_name(edge));
    open_.erase(key);
    return known_[key] = greatest;
  }

 private:
  const Design& design_;
  const ReadLibrary& library_;
  double port_slew_;
  double port_load_;
  std::map<std::pair<std::string, Edge>, double> known_;
  std::set<std::pair<std::string, Edge>> open_;
};

// PATH WALK
// The instances from the switching input to the output through the nets that follow it. A path that splits and
// joins again, or that does not reach the output, throws.
std::vector<const Instance*> route(const Design& design, const ReadLibrary& library,
                                   const std::map<std::string, LibraryCell>& cells, const PathSpec& path) {
  auto inputs = path.held;
  inputs[path.from] = 0;
  const auto low = eracm::paths::simulate(design, cells, inputs);
  inputs[path.from] = 1;
  const auto high = eracm::paths::simulate(design, cells, inputs);

  const std::string end = design.net_of(path.to);
  std::vector<std::vector<const Instance*>> found;
  std::function<void(const std::string&, std::vector<const Instance*>)> follow =
      [&](const std::string& net, std::vector<const Instance*> walked) {
        if (net == end) {
          found.push_back(walked);
          return;
        }
        for (const auto& instance : design.instances) {
          const ReadCell& cell = cell_of(library, instance);
          const std::string& output = net_at(instance, output_of(cell).name);
          if (low.at(output) == high.at(output)) continue;
          for (const auto& [pin, connected] : instance.pins) {
            if (connected != net || pin_of(cell, pin).direction != "input") continue;
            auto longer = walked;
            longer.push_back(&instance);
            follow(output, longer);
          }
        }
      };
  follow(design.net_of(path.from), {});
  if (found.size() != 1) {
    throw CalculationError("path " + path.name + " (" + path.vector + ") has " + std::to_string(found.size()) +
                           " routes from " + path.from + " to " + path.to + ", not one");
  }
  return found.front();
}

enum class SlewRule { greatest, sensitised_arc };

struct Stage {
  std::string instance;
  std::string arc;
  Edge input_edge = Edge::rise;
  Edge output_edge = Edge::rise;
  double input_slew = 0;
  double load = 0;
  double delay = 0;
  double output_slew = 0;
};

struct Calculation {
  std::vector<Stage> stages;
  double delay = 0;
};

// The arc of the switching pin whose when holds under the levels of the other pins, or the pin's one default arc
// when it has no arc with a when.
const ReadArc& sensitised_arc(const ReadPin& output, const std::string& pin, const std::map<std::string, int>& levels,
                              const std::string& where) {
  std::vector<const ReadArc*> defaults, conditional, holding;
  for (const auto& arc : output.arcs) {
    if (arc.related_pin != pin) continue;
    if (arc.when.empty()) {
      defaults.push_back(&arc);
      continue;
    }
    conditional.push_back(&arc);
    if (eracm::paths::Expression::parse(arc.when).evaluate(levels)) holding.push_back(&arc);
  }
  if (holding.size() > 1) throw CalculationError(where + ": two arcs of pin " + pin + " hold");
  if (holding.size() == 1) return *holding.front();
  if (!conditional.empty()) throw CalculationError(where + ": no arc of pin " + pin + " holds under the vector");
  if (defaults.size() != 1) {
    throw CalculationError(where + ": pin " + pin + " has " + std::to_string(defaults.size()) + " arcs without when");
  }
  return *defaults.front();
}

Calculation calculate(const Design& design, const ReadLibrary& library, const PathSpec& path, Edge input_edge,
                      double port_slew, double port_load, SlewRule rule) {
  const auto cells = eracm::paths::library_cells(library);
  auto inputs = path.held;
  inputs[path.from] = 0;
  const auto low = eracm::paths::simulate(design, cells, inputs);
  inputs[path.from] = 1;
  const auto high = eracm::paths::simulate(design, cells, inputs);

  Slews slews(design, library, port_slew, port_load);
  Calculation calculation;
  std::string net = design.net_of(path.from);
  Edge edge = input_edge;
  double slew = port_slew;
  for (const Instance* instance : route(design, library, cells, path)) {
    const ReadCell& cell = cell_of(library, *instance);
    const ReadPin& output = output_of(cell);
    const std::string where = "path " + path.name + ", instance " + instance->name + " (" + cell.name + ")";

    // SIDE PINS
    std::string pin;
    std::map<std::string, int> levels;
    for (const auto& [name, connected] : instance->pins) {
      if (pin_of(cell, name).direction != "input") continue;
      if (connected == net) {
        if (!pin.empty()) throw CalculationError(where + ": pins " + pin + " and " + name + " share the path net");
        pin = name;
      } else if (low.at(connected) != high.at(connected)) {
        throw CalculationError(where + ": pin " + name + " follows the switching input as well");
      } else {
        levels[name] = low.at(connected);
      }
    }

    // ARC
    const ReadArc& arc = sensitised_arc(output, pin, levels, where);
    Stage stage;
    stage.instance = instance->name;
    stage.arc = arc_name(arc);
    stage.input_edge = edge;
    if (arc.timing_sense == "positive_unate") {
      stage.output_edge = edge;
    } else if (arc.timing_sense == "negative_unate") {
      stage.output_edge = eracm::cell::opposite(edge);
    } else {
      throw CalculationError(where + ": the " + arc_name(arc) + " is " + arc.timing_sense +
                             " and gives no output edge for the sensitised " + eracm::cell::edge_name(edge));
    }
    if (arc.timing_type != "combinational") {
      throw CalculationError(where + ": the " + arc_name(arc) + " is " + arc.timing_type + ", not combinational");
    }

    // TABLES
    const std::string& driven = net_at(*instance, output.name);
    stage.input_slew = slew;
    stage.load = load_of(design, library, driven, stage.output_edge, port_load);
    stage.delay = interpolate(table_of(arc, delay_table(stage.output_edge), where), slew, stage.load);
    const double own = interpolate(table_of(arc, transition_table(stage.output_edge), where), slew, stage.load);
    stage.output_slew = rule == SlewRule::greatest ? slews.at(driven, stage.output_edge) : own;

    calculation.stages.push_back(stage);
    calculation.delay += stage.delay;
    net = driven;
    edge = stage.output_edge;
    slew = stage.output_slew;
  }

  const Edge expected = eracm::paths::output_edge(eracm::paths::sensitise(design, cells, path), input_edge);
  if (edge != expected) {
    throw CalculationError("path " + path.name + ": the arcs give a " + eracm::cell::edge_name(edge) +
                           " output where the logic gives " + eracm::cell::edge_name(expected));
  }
  return calculation;
}

// OPENSTA FLOW
// The R flavour library from the committed files, the adder mapped onto it and every committed path timed by
// OpenSTA, in a folder of the test's own since the tests of one binary may run at once.
struct Flow {
  ReadLibrary library;
  Design design;
  std::vector<PathSpec> paths;
  eracm::paths::Conditions conditions;
  std::vector<eracm::paths::StaDelay> sta;
};

Flow run_flow(const std::string& name) {
  const fs::path folder = scratch / name;
  fs::remove_all(folder);
  fs::create_directories(folder);

  Flow flow;
  eracm::liberty::write_flavour_libraries(source / "liberty" / "tt", folder / "liberty", "test_paths");
  const fs::path library =
      folder / "liberty" / (eracm::liberty::flavour_library_name(eracm::kit::Flavour::R) + ".lib");
  flow.library = eracm::liberty::read_library(library);
  const auto cells = eracm::paths::library_cells(flow.library);

  const fs::path adder = source / "tests" / "cases" / "designs" / "adder4.v";
  const auto mapped = eracm::paths::run_yosys(source / "sta" / "map.tcl", adder, "adder4", library, folder / "mapped");
  flow.design = eracm::paths::read_design(mapped.json, "adder4");
  eracm::paths::check_mapping(flow.design, cells, library.string());
  flow.paths = eracm::paths::read_path_list(source / "sta" / "adder4_paths.txt", flow.design);
  flow.conditions =
      eracm::paths::conditions(eracm::kit::Paths::from_environment(), flow.design, eracm::kit::Flavour::R);
  flow.sta = eracm::paths::run_sta(source / "sta" / "paths.tcl", library, mapped.netlist, flow.design, cells,
                                   flow.paths, flow.conditions, folder / "sta");
  return flow;
}

const PathSpec& path_named(const Flow& flow, const std::string& name) {
  for (const auto& path : flow.paths) {
    if (path.name == name) return path;
  }
  throw CalculationError("the committed path list has no path " + name);
}

double sta_delay(const Flow& flow, const std::string& name, Edge input_edge) {
  for (const auto& delay : flow.sta) {
    if (delay.path == name && delay.input_edge == input_edge) return delay.delay;
  }
  throw CalculationError("OpenSTA gave no delay of " + name + " for a " + eracm::cell::edge_name(input_edge) +
                         " input");
}

std::string difference_of(double value, double reference) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%+.6f ps, %+.4f %%", value - reference, 100 * (value / reference - 1));
  return buffer;
}

std::string picoseconds(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.4f ps", value);
  return buffer;
}

// The calculation within 1 percent of OpenSTA for both input edges. The sum with the sensitised arc's own
// transitions is printed beside it and has no bound.
void expect_matches_opensta(const std::string& name, std::size_t stages, const std::string& cell) {
  const Flow flow = run_flow(name);
  ASSERT_DOUBLE_EQ(flow.conditions.slew, 20);
  ASSERT_DOUBLE_EQ(flow.conditions.load, 2.88);
  const PathSpec& path = path_named(flow, name);

  for (Edge edge : {Edge::rise, Edge::fall}) {
    SCOPED_TRACE(name + " " + eracm::cell::edge_name(edge));
    const Calculation greatest = calculate(flow.design, flow.library, path, edge, flow.conditions.slew,
                                           flow.conditions.load, SlewRule::greatest);
    const Calculation own = calculate(flow.design, flow.library, path, edge, flow.conditions.slew,
                                      flow.conditions.load, SlewRule::sensitised_arc);
    ASSERT_EQ(greatest.stages.size(), stages);
    for (const auto& stage : greatest.stages) {
      const auto instance = std::find_if(flow.design.instances.begin(), flow.design.instances.end(),
                                         [&](const Instance& entry) { return entry.name == stage.instance; });
      ASSERT_NE(instance, flow.design.instances.end());
      EXPECT_EQ(instance->cell, cell);
      EXPECT_NE(stage.arc.find("when"), std::string::npos) << stage.arc;
    }

    const double sta = sta_delay(flow, name, edge);
    const double difference = greatest.delay / sta - 1;
    std::cout << name << " " << eracm::cell::edge_name(edge) << " input: OpenSTA " << picoseconds(sta)
              << ", calculation " << picoseconds(greatest.delay) << " (" << difference_of(greatest.delay, sta)
              << "), with the sensitised arc's own transitions " << picoseconds(own.delay) << " ("
              << difference_of(own.delay, sta) << ")\n";
    for (const auto& stage : greatest.stages) {
      std::cout << "  " << stage.instance << " " << stage.arc << " " << eracm::cell::edge_name(stage.input_edge)
                << " to " << eracm::cell::edge_name(stage.output_edge) << ": slew " << picoseconds(stage.input_slew)
                << ", load " << stage.load << " fF, delay " << picoseconds(stage.delay) << ", output slew "
                << picoseconds(stage.output_slew) << "\n";
    }
    EXPECT_LE(std::fabs(difference), 0.01);
  }
}

// TEST CELL
// A two-input XNOR with the arcs of our writer: a default arc and one arc a side level for each pin. The delay
// tables give the input slew plus the load, so every delay is exact under bilinear interpolation; each transition
// table holds one value.
ReadTable filled_table(const std::string& name, const std::function<double(double, double)>& value) {
  ReadTable table;
  table.name = name;
  table.index_1 = {5, 80};
  table.index_2 = {0.5, 4};
  for (double slew : table.index_1) {
    std::vector<double> row;
    for (double load : table.index_2) row.push_back(value(slew, load));
    table.values.push_back(row);
  }
  return table;
}

ReadArc test_arc(const std::string& pin, const std::string& sense, const std::string& when, double transition) {
  ReadArc arc;
  arc.related_pin = pin;
  arc.timing_sense = sense;
  arc.timing_type = "combinational";
  arc.when = when;
  const auto delay = [](double slew, double load) { return slew + load; };
  const auto flat = [transition](double, double) { return transition; };
  arc.tables = {filled_table("cell_rise", delay), filled_table("rise_transition", flat),
                filled_table("cell_fall", delay), filled_table("fall_transition", flat)};
  return arc;
}

ReadPin input_pin(const std::string& name, double rise, double fall) {
  ReadPin pin;
  pin.name = name;
  pin.direction = "input";
  pin.capacitance = std::max(rise, fall);
  pin.rise_capacitance = rise;
  pin.fall_capacitance = fall;
  return pin;
}

// Arcs 0 to 5: B default, B when A, B when !A, A default, A when B, A when !B, with the transitions given.
ReadLibrary test_library(double b_default, double b_when_a, double b_when_not_a, double a_arcs) {
  ReadCell cell;
  cell.name = "TESTXNOR2";
  ReadPin output;
  output.name = "Y";
  output.direction = "output";
  output.function = "(A & B) | (!A & !B)";
  output.arcs = {test_arc("B", "non_unate", "", b_default),
                 test_arc("B", "positive_unate", "A", b_when_a),
                 test_arc("B", "negative_unate", "!A", b_when_not_a),
                 test_arc("A", "non_unate", "", a_arcs),
                 test_arc("A", "positive_unate", "B", a_arcs),
                 test_arc("A", "negative_unate", "!B", a_arcs)};
  cell.pins = {input_pin("A", 0.4, 0.3), input_pin("B", 0.5, 0.25), output};
  ReadLibrary library;
  library.source = "the test cell";
  library.name = "test";
  library.cells = {cell};
  return library;
}

ReadArc& test_arcs(ReadLibrary& library, std::size_t index) { return library.cells[0].pins[2].arcs.at(index); }
const ReadArc& test_arcs(const ReadLibrary& library, std::size_t index) {
  return library.cells[0].pins[2].arcs.at(index);
}

Instance test_instance(const std::string& name, const std::string& a, const std::string& b, const std::string& y) {
  return Instance{name, "TESTXNOR2", {{"A", a}, {"B", b}, {"Y", y}}};
}

// b drives u1 at B; u1 drives u2 at B and u3 at A; a, c and d are held at 1, so every stage takes its B arc of
// when A, and y and z both follow b.
Design test_design() {
  Design design;
  design.top = "chain";
  design.ports = {{"a", "input", {"n1"}}, {"b", "input", {"n2"}}, {"c", "input", {"n3"}},
                  {"d", "input", {"n4"}}, {"y", "output", {"n6"}}, {"z", "output", {"n7"}}};
  design.instances = {test_instance("u1", "n1", "n2", "n5"), test_instance("u2", "n3", "n5", "n6"),
                      test_instance("u3", "n5", "n4", "n7")};
  return design;
}

PathSpec test_path() {
  PathSpec path;
  path.name = "b_y";
  path.from = "b";
  path.to = "y";
  path.held = {{"a", 1}, {"c", 1}, {"d", 1}};
  path.vector = "a=1 c=1 d=1";
  return path;
}

std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "no error";
}

constexpr double test_slew = 20;
constexpr double test_load = 2;

Calculation calculate_test(const ReadLibrary& library, Edge edge, SlewRule rule) {
  return calculate(test_design(), library, test_path(), edge, test_slew, test_load, rule);
}

void expect_failure(const ReadLibrary& library, Edge edge, SlewRule rule, const std::string& cause) {
  const std::string message = message_of([&] { calculate_test(library, edge, rule); });
  EXPECT_NE(message.find(cause), std::string::npos) << message;
}

// INTERPOLATION
// Corners 1, 9, 3 and 40 with unequal steps on both axes.
ReadTable uneven_table() {
  ReadTable table;
  table.name = "cell_rise";
  table.index_1 = {10, 20, 50};
  table.index_2 = {1, 3, 4};
  table.values = {{1, 4, 9}, {2, 7, 15}, {3, 11, 40}};
  return table;
}

double line(double x0, double y0, double x1, double y1, double x) { return y0 + (y1 - y0) * (x - x0) / (x1 - x0); }

// Along the load at the two bracketing slews, then along the slew.
double two_lines(const ReadTable& table, std::size_t i, std::size_t j, double slew, double load) {
  const auto& s = table.index_1;
  const auto& c = table.index_2;
  const auto& v = table.values;
  const double lower = line(c[j], v[i][j], c[j + 1], v[i][j + 1], load);
  const double upper = line(c[j], v[i + 1][j], c[j + 1], v[i + 1][j + 1], load);
  return line(s[i], lower, s[i + 1], upper, slew);
}

TEST(HandInterpolation, OffTheGridInBothAxes) {
  const ReadTable table = uneven_table();
  EXPECT_NEAR(interpolate(table, 13, 2.5), two_lines(table, 0, 0, 13, 2.5), 1e-12);
  EXPECT_NEAR(interpolate(table, 13, 2.5), 4, 1e-12);
}

TEST(HandInterpolation, LastIntervalOfBothAxes) {
  const ReadTable table = uneven_table();
  EXPECT_NEAR(interpolate(table, 41, 3.25), two_lines(table, 1, 1, 41, 3.25), 1e-12);
  EXPECT_NEAR(interpolate(table, 41, 3.25), 15.475, 1e-12);
}

TEST(HandInterpolation, GridPointIsExact) {
  const ReadTable table = uneven_table();
  EXPECT_EQ(interpolate(table, 20, 3), 7);
  EXPECT_EQ(interpolate(table, 50, 4), 40);
  EXPECT_EQ(interpolate(table, 10, 1), 1);
}

TEST(HandInterpolation, OutsideTheAxesExtrapolatesTheEndIntervals) {
  const ReadTable table = uneven_table();
  EXPECT_NEAR(interpolate(table, 60, 5), two_lines(table, 1, 1, 60, 5), 1e-12);
  EXPECT_NEAR(interpolate(table, 60, 5), 84.33333333333333, 1e-12);
  EXPECT_NEAR(interpolate(table, 5, 0.4), two_lines(table, 0, 0, 5, 0.4), 1e-12);
  EXPECT_NEAR(interpolate(table, 5, 0.4), -0.1, 1e-12);
  EXPECT_NEAR(interpolate(table, 60, 2), two_lines(table, 1, 0, 60, 2), 1e-12);
  EXPECT_NEAR(interpolate(table, 15, 4.5), two_lines(table, 0, 1, 15, 4.5), 1e-12);
}

TEST(HandInterpolation, GarbledTableFails) {
  ReadTable table = uneven_table();
  table.values[1].pop_back();
  EXPECT_THROW(interpolate(table, 13, 2.5), CalculationError);

  table = uneven_table();
  table.values.pop_back();
  EXPECT_THROW(interpolate(table, 13, 2.5), CalculationError);

  table = uneven_table();
  table.index_2 = {1, 4, 3};
  EXPECT_THROW(interpolate(table, 13, 2.5), CalculationError);

  table = uneven_table();
  table.index_1 = {10};
  table.values = {{1, 4, 9}};
  EXPECT_THROW(interpolate(table, 13, 2.5), CalculationError);

  table = uneven_table();
  table.index_1.clear();
  table.values.clear();
  EXPECT_THROW(interpolate(table, 13, 2.5), CalculationError);

  EXPECT_THROW(interpolate(uneven_table(), std::numeric_limits<double>::quiet_NaN(), 2.5), CalculationError);
}

// CALCULATION ON THE TEST CELL
TEST(HandCalculation, StagesTakeTheArcOfTheVectorAndTheLoadOfTheEdge) {
  const ReadLibrary library = test_library(9, 7, 9, 1);

  const Calculation rise = calculate_test(library, Edge::rise, SlewRule::greatest);
  ASSERT_EQ(rise.stages.size(), 2u);
  EXPECT_EQ(rise.stages[0].instance, "u1");
  EXPECT_EQ(rise.stages[1].instance, "u2");
  EXPECT_EQ(rise.stages[0].arc, arc_name(test_arcs(library, 1)));
  EXPECT_EQ(rise.stages[1].output_edge, Edge::rise);
  EXPECT_NEAR(rise.stages[0].load, 0.5 + 0.4, 1e-12);
  EXPECT_NEAR(rise.stages[1].load, test_load, 1e-12);
  EXPECT_NEAR(rise.stages[0].delay, test_slew + 0.9, 1e-12);
  EXPECT_NEAR(rise.stages[1].delay, 9 + test_load, 1e-12);
  EXPECT_NEAR(rise.delay, test_slew + 0.9 + 9 + test_load, 1e-12);

  const Calculation fall = calculate_test(library, Edge::fall, SlewRule::greatest);
  ASSERT_EQ(fall.stages.size(), 2u);
  EXPECT_EQ(fall.stages[1].output_edge, Edge::fall);
  EXPECT_NEAR(fall.stages[0].load, 0.25 + 0.3, 1e-12);
  EXPECT_NEAR(fall.delay, test_slew + 0.55 + 9 + test_load, 1e-12);

  PathSpec to_z = test_path();
  to_z.to = "z";
  const Calculation branch =
      calculate(test_design(), library, to_z, Edge::rise, test_slew, test_load, SlewRule::greatest);
  ASSERT_EQ(branch.stages.size(), 2u);
  EXPECT_EQ(branch.stages[1].instance, "u3");
  EXPECT_EQ(branch.stages[1].arc, arc_name(test_arcs(library, 4)));
}

// With the default arc at 1 ps the 9 ps comes from the arc of when A or from that of when !A, which is false.
TEST(HandCalculation, SlewIsTheGreaterOfTheArcsInEitherOrder) {
  for (const auto& [first, second] : {std::make_pair(7.0, 9.0), std::make_pair(9.0, 7.0)}) {
    const ReadLibrary library = test_library(1, first, second, 1);
    const Calculation greatest = calculate_test(library, Edge::rise, SlewRule::greatest);
    EXPECT_NEAR(greatest.stages[0].output_slew, 9, 1e-12);
    EXPECT_NEAR(greatest.stages[1].input_slew, 9, 1e-12);
    EXPECT_NEAR(greatest.delay, test_slew + 0.9 + 9 + test_load, 1e-12);

    const Calculation own = calculate_test(library, Edge::rise, SlewRule::sensitised_arc);
    EXPECT_NEAR(own.stages[0].output_slew, first, 1e-12);
    EXPECT_NEAR(own.delay, test_slew + 0.9 + first + test_load, 1e-12);
  }

  const Calculation fallback = calculate_test(test_library(11, 7, 9, 1), Edge::rise, SlewRule::greatest);
  EXPECT_NEAR(fallback.stages[0].output_slew, 11, 1e-12);
}

TEST(HandCalculation, SlewTakesTheArcsOfTheHeldPin) {
  const ReadLibrary library = test_library(1, 7, 9, 12);
  const Calculation greatest = calculate_test(library, Edge::rise, SlewRule::greatest);
  EXPECT_NEAR(greatest.stages[0].output_slew, 12, 1e-12);
  EXPECT_NEAR(greatest.delay, test_slew + 0.9 + 12 + test_load, 1e-12);
}

TEST(HandCalculation, MissingArcOfTheVectorFails) {
  ReadLibrary library = test_library(9, 7, 9, 1);
  auto& arcs = library.cells[0].pins[2].arcs;
  arcs.erase(arcs.begin() + 1);
  expect_failure(library, Edge::rise, SlewRule::greatest, "no arc of pin B holds");
  expect_failure(library, Edge::fall, SlewRule::sensitised_arc, "no arc of pin B holds");

  // Pin B without any arc.
  library = test_library(9, 7, 9, 1);
  auto& remaining = library.cells[0].pins[2].arcs;
  remaining.erase(remaining.begin(), remaining.begin() + 3);
  expect_failure(library, Edge::rise, SlewRule::greatest, "pin B has 0 arcs without when");
}

TEST(HandCalculation, ArcWithoutAnEdgeFails) {
  ReadLibrary library = test_library(9, 7, 9, 1);
  test_arcs(library, 1).timing_sense = "non_unate";
  expect_failure(library, Edge::rise, SlewRule::greatest, "gives no output edge");

  library = test_library(9, 7, 9, 1);
  test_arcs(library, 2).when = "A";
  expect_failure(library, Edge::rise, SlewRule::greatest, "two arcs of pin B hold");
}

TEST(HandCalculation, MissingTableFails) {
  ReadLibrary library = test_library(9, 7, 9, 1);
  test_arcs(library, 1).tables.erase(test_arcs(library, 1).tables.begin());
  expect_failure(library, Edge::rise, SlewRule::greatest, "has no cell_rise table");

  library = test_library(9, 7, 9, 1);
  test_arcs(library, 1).tables[3].values.clear();
  expect_failure(library, Edge::fall, SlewRule::sensitised_arc, "rows do not match index_1");

  // An arc that the vector leaves out still gives its transition to the slew.
  library = test_library(9, 7, 9, 1);
  test_arcs(library, 5).tables.erase(test_arcs(library, 5).tables.begin() + 1);
  expect_failure(library, Edge::rise, SlewRule::greatest, "has no rise_transition table");
}

TEST(HandCalculation, MissingCellOrCapacitanceFails) {
  ReadLibrary library = test_library(9, 7, 9, 1);
  library.cells[0].name = "TESTXNOR3";
  expect_failure(library, Edge::rise, SlewRule::greatest, "not in the library");

  library = test_library(9, 7, 9, 1);
  library.cells[0].pins[0].rise_capacitance = std::numeric_limits<double>::quiet_NaN();
  expect_failure(library, Edge::rise, SlewRule::greatest, "has no rise capacitance");
}

// With u2 at A on b as well, y = XNOR(b, b) under a = 1 and no route follows b.
TEST(HandCalculation, PathThatDoesNotFollowTheInputFails) {
  Design design = test_design();
  design.instances[1].pins["A"] = "n2";
  const std::string message = message_of([&] {
    calculate(design, test_library(9, 7, 9, 1), test_path(), Edge::rise, test_slew, test_load, SlewRule::greatest);
  });
  EXPECT_NE(message.find("has 0 routes from b to y"), std::string::npos) << message;
}

// OPENSTA ON THE MAPPED ADDER
TEST(HandCalculation, B3S3MatchesOpenSta) { expect_matches_opensta("b3_s3", 2, "XNOR2xp5_ASAP7_75t_R"); }

TEST(HandCalculation, CinCoutMatchesOpenSta) { expect_matches_opensta("cin_cout", 4, "MAJIxp5_ASAP7_75t_R"); }

}  // namespace
