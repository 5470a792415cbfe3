#include "paths/paths.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "deck/deck.h"
#include "fit/fit.h"
#include "liberty/liberty.h"
#include "liberty/reader.h"
#include "measure/measure.h"
#include "paths/mapping.h"

namespace eracm::paths {

namespace fs = std::filesystem;
using cell::Edge;

namespace {

std::string read_whole(const fs::path& file, const std::string& what) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream) throw PathsError(file.string() + ": " + what + " is missing");
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

std::vector<std::string> split(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

// Deck numbers rounded to 12 digits, as the cell decks write them.
std::string number(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.12g", value);
  return deck::number(std::strtod(buffer, nullptr));
}

std::string quoted(const fs::path& path) { return "\"" + path.string() + "\""; }

Edge parse_edge(const std::string& word, const std::string& where) {
  if (word == "rise") return Edge::rise;
  if (word == "fall") return Edge::fall;
  throw PathsError(where + ": \"" + word + "\" is neither rise nor fall");
}

const Port* find_port(const Design& design, const std::string& name) {
  for (const auto& port : design.ports) {
    if (port.name == name) return &port;
  }
  return nullptr;
}

std::string bit_of(const Port& port, std::size_t bit) {
  return port.nets.size() == 1 ? port.name : port.name + "[" + std::to_string(bit) + "]";
}

bool on_axis(double value, const std::vector<double>& axis) {
  return std::any_of(axis.begin(), axis.end(), [&](double point) { return std::fabs(point - value) <= 1e-9 * value; });
}

std::string signed_percent(double error) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%+.2f %%", 100 * error);
  return buffer;
}

}  // namespace

// PATH LIST
std::vector<PathSpec> parse_path_list(const std::string& text, const std::string& source, const Design& design) {
  const auto inputs = design.bits("input");
  const auto outputs = design.bits("output");
  std::vector<PathSpec> paths;
  std::set<std::string> names;
  std::istringstream lines(text);
  std::string line;
  std::size_t number_of_line = 0;
  while (std::getline(lines, line)) {
    ++number_of_line;
    const std::string where = source + ":" + std::to_string(number_of_line);
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    const auto words = split(line);
    if (words.empty()) continue;
    if (words.size() < 4) throw PathsError(where + ": a path needs NAME FROM TO and the held inputs");

    PathSpec path;
    path.name = words[0];
    path.from = words[1];
    path.to = words[2];
    if (!names.insert(path.name).second) throw PathsError(where + ": path " + path.name + " is repeated");
    if (std::find(inputs.begin(), inputs.end(), path.from) == inputs.end()) {
      throw PathsError(where + ": " + path.from + " is not an input of " + design.top);
    }
    if (std::find(outputs.begin(), outputs.end(), path.to) == outputs.end()) {
      throw PathsError(where + ": " + path.to + " is not an output of " + design.top);
    }

    bool switching_seen = false;
    std::set<std::string> ports_seen;
    for (std::size_t k = 3; k < words.size(); ++k) {
      const auto equals = words[k].find('=');
      if (equals == std::string::npos) throw PathsError(where + ": \"" + words[k] + "\" is not PORT=BITS");
      const std::string name = words[k].substr(0, equals);
      const std::string bits = words[k].substr(equals + 1);
      const Port* port = find_port(design, name);
      if (!port || port->direction != "input") throw PathsError(where + ": " + name + " is not an input port");
      if (!ports_seen.insert(name).second) throw PathsError(where + ": port " + name + " is given twice");
      if (bits.size() != port->nets.size()) {
        throw PathsError(where + ": " + name + " has " + std::to_string(port->nets.size()) + " bits, \"" + bits +
                         "\" gives " + std::to_string(bits.size()));
      }
      for (std::size_t at = 0; at < bits.size(); ++at) {
        const std::string bit = bit_of(*port, bits.size() - 1 - at);
        const char level = bits[at];
        if (level == 'x') {
          if (bit != path.from) throw PathsError(where + ": x at " + bit + ", which is not the switching input");
          switching_seen = true;
        } else if (level == '0' || level == '1') {
          if (bit == path.from) throw PathsError(where + ": the switching input " + bit + " must be x");
          path.held[bit] = level - '0';
        } else {
          throw PathsError(where + ": \"" + bits + "\" holds a level other than 0, 1 or x");
        }
      }
      path.vector += (path.vector.empty() ? "" : " ") + words[k];
    }
    if (!switching_seen) throw PathsError(where + ": the switching input " + path.from + " is not marked x");
    for (const auto& bit : inputs) {
      if (bit != path.from && !path.held.count(bit)) throw PathsError(where + ": input " + bit + " has no level");
    }
    paths.push_back(path);
  }
  if (paths.empty()) throw PathsError(source + ": no path");
  return paths;
}

std::vector<PathSpec> read_path_list(const fs::path& file, const Design& design) {
  return parse_path_list(read_whole(file, "the path list"), file.string(), design);
}

// SENSITISATION
Levels sensitise(const Design& design, const std::map<std::string, LibraryCell>& cells, const PathSpec& path) {
  auto inputs = path.held;
  inputs[path.from] = 0;
  Levels levels;
  levels.low = simulate(design, cells, inputs).at(design.net_of(path.to));
  inputs[path.from] = 1;
  levels.high = simulate(design, cells, inputs).at(design.net_of(path.to));
  if (levels.low == levels.high) {
    throw PathsError("path " + path.name + " is not sensitised by " + path.vector + ": " + path.to + " stays " +
                     std::to_string(levels.low) + " when " + path.from + " switches");
  }
  return levels;
}

Edge output_edge(const Levels& levels, Edge input_edge) {
  const int after = input_edge == Edge::rise ? levels.high : levels.low;
  return after ? Edge::rise : Edge::fall;
}

// SETTINGS
Conditions conditions(const kit::Paths& paths, const Design& design, kit::Flavour flavour,
                      const std::string& corner) {
  if (design.instances.empty()) throw PathsError("design " + design.top + " has no instance");
  Conditions found;
  found.header = kit::read_header(paths.nldm_for_cell(design.instances.front().cell, corner));

  std::set<std::string> output_nets;
  for (const auto& bit : design.bits("output")) output_nets.insert(design.net_of(bit));
  std::set<std::string> checked;
  for (const auto& instance : design.instances) {
    if (kit::flavour_of_cell(instance.cell) != flavour) {
      throw PathsError("design " + design.top + ": instance " + instance.name + " is a " + instance.cell +
                       ", not of flavour " + kit::suffix(flavour));
    }
    bool drives_output = false;
    for (const auto& [pin, net] : instance.pins) drives_output = drives_output || output_nets.count(net);
    const std::string key = instance.cell + (drives_output ? " output" : "");
    if (!checked.insert(key).second) continue;
    const auto index = kit::read_cell_index(paths.nldm_for_cell(instance.cell, corner), instance.cell);
    if (!on_axis(found.slew, index.slew)) {
      throw PathsError("the path slew " + number(found.slew) + " is not on the kit's slew axis of " + instance.cell);
    }
    if (drives_output && !on_axis(found.load, index.load)) {
      throw PathsError("the path load " + number(found.load) + " is not on the kit's load axis of " + instance.cell);
    }
  }
  return found;
}

// OPENSTA
std::string sta_path_list(const Design& design, const std::map<std::string, LibraryCell>& cells,
                          const std::vector<PathSpec>& paths) {
  std::string text;
  for (const auto& path : paths) {
    const Levels levels = sensitise(design, cells, path);
    for (Edge edge : {Edge::rise, Edge::fall}) {
      text += path.name + " " + path.from + " " + path.to + " " + cell::edge_name(edge) + " " +
              cell::edge_name(output_edge(levels, edge));
      for (const auto& [bit, level] : path.held) text += " " + bit + "=" + std::to_string(level);
      text += "\n";
    }
  }
  return text;
}

std::vector<StaDelay> parse_sta(const std::string& log, const std::string& source, const std::vector<PathSpec>& paths,
                                const Design& design, const std::map<std::string, LibraryCell>& cells) {
  std::map<std::pair<std::string, Edge>, StaDelay> found;
  std::istringstream lines(log);
  std::string line;
  std::size_t number_of_line = 0;
  while (std::getline(lines, line)) {
    ++number_of_line;
    const std::string where = source + ":" + std::to_string(number_of_line);
    if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos) {
      throw PathsError(where + ": OpenSTA says \"" + line + "\"");
    }
    const auto words = split(line);
    if (words.empty() || words.front() != "path") continue;
    if (words.size() != 5) throw PathsError(where + ": \"" + line + "\" is not a path delay");
    StaDelay delay;
    delay.path = words[1];
    delay.input_edge = parse_edge(words[2], where);
    delay.output_edge = parse_edge(words[3], where);
    // OpenSTA prints plain numbers in the library's time unit, so a scale suffix is garbling, not a unit.
    char* end = nullptr;
    delay.delay = std::strtod(words[4].c_str(), &end);
    if (words[4].empty() || end != words[4].c_str() + words[4].size()) {
      throw PathsError(where + ": \"" + words[4] + "\" is not a delay");
    }
    if (!std::isfinite(delay.delay)) throw PathsError(where + ": the delay is not finite");
    if (!found.emplace(std::make_pair(delay.path, delay.input_edge), delay).second) {
      throw PathsError(where + ": path " + delay.path + " " + words[2] + " is repeated");
    }
  }

  std::vector<StaDelay> delays;
  for (const auto& path : paths) {
    const Levels levels = sensitise(design, cells, path);
    for (Edge edge : {Edge::rise, Edge::fall}) {
      const auto entry = found.find({path.name, edge});
      if (entry == found.end()) {
        throw PathsError(source + ": no delay of path " + path.name + " for a " + cell::edge_name(edge) + " input");
      }
      if (entry->second.output_edge != output_edge(levels, edge)) {
        throw PathsError(source + ": path " + path.name + " gives a " + cell::edge_name(entry->second.output_edge) +
                         " output where the logic gives " + cell::edge_name(output_edge(levels, edge)));
      }
      delays.push_back(entry->second);
      found.erase(entry);
    }
  }
  if (!found.empty()) throw PathsError(source + ": path " + found.begin()->first.first + " is not in the path list");
  return delays;
}

std::vector<StaDelay> run_sta(const fs::path& script, const fs::path& library, const fs::path& netlist,
                              const Design& design, const std::map<std::string, LibraryCell>& cells,
                              const std::vector<PathSpec>& paths, const Conditions& conditions, const fs::path& folder) {
  for (const auto& file : {script, library, netlist}) {
    if (!fs::is_regular_file(file)) throw PathsError(file.string() + ": missing, so OpenSTA cannot time the paths");
  }
  fs::create_directories(folder);
  const fs::path list = folder / "sta_paths.txt";
  {
    std::ofstream stream(list, std::ios::binary | std::ios::trunc);
    stream << sta_path_list(design, cells, paths);
    if (!stream) throw PathsError(list.string() + ": cannot write the path list for OpenSTA");
  }
  const fs::path log = folder / "sta.log";
  const int status = run::run_tool({"sta", "-no_init", "-exit", fs::absolute(script).string()}, folder, log,
                                   {{"LIBERTY", fs::absolute(library).string()},
                                    {"NETLIST", fs::absolute(netlist).string()},
                                    {"TOP", design.top},
                                    {"PATHS", fs::absolute(list).string()},
                                    {"SLEW", number(conditions.slew)},
                                    {"LOAD", number(conditions.load)}});
  if (status != 0) throw PathsError("sta stopped with status " + std::to_string(status) + "; read " + log.string());
  return parse_sta(read_whole(log, "the OpenSTA log"), log.string(), paths, design, cells);
}

// NGSPICE
namespace {

// ngspice folds node names to lower case, so a port N7 and the Yosys net n7 would be one node.
void check_nodes(const Design& design) {
  std::map<std::string, std::string> folded = {{"vdd", "the supply vdd"}, {"vss", "the ground vss"}};
  const auto add = [&](const std::string& net) {
    if (net == "0" || net == "1") return;
    const std::string node = "node " + design.node(net);
    std::string key = design.node(net);
    std::transform(key.begin(), key.end(), key.begin(), [](unsigned char c) { return std::tolower(c); });
    const auto [at, added] = folded.emplace(key, node);
    if (!added && at->second != node) {
      throw PathsError("design " + design.top + ": " + node + " and " + at->second +
                       " are one node in ngspice, which ignores case");
    }
  };
  for (const auto& port : design.ports) {
    for (const auto& net : port.nets) add(net);
  }
  for (const auto& instance : design.instances) {
    for (const auto& [pin, net] : instance.pins) add(net);
  }
}

}  // namespace

SpiceDesign spice_design(const Design& design, const kit::Netlist& netlist, const cell::CardMap& cards) {
  check_nodes(design);
  SpiceDesign spice;
  std::set<std::string> written;
  std::size_t count = 0;
  for (const auto& instance : design.instances) {
    if (written.insert(instance.cell).second) {
      spice.cells += kit::rewrite_devices(netlist.closure_text(instance.cell), cards);
      if (!spice.cells.empty() && spice.cells.back() != '\n') spice.cells += "\n";
    }
    std::string line = "x" + std::to_string(++count);
    for (const auto& port : netlist.subcircuit(instance.cell).ports) {
      if (cell::is_power(port)) {
        line += " vdd";
      } else if (cell::is_ground(port)) {
        line += " vss";
      } else {
        const auto pin = instance.pins.find(port);
        if (pin == instance.pins.end()) {
          throw PathsError("instance " + instance.name + ": port " + port + " of " + instance.cell +
                           " is not connected");
        }
        const std::string& net = pin->second;
        line += " " + (net == "0" ? std::string("vss") : net == "1" ? std::string("vdd") : design.node(net));
      }
    }
    spice.instances += line + " " + instance.cell + "\n";
  }
  if (!spice.cells.empty()) spice.cells.pop_back();
  if (!spice.instances.empty()) spice.instances.pop_back();
  return spice;
}

namespace {

deck::Values common_values(const Design& design, const SpiceDesign& spice, const PathSpec& path,
                           const Simulation& simulation, const Conditions& conditions) {
  const double vdd = conditions.header.nom_voltage;
  std::string includes;
  for (const auto& file : simulation.files.includes) includes += ".include " + quoted(file) + "\n";
  if (includes.empty()) throw PathsError("path " + path.name + ": no model file to include");
  includes.pop_back();

  std::string held;
  for (const auto& [bit, level] : path.held) {
    const std::string node = design.node(design.net_of(bit));
    held += "vhold_" + node + " " + node + " 0 " + number(level ? vdd : 0.0) + "\n";
  }
  if (!held.empty()) held.pop_back();

  std::string loads;
  for (const auto& bit : design.bits("output")) {
    const std::string node = design.node(design.net_of(bit));
    loads += "cload_" + node + " " + node + " 0 " + number(conditions.load * conditions.header.farads_per_load_unit) +
             "\n";
  }
  if (!loads.empty()) loads.pop_back();

  return {
      {"path", path.name},
      {"model", simulation.model},
      {"includes", includes},
      {"temperature", number(conditions.header.nom_temperature)},
      {"cells", spice.cells},
      {"instances", spice.instances},
      {"vdd", number(vdd)},
      {"input", design.node(design.net_of(path.from))},
      {"held", held},
      {"loads", loads},
      {"output", design.node(design.net_of(path.to))},
  };
}

run::Job job_of(const std::string& name, const std::string& deck, const Simulation& simulation) {
  run::Job job;
  job.name = name;
  job.deck = deck;
  for (const auto& file : simulation.files.osdi) job.spiceinit += "osdi " + file.string() + "\n";
  job.inputs = simulation.files.includes;
  job.inputs.insert(job.inputs.end(), simulation.files.osdi.begin(), simulation.files.osdi.end());
  job.outputs = {"measures.txt"};
  return job;
}

// Within 10 percent of a rail, on either side of it.
int level_of(double volts, double vdd) {
  if (std::fabs(volts) <= 0.1 * vdd) return 0;
  if (std::fabs(volts - vdd) <= 0.1 * vdd) return 1;
  return -1;
}

std::string volts(double value) { return figure(value) + " V"; }

}  // namespace

run::Job levels_job(const Design& design, const SpiceDesign& spice, const PathSpec& path, const Simulation& simulation,
                    const Conditions& conditions, const std::string& flavour) {
  const auto values = common_values(design, spice, path, simulation, conditions);
  return job_of("path/" + flavour + "/" + design.top + "/" + path.name + "/" + simulation.model + "/levels",
                deck::expand_file("path_levels.sp", values), simulation);
}

run::Job delay_job(const Design& design, const SpiceDesign& spice, const PathSpec& path, const Levels& levels,
                   Edge input_edge, const Simulation& simulation, const Conditions& conditions,
                   const std::string& flavour) {
  const kit::Header& header = conditions.header;
  const double vdd = header.nom_voltage;
  const bool input_rising = input_edge == Edge::rise;
  const Edge edge_out = output_edge(levels, input_edge);
  const bool output_rising = edge_out == Edge::rise;
  const double lower = input_rising ? header.slew_lower_rise : header.slew_lower_fall;
  const double upper = input_rising ? header.slew_upper_rise : header.slew_upper_fall;
  const double ramp = conditions.slew * header.seconds_per_time_unit * header.slew_derate / ((upper - lower) / 100);
  const double start = cell::ramp_start;
  const double stop = start + ramp + path_window;
  const double max_step = path_window / path_steps;

  auto values = common_values(design, spice, path, simulation, conditions);
  values["input_edge"] = cell::edge_name(input_edge);
  values["output_edge"] = cell::edge_name(edge_out);
  values["from"] = number(input_rising ? 0.0 : vdd);
  values["to"] = number(input_rising ? vdd : 0.0);
  values["start"] = number(start);
  values["end"] = number(start + ramp);
  values["stop"] = number(stop);
  values["final_at"] = number(stop - max_step);
  values["step"] = number(max_step / 10);
  values["max_step"] = number(max_step);
  values["input_threshold"] =
      number(vdd * (input_rising ? header.input_threshold_rise : header.input_threshold_fall) / 100);
  values["output_threshold"] =
      number(vdd * (output_rising ? header.output_threshold_rise : header.output_threshold_fall) / 100);
  const std::string name = "path/" + flavour + "/" + design.top + "/" + path.name + "/" + simulation.model + "/" +
                           cell::edge_name(input_edge);
  return job_of(name, deck::expand_file("path_delay.sp", values), simulation);
}

void check_levels(const PathSpec& path, const Levels& expected, double low, double high, double vdd,
                  const std::string& model) {
  const std::string where = "path " + path.name + " (" + path.vector + ") with " + model;
  const int measured_low = level_of(low, vdd);
  const int measured_high = level_of(high, vdd);
  if (measured_low < 0 || measured_high < 0) {
    throw PathsError(where + ": " + path.to + " is not within 10 percent of a rail (" + volts(low) + " with " + path.from +
                     " at 0, " + volts(high) + " at 1)");
  }
  if (measured_low == measured_high) {
    throw PathsError(where + " is not sensitised in ngspice: " + path.to + " stays at " + volts(low) + " when " +
                     path.from + " switches");
  }
  if (measured_low != expected.low || measured_high != expected.high) {
    throw PathsError(where + ": ngspice gives " + path.to + " = " + std::to_string(measured_low) + " then " +
                     std::to_string(measured_high) + ", the logic " + std::to_string(expected.low) + " then " +
                     std::to_string(expected.high));
  }
}

double check_delay(const PathSpec& path, Edge input_edge, const Levels& expected, double delay, double initial,
                   double final, const Conditions& conditions, const std::string& model) {
  const double vdd = conditions.header.nom_voltage;
  const std::string where = "path " + path.name + " (" + path.vector + ") " + cell::edge_name(input_edge) +
                            " input with " + model;
  const int before = input_edge == Edge::rise ? expected.low : expected.high;
  const int after = input_edge == Edge::rise ? expected.high : expected.low;
  if (level_of(initial, vdd) != before) {
    throw PathsError(where + ": " + path.to + " starts at " + volts(initial) + ", not at level " + std::to_string(before));
  }
  if (level_of(final, vdd) != after) {
    throw PathsError(where + ": " + path.to + " ends at " + volts(final) + ", not at level " + std::to_string(after));
  }
  if (!std::isfinite(delay)) throw PathsError(where + ": the delay is not finite");
  return delay / conditions.header.seconds_per_time_unit;
}

// COMPARISON
namespace {

template <typename Error>
const TimedPath& worst_by(const std::vector<TimedPath>& timed, Error error) {
  if (timed.empty()) throw PathsError("no timed path to take the worst of");
  const TimedPath* found = &timed.front();
  for (const auto& entry : timed) {
    if (!std::isfinite(error(entry))) throw PathsError("path " + entry.path + " has an error that is not finite");
    if (std::fabs(error(entry)) > std::fabs(error(*found))) found = &entry;
  }
  return *found;
}

}  // namespace

const TimedPath& worst_sta(const std::vector<TimedPath>& timed) {
  return worst_by(timed, [](const TimedPath& entry) { return entry.sta_error(); });
}

const TimedPath& worst_model(const std::vector<TimedPath>& timed) {
  return worst_by(timed, [](const TimedPath& entry) { return entry.model_error(); });
}

double median_magnitude(const std::vector<double>& errors) {
  if (errors.empty()) throw PathsError("no error to take the median of");
  std::vector<double> magnitudes;
  for (double error : errors) {
    if (!std::isfinite(error)) throw PathsError("an error that is not finite");
    magnitudes.push_back(std::fabs(error));
  }
  std::sort(magnitudes.begin(), magnitudes.end());
  const std::size_t middle = magnitudes.size() / 2;
  return magnitudes.size() % 2 ? magnitudes[middle] : (magnitudes[middle - 1] + magnitudes[middle]) / 2;
}

std::vector<double> sta_errors(const std::vector<TimedPath>& timed) {
  std::vector<double> errors;
  for (const auto& entry : timed) errors.push_back(entry.sta_error());
  return errors;
}

bool within_bound(double error) { return std::isfinite(error) && std::fabs(error) <= path_bound; }

// FLOW
std::vector<TimedPath> listed_paths(const FlavourPaths& result) {
  std::vector<TimedPath> timed;
  for (const auto& design : result.designs) timed.insert(timed.end(), design.timed.begin(), design.timed.end());
  return timed;
}

// LISTED MISSES
std::set<std::string> pending_path_keys(const std::string& pending, const std::string& source) {
  static const std::string prefix = "eracm-tests:paths:";
  std::set<std::string> keys;
  std::istringstream lines(pending);
  std::string line;
  std::size_t number_of_line = 0;
  while (std::getline(lines, line)) {
    ++number_of_line;
    if (line.rfind(prefix, 0) != 0) continue;
    const std::string where = source + ":" + std::to_string(number_of_line);
    const std::string key = split(line).front().substr(prefix.size());
    if (key.find('/') == std::string::npos) continue;  // a test case of the paths tests, named alone
    std::vector<std::string> parts;
    std::istringstream stream(key);
    std::string part;
    while (std::getline(stream, part, '/')) parts.push_back(part);
    if (parts.size() != 5 || key.back() == '/') {
      throw PathsError(where + ": \"" + key + "\" is not <top>/<path>/<input edge>/<flavour>/<corner>");
    }
    for (const auto& text : parts) {
      if (text.empty()) throw PathsError(where + ": \"" + key + "\" has an empty part");
    }
    parse_edge(parts[2], where);
    try {
      kit::parse_flavour(parts[3]);
      kit::corner_name(parts[4]);
    } catch (const std::exception& error) {
      throw PathsError(where + ": " + error.what());
    }
    if (!keys.insert(key).second) throw PathsError(where + ": " + key + " is listed twice");
  }
  return keys;
}

std::set<std::string> read_pending_path_keys(const fs::path& pending) {
  return pending_path_keys(read_whole(pending, "the pending list"), pending.string());
}

std::string path_key(const TimedPath& entry, const FlavourPaths& result) {
  return entry.design + "/" + entry.path + "/" + cell::edge_name(entry.input_edge) + "/" +
         kit::suffix(result.flavour) + "/" + result.corner;
}

std::vector<TimedPath> gated_paths(const FlavourPaths& result, const std::vector<std::string>& gated,
                                   const std::set<std::string>& listed) {
  if (gated.empty()) throw PathsError("no design is gated");
  std::vector<TimedPath> timed;
  for (const auto& top : gated) {
    const auto found = std::find_if(result.designs.begin(), result.designs.end(),
                                    [&](const DesignPaths& design) { return design.top == top; });
    if (found == result.designs.end()) throw PathsError("the gated design " + top + " was not timed");
    for (const auto& entry : found->timed) {
      if (!listed.count(path_key(entry, result))) timed.push_back(entry);
    }
  }
  if (timed.empty()) throw PathsError("every path of the gated designs is a listed miss");
  return timed;
}

std::vector<std::string> stale_listed_paths(const FlavourPaths& result, const std::set<std::string>& listed) {
  std::vector<std::string> stale;
  const std::string ending = "/" + kit::suffix(result.flavour) + "/" + result.corner;
  for (const auto& key : listed) {
    if (key.size() <= ending.size() || key.compare(key.size() - ending.size(), ending.size(), ending) != 0) continue;
    const std::string top = key.substr(0, key.find('/'));
    const auto design = std::find_if(result.designs.begin(), result.designs.end(),
                                     [&](const DesignPaths& entry) { return entry.top == top; });
    if (design == result.designs.end()) continue;
    const auto entry = std::find_if(design->timed.begin(), design->timed.end(),
                                    [&](const TimedPath& timed) { return path_key(timed, result) == key; });
    if (entry == design->timed.end()) {
      stale.push_back("the listed miss " + key + " names no timed path");
    } else if (within_bound(entry->sta_error())) {
      stale.push_back("the listed miss " + key + " meets the bound (" + signed_percent(entry->sta_error()) +
                      "), so its row must go");
    }
  }
  return stale;
}

PreparedFlavour prepare_flavour(const PathsInputs& inputs, const kit::Paths& paths, kit::Flavour flavour) {
  if (inputs.designs.empty()) throw PathsError("no design to time");
  std::set<std::string> seen;
  for (const auto& top : inputs.designs) {
    if (!seen.insert(top).second) throw PathsError("design " + top + " is listed twice");
  }

  PreparedFlavour prepared;
  prepared.library = inputs.libraries / (liberty::flavour_library_name(flavour, inputs.corner) + ".lib");
  prepared.cells = library_cells(liberty::read_library(prepared.library));
  const fs::path folder = inputs.mapped / kit::suffix(flavour);
  for (const auto& top : inputs.designs) {
    PreparedDesign entry;
    entry.design = read_design(folder / (top + ".json"), top);
    check_mapping(entry.design, prepared.cells, prepared.library.string());
    entry.netlist = folder / (top + ".v");
    if (!fs::is_regular_file(entry.netlist)) {
      throw PathsError(entry.netlist.string() + ": the mapped netlist is missing");
    }
    entry.paths = read_path_list(inputs.lists / (top + "_paths.txt"), entry.design);
    for (const auto& path : entry.paths) entry.levels.push_back(sensitise(entry.design, prepared.cells, path));
    entry.conditions = conditions(paths, entry.design, flavour, inputs.corner);
    const fs::path statistics = folder / (top + "_stat.txt");
    entry.area = chip_area(read_whole(statistics, "the Yosys statistics"), statistics.string());
    prepared.designs.push_back(std::move(entry));
  }
  return prepared;
}

// Every design is read, checked and timed by OpenSTA before ngspice runs, and the ngspice runs of all designs go to
// the pool together.
FlavourPaths time_flavour(const PathsInputs& inputs, const kit::Paths& paths, kit::Flavour flavour) {
  const std::string suffix = kit::suffix(flavour);
  const PreparedFlavour prepared = prepare_flavour(inputs, paths, flavour);
  const fs::path runs = inputs.runs / inputs.corner;

  // OPENSTA
  std::vector<std::vector<StaDelay>> sta;
  for (const auto& entry : prepared.designs) {
    sta.push_back(run_sta(inputs.sta_script, prepared.library, entry.netlist, entry.design, prepared.cells,
                          entry.paths, entry.conditions, runs / suffix / "sta" / entry.design.top));
  }

  // MODELS
  const kit::Netlist netlist = kit::Netlist::read(paths.netlist(flavour));
  Simulation bsimcmg{"bsimcmg", cell::reference_files(paths, inputs.corner), cell::reference_cards(flavour)};
  if (!inputs.header.empty()) {
    if (!fs::is_regular_file(inputs.header)) throw PathsError(inputs.header.string() + ": the model header is missing");
    bsimcmg.files.includes = {inputs.header};
  }
  if (!fs::is_regular_file(inputs.osdi)) throw PathsError(inputs.osdi.string() + ": the compiled model is missing");
  const fs::path cards = inputs.models / inputs.corner / fit::card_library_name(inputs.corner);
  const Simulation eracm{"eracm", cell::eracm_files(cards, inputs.osdi),
                         cell::eracm_cards(flavour)};
  const std::vector<const Simulation*> simulations = {&bsimcmg, &eracm};
  std::vector<std::vector<SpiceDesign>> spice(prepared.designs.size());
  for (std::size_t d = 0; d < prepared.designs.size(); ++d) {
    for (const Simulation* simulation : simulations) {
      spice[d].push_back(spice_design(prepared.designs[d].design, netlist, simulation->cards));
    }
  }

  // LEVELS
  run::Pool pool(runs, inputs.jobs);
  std::vector<run::Job> jobs;
  for (std::size_t d = 0; d < prepared.designs.size(); ++d) {
    const PreparedDesign& entry = prepared.designs[d];
    for (std::size_t m = 0; m < simulations.size(); ++m) {
      for (const auto& path : entry.paths) {
        jobs.push_back(levels_job(entry.design, spice[d][m], path, *simulations[m], entry.conditions, suffix));
      }
    }
  }
  const auto level_results = pool.run(jobs);
  std::size_t at = 0;
  for (const auto& entry : prepared.designs) {
    for (std::size_t m = 0; m < simulations.size(); ++m) {
      for (std::size_t p = 0; p < entry.paths.size(); ++p, ++at) {
        const auto measured =
            measure::read_measures(level_results[at].folder / "measures.txt", jobs[at].name, {"low", "high"});
        check_levels(entry.paths[p], entry.levels[p], measured.at("low"), measured.at("high"),
                     entry.conditions.header.nom_voltage, simulations[m]->model);
      }
    }
  }

  // DELAYS
  jobs.clear();
  for (std::size_t d = 0; d < prepared.designs.size(); ++d) {
    const PreparedDesign& entry = prepared.designs[d];
    for (std::size_t m = 0; m < simulations.size(); ++m) {
      for (std::size_t p = 0; p < entry.paths.size(); ++p) {
        for (Edge edge : {Edge::rise, Edge::fall}) {
          jobs.push_back(delay_job(entry.design, spice[d][m], entry.paths[p], entry.levels[p], edge, *simulations[m],
                                   entry.conditions, suffix));
        }
      }
    }
  }
  const auto delay_results = pool.run(jobs);

  FlavourPaths result;
  result.corner = inputs.corner;
  result.flavour = flavour;
  at = 0;
  for (std::size_t d = 0; d < prepared.designs.size(); ++d) {
    const PreparedDesign& entry = prepared.designs[d];
    DesignPaths timed;
    timed.top = entry.design.top;
    timed.area = entry.area;
    timed.instances = entry.design.instances.size();
    timed.timed.resize(entry.paths.size() * 2);
    for (std::size_t m = 0; m < simulations.size(); ++m) {
      for (std::size_t p = 0; p < entry.paths.size(); ++p) {
        for (Edge edge : {Edge::rise, Edge::fall}) {
          const auto measured = measure::read_measures(delay_results[at].folder / "measures.txt", jobs[at].name,
                                                       {"delay", "initial", "final"});
          const double delay =
              check_delay(entry.paths[p], edge, entry.levels[p], measured.at("delay"), measured.at("initial"),
                          measured.at("final"), entry.conditions, simulations[m]->model);
          const std::size_t index = 2 * p + (edge == Edge::rise ? 0 : 1);
          TimedPath& path = timed.timed[index];
          path.design = entry.design.top;
          path.path = entry.paths[p].name;
          path.vector = entry.paths[p].vector;
          path.input_edge = edge;
          path.output_edge = output_edge(entry.levels[p], edge);
          path.sta = sta[d][index].delay;
          (m == 0 ? path.bsimcmg : path.eracm) = delay;
          ++at;
        }
      }
    }
    result.designs.push_back(timed);
  }
  return result;
}

// REPORT
std::string figure(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.4g", value);
  return buffer;
}

namespace {

std::string picoseconds(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.2f", value);
  return buffer;
}

// "a", "a and b", "a, b and c"
std::string listed(const std::vector<std::string>& words) {
  std::string text;
  for (std::size_t k = 0; k < words.size(); ++k) {
    if (k) text += k + 1 == words.size() ? " and " : ", ";
    text += words[k];
  }
  return text;
}

std::vector<double> model_errors(const std::vector<TimedPath>& timed) {
  std::vector<double> errors;
  for (const auto& entry : timed) errors.push_back(entry.model_error());
  return errors;
}

// The tops of every flavour, in the order first seen.
std::vector<std::string> tops_of(const std::vector<FlavourPaths>& results) {
  std::vector<std::string> tops;
  for (const auto& result : results) {
    for (const auto& design : result.designs) {
      if (std::find(tops.begin(), tops.end(), design.top) == tops.end()) tops.push_back(design.top);
    }
  }
  return tops;
}

const DesignPaths* find_design(const FlavourPaths& result, const std::string& top) {
  for (const auto& design : result.designs) {
    if (design.top == top) return &design;
  }
  return nullptr;
}

}  // namespace

void print_figures(const FlavourPaths& result, std::ostream& out, const std::set<std::string>& misses) {
  const std::string suffix = kit::suffix(result.flavour);
  const auto kept = [&](const std::vector<TimedPath>& timed) {
    std::vector<TimedPath> found;
    for (const auto& entry : timed) {
      if (!misses.count(path_key(entry, result))) found.push_back(entry);
    }
    if (found.empty()) throw PathsError("every timed path is a listed miss");
    return found;
  };
  const auto timed = kept(listed_paths(result));
  const std::size_t left_out = listed_paths(result).size() - timed.size();
  out << "worst_" << suffix << "_pct = " << figure(100 * std::fabs(worst_sta(timed).sta_error())) << "\n";
  out << "median_" << suffix << "_pct = " << figure(100 * median_magnitude(sta_errors(timed))) << "\n";
  out << "model_worst_" << suffix << "_pct = " << figure(100 * std::fabs(worst_model(timed).model_error())) << "\n";
  out << "model_median_" << suffix << "_pct = " << figure(100 * median_magnitude(model_errors(timed))) << "\n";
  out << "listed_misses_" << suffix << " = " << left_out << "\n";
  for (const auto& design : result.designs) {
    std::vector<TimedPath> own;
    for (const auto& entry : design.timed) {
      if (!misses.count(path_key(entry, result))) own.push_back(entry);
    }
    if (own.empty()) continue;
    out << design.top << "_worst_" << suffix << "_pct = " << figure(100 * std::fabs(worst_sta(own).sta_error()))
        << "\n";
  }
}

const CornerFigure& worst_corner(const std::vector<CornerFigure>& figures) {
  if (figures.empty()) throw PathsError("no corner to choose the worst from");
  const CornerFigure* worst = nullptr;
  for (const auto& entry : figures) {
    if (!std::isfinite(entry.error)) throw PathsError("corner " + entry.corner + ": the figure is not finite");
    if (!worst || std::fabs(entry.error) > std::fabs(worst->error)) worst = &entry;
  }
  return *worst;
}

namespace {

// The listed misses of the held designs in words: one line a path and input edge, with every flavour and corner where
// it stands in the pending list and its STA error there, in the order of the path list and of the results.
std::string listed_misses_text(const std::vector<FlavourPaths>& results, const std::vector<std::string>& held,
                               const std::set<std::string>& misses) {
  struct Group {
    std::string top, path, vector;
    Edge input_edge = Edge::rise, output_edge = Edge::rise;
    std::vector<std::string> places;
  };
  std::vector<Group> groups;
  std::size_t count = 0, optimistic = 0;
  for (const auto& top : held) {
    const DesignPaths* order = nullptr;
    for (const auto& result : results) {
      if ((order = find_design(result, top))) break;
    }
    if (!order) continue;
    for (const auto& line : order->timed) {
      Group group{top, line.path, line.vector, line.input_edge, line.output_edge, {}};
      for (const auto& result : results) {
        const DesignPaths* design = find_design(result, top);
        if (!design) continue;
        for (const auto& entry : design->timed) {
          if (entry.path != line.path || entry.input_edge != line.input_edge) continue;
          if (misses.count(path_key(entry, result)) == 0) continue;
          group.places.push_back(kit::suffix(result.flavour) + " " + result.corner + " " +
                                 signed_percent(entry.sta_error()));
          ++count;
          if (entry.sta_error() < 0) ++optimistic;
        }
      }
      if (!group.places.empty()) groups.push_back(group);
    }
  }
  std::ostringstream out;
  if (groups.empty()) {
    out << "No path of the gated designs stands in the pending list as a listed miss.\n\n";
    return out.str();
  }
  out << "The listed misses of the gated designs stand in the pending list with their figures, and the bench leaves "
         "them out: "
      << count << " timed edges, "
      << (optimistic == 0 ? std::string("all pessimistic")
                          : std::to_string(optimistic) + " of them optimistic")
      << ". Each line gives the path, its held inputs and edges, then every flavour and corner where it misses with "
         "its STA error:\n\n";
  for (const auto& group : groups) {
    out << "- " << group.top << " " << group.path << " (" << group.vector << "), " << cell::edge_name(group.input_edge)
        << " to " << cell::edge_name(group.output_edge) << ": " << listed(group.places) << ".\n";
  }
  out << "\n";
  return out.str();
}

}  // namespace

std::string report_text(const std::vector<FlavourPaths>& results, const std::vector<std::string>& gated,
                        const std::string& command, const std::set<std::string>& misses) {
  const auto tops = tops_of(results);
  std::vector<std::string> corners;
  for (const auto& result : results) {
    if (std::find(corners.begin(), corners.end(), result.corner) == corners.end()) corners.push_back(result.corner);
  }
  std::ostringstream out;
  out << "Generated by `" << command << "` from OpenSTA and ngspice runs of the mapped design"
      << (tops.size() == 1 ? " " : "s ") << listed(tops) << ". Do not edit.\n\n";
  out << "# Timed paths\n\n";
  out << "Each path of the mapped designs is timed by OpenSTA with the flavour library of the corner and simulated in "
         "ngspice on the kit's subcircuits, once with the kit's BSIM-CMG cards of the corner and once with the eracm "
         "cards fitted at it. The netlists are those that Yosys maps onto the TT libraries, timed at "
      << listed(corners) << ", each at the supply and temperature of its kit header. The input is a straight ramp of "
      << figure(path_slew) << " ps (10 to 90 percent) and every output carries " << figure(path_load)
      << " fF. Delays run from 50 percent of the input to 50 percent of the output. Errors are against "
         "BSIM-CMG; the bound on the STA error is "
      << figure(100 * path_bound) << " percent at every corner.\n\n";

  // GATE
  std::vector<std::string> meeting, missing;
  for (const auto& top : tops) {
    std::vector<std::string> places;
    for (const auto& result : results) {
      const DesignPaths* design = find_design(result, top);
      if (design && !within_bound(worst_sta(design->timed).sta_error())) {
        places.push_back(kit::suffix(result.flavour) + " " + result.corner);
      }
    }
    if (places.empty()) {
      meeting.push_back(top);
    } else {
      missing.push_back(top + " (" + listed(places) + ")");
    }
  }
  out << "The sign-off bench gates " << (gated.empty() ? std::string("no design") : listed(gated))
      << " at every corner, less the paths that stand in the pending list as listed misses. The other designs are "
         "timed here alone.";
  if (!meeting.empty()) out << " Designs that meet the bound everywhere they are timed here: " << listed(meeting) << ".";
  if (!missing.empty()) out << " Designs that miss it, with the flavours and corners: " << listed(missing) << ".";
  out << "\n\n";

  // WORST PATH OF EACH FLAVOUR
  std::vector<std::string> held;
  for (const auto& top : gated) {
    if (std::find(tops.begin(), tops.end(), top) != tops.end()) held.push_back(top);
  }
  if (held.empty()) {
    out << "No gated design is timed here, so no flavour's worst path is given.\n\n";
  } else {
    out << "Worst STA error over the paths of " << listed(held)
        << ", the gated designs, less the listed misses, at each corner:\n\n";
    out << "| Flavour |";
    for (const auto& corner : corners) out << " " << corner << " |";
    out << " Worst corner |\n| --- |";
    for (std::size_t k = 0; k < corners.size(); ++k) out << " ---: |";
    out << " --- |\n";
    for (const auto flavour : {kit::Flavour::R, kit::Flavour::L, kit::Flavour::SL}) {
      std::vector<CornerFigure> figures;
      std::ostringstream row;
      for (const auto& corner : corners) {
        const auto found = std::find_if(results.begin(), results.end(), [&](const FlavourPaths& result) {
          return result.flavour == flavour && result.corner == corner;
        });
        if (found == results.end()) {
          row << " |";
          continue;
        }
        const auto timed = gated_paths(*found, held, misses);
        figures.push_back({corner, worst_sta(timed).sta_error()});
        row << " " << signed_percent(figures.back().error) << " |";
      }
      if (figures.empty()) continue;
      out << "| " << kit::suffix(flavour) << " |" << row.str() << " " << worst_corner(figures).corner << " |\n";
    }
    out << "\n";
    out << listed_misses_text(results, held, misses);
  }

  // SUMMARY
  out << "| Design | Corner | Flavour | Instances | Area (um2) | Delays | STA worst | STA median | Model worst | "
         "Model median |\n";
  out << "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |\n";
  for (const auto& top : tops) {
    for (const auto& result : results) {
      const DesignPaths* design = find_design(result, top);
      if (!design) continue;
      out << "| " << top << " | " << result.corner << " | " << kit::suffix(result.flavour) << " | "
          << design->instances << " | " << figure(design->area) << " | " << design->timed.size() << " | "
          << signed_percent(worst_sta(design->timed).sta_error()) << " | "
          << figure(100 * median_magnitude(sta_errors(design->timed))) << " % | "
          << signed_percent(worst_model(design->timed).model_error()) << " | "
          << figure(100 * median_magnitude(model_errors(design->timed))) << " % |\n";
    }
  }

  // PATHS
  for (const auto& top : tops) {
    out << "\n## " << top << "\n";
    for (const auto& result : results) {
      const DesignPaths* design = find_design(result, top);
      if (!design) continue;
      out << "\n### " << kit::suffix(result.flavour) << " at " << result.corner << "\n\n";
      out << "| Path | Held inputs | Edges | STA (ps) | BSIM-CMG (ps) | eracm (ps) | STA error | Model error |\n";
      out << "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |\n";
      for (const auto& entry : design->timed) {
        out << "| " << entry.path << " | " << entry.vector << " | " << cell::edge_name(entry.input_edge) << " to "
            << cell::edge_name(entry.output_edge) << " | " << picoseconds(entry.sta) << " | "
            << picoseconds(entry.bsimcmg) << " | " << picoseconds(entry.eracm) << " | "
            << signed_percent(entry.sta_error()) << " | " << signed_percent(entry.model_error()) << " |\n";
      }
    }
  }
  return out.str();
}

// PENDING ROWS
std::string miss_rows(const std::vector<FlavourPaths>& results, const std::string& command) {
  std::ostringstream out;
  for (const auto& top : tops_of(results)) {
    std::vector<std::pair<std::string, Edge>> order;
    for (const auto& result : results) {
      const DesignPaths* design = find_design(result, top);
      if (!design) continue;
      for (const auto& entry : design->timed) {
        const std::pair<std::string, Edge> key = {entry.path, entry.input_edge};
        if (std::find(order.begin(), order.end(), key) == order.end()) order.push_back(key);
      }
    }
    for (const auto& [path, edge] : order) {
      for (const auto& result : results) {
        const DesignPaths* design = find_design(result, top);
        if (!design) continue;
        for (const auto& entry : design->timed) {
          if (entry.path != path || entry.input_edge != edge || within_bound(entry.sta_error())) continue;
          out << "eracm-tests:paths:" << top << "/" << path << "/" << cell::edge_name(edge) << "/"
              << kit::suffix(result.flavour) << "/" << result.corner << "  OpenSTA " << signed_percent(entry.sta_error())
              << " against BSIM-CMG (" << picoseconds(entry.sta) << " against " << picoseconds(entry.bsimcmg)
              << " ps) in run " << command << "\n";
        }
      }
    }
  }
  return out.str();
}

// SIGN-OFF BENCH
namespace {

// Words of a command as a shell splits them, with single or double quotes around a word that holds spaces.
std::vector<std::string> command_words(const std::string& command, const std::string& where) {
  std::vector<std::string> found;
  std::string word;
  bool in_word = false;
  char quote = 0;
  for (const char c : command) {
    if (quote) {
      if (c == quote) {
        quote = 0;
      } else {
        word += c;
      }
    } else if (c == '"' || c == '\'') {
      quote = c;
      in_word = true;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      if (in_word) found.push_back(word);
      word.clear();
      in_word = false;
    } else {
      word += c;
      in_word = true;
    }
  }
  if (quote) throw PathsError(where + ": a quote is not closed in \"" + command + "\"");
  if (in_word) found.push_back(word);
  return found;
}

}  // namespace

std::vector<std::string> bench_designs(const std::string& configuration, const std::string& source) {
  toml::table root;
  try {
    root = toml::parse(configuration, source);
  } catch (const toml::parse_error& error) {
    throw PathsError(source + ": " + std::string(error.description()));
  }
  const toml::array* benches = root["bench"].as_array();
  if (!benches) throw PathsError(source + ": no [[bench]]");
  const std::string* command = nullptr;
  for (const auto& node : *benches) {
    const toml::table* bench = node.as_table();
    if (!bench || bench->get_as<std::string>("name") == nullptr) throw PathsError(source + ": a bench has no name");
    if (bench->get_as<std::string>("name")->get() != "paths") continue;
    if (command) throw PathsError(source + ": two benches are named paths");
    const auto* text = bench->get_as<std::string>("command");
    if (!text) throw PathsError(source + ": the bench paths has no command");
    command = &text->get();
  }
  if (!command) throw PathsError(source + ": no bench is named paths");

  const std::string where = source + ": the command of the bench paths";
  const auto words = command_words(*command, where);
  const auto option = std::find(words.begin(), words.end(), "--designs");
  if (option == words.end() || option + 1 == words.end()) throw PathsError(where + " gives no --designs");
  if (std::find(option + 1, words.end(), "--designs") != words.end()) {
    throw PathsError(where + " gives --designs twice");
  }
  const auto designs = split(*(option + 1));
  if (designs.empty()) throw PathsError(where + " gives an empty --designs");
  return designs;
}

std::vector<std::string> read_bench_designs(const fs::path& configuration) {
  return bench_designs(read_whole(configuration, "the sign-off configuration"), configuration.string());
}

}  // namespace eracm::paths
