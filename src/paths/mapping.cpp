#include "paths/mapping.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "run/run.h"

namespace eracm::paths {

namespace {

std::string read_whole(const std::filesystem::path& file, const std::string& what) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream) throw PathsError(file.string() + ": " + what + " is missing");
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

// The output levels for every input vector, vector bit k setting input k.
std::vector<int> truth_table(const LibraryCell& cell) {
  std::vector<int> table;
  const std::size_t count = std::size_t{1} << cell.inputs.size();
  for (std::size_t vector = 0; vector < count; ++vector) {
    std::map<std::string, int> levels;
    for (std::size_t input = 0; input < cell.inputs.size(); ++input) {
      levels[cell.inputs[input]] = static_cast<int>((vector >> input) & 1);
    }
    table.push_back(cell.function.evaluate(levels));
  }
  return table;
}

}  // namespace

// LIBRARY
Essentials check_library(const std::map<std::string, LibraryCell>& cells, const std::string& library) {
  Essentials found;
  for (const auto& [name, cell] : cells) {
    const auto table = truth_table(cell);
    int ones = 0;
    for (int level : table) ones += level;
    if (cell.inputs.size() == 1 && table == std::vector<int>{1, 0} && found.inverter.empty()) found.inverter = name;
    if (cell.inputs.size() == 2 && (ones == 1 || ones == 3) && found.two_input.empty()) found.two_input = name;
  }
  if (found.inverter.empty()) throw PathsError("library " + library + " has no inverter");
  if (found.two_input.empty()) {
    throw PathsError("library " + library + " has no two-input gate of the AND class (AND, NAND, OR or NOR)");
  }
  return found;
}

// NETLIST
void check_mapping(const Design& design, const std::map<std::string, LibraryCell>& cells, const std::string& library) {
  if (design.instances.empty()) throw PathsError("design " + design.top + " has no instance");
  for (const auto& instance : design.instances) {
    if (!instance.cell.empty() && instance.cell.front() == '$') {
      throw PathsError("design " + design.top + ": instance " + instance.name + " is the internal gate " +
                       instance.cell + ", left unmapped");
    }
    const auto cell = cells.find(instance.cell);
    if (cell == cells.end()) {
      throw PathsError("design " + design.top + ": instance " + instance.name + " is a " + instance.cell +
                       ", which library " + library + " does not hold");
    }
    std::set<std::string> expected(cell->second.inputs.begin(), cell->second.inputs.end());
    expected.insert(cell->second.output);
    std::set<std::string> connected;
    for (const auto& [pin, net] : instance.pins) connected.insert(pin);
    if (connected != expected) {
      throw PathsError("design " + design.top + ": instance " + instance.name + " does not connect exactly the pins of " +
                       instance.cell);
    }
  }
}

// REFERENCE FUNCTIONS
namespace {

std::string bus_bit(const std::string& port, int bit) { return port + "[" + std::to_string(bit) + "]"; }

int word_of(const std::map<std::string, int>& inputs, const std::string& port, int width) {
  int value = 0;
  for (int bit = 0; bit < width; ++bit) value |= inputs.at(bus_bit(port, bit)) << bit;
  return value;
}

int nand(int a, int b) { return 1 - (a & b); }

std::map<std::string, int> adder4(const std::map<std::string, int>& inputs) {
  const int sum = word_of(inputs, "a", 4) + word_of(inputs, "b", 4) + inputs.at("cin");
  std::map<std::string, int> outputs = {{"cout", (sum >> 4) & 1}};
  for (int bit = 0; bit < 4; ++bit) outputs[bus_bit("s", bit)] = (sum >> bit) & 1;
  return outputs;
}

std::map<std::string, int> c17(const std::map<std::string, int>& inputs) {
  const int n10 = nand(inputs.at("N1"), inputs.at("N3"));
  const int n11 = nand(inputs.at("N3"), inputs.at("N6"));
  const int n16 = nand(inputs.at("N2"), n11);
  const int n19 = nand(n11, inputs.at("N7"));
  return {{"N22", nand(n10, n16)}, {"N23", nand(n16, n19)}};
}

std::map<std::string, int> mux4(const std::map<std::string, int>& inputs) {
  return {{"y", inputs.at(bus_bit("d", word_of(inputs, "sel", 2)))}};
}

// Every fanout-of-four chain inverts through its seven stages.
std::map<std::string, int> fo4(const std::map<std::string, int>& inputs) { return {{"y", 1 - inputs.at("a")}}; }

// The levels as a path list writes them: each input port, most significant bit first.
std::string vector_text(const Design& design, const std::map<std::string, int>& levels) {
  std::string text;
  for (const auto& port : design.ports) {
    if (port.direction != "input") continue;
    text += (text.empty() ? "" : " ") + port.name + "=";
    for (std::size_t bit = port.nets.size(); bit-- > 0;) {
      text += std::to_string(levels.at(port.nets.size() == 1 ? port.name : bus_bit(port.name, static_cast<int>(bit))));
    }
  }
  return text;
}

std::string joined(std::vector<std::string> words) {
  std::sort(words.begin(), words.end());
  std::string text;
  for (const auto& word : words) text += (text.empty() ? "" : " ") + word;
  return text;
}

}  // namespace

const Reference& reference(const std::string& top) {
  static const std::map<std::string, Reference> references = {
      {"adder4",
       {{"a[0]", "a[1]", "a[2]", "a[3]", "b[0]", "b[1]", "b[2]", "b[3]", "cin"},
        {"s[0]", "s[1]", "s[2]", "s[3]", "cout"},
        adder4}},
      {"c17", {{"N1", "N2", "N3", "N6", "N7"}, {"N22", "N23"}, c17}},
      {"mux4", {{"d[0]", "d[1]", "d[2]", "d[3]", "sel[0]", "sel[1]"}, {"y"}, mux4}},
      {"fo4", {{"a"}, {"y"}, fo4, true}},
      {"fo4_nand3_a", {{"a"}, {"y"}, fo4, true}},
      {"fo4_nand3_b", {{"a"}, {"y"}, fo4, true}},
      {"fo4_nand3_c", {{"a"}, {"y"}, fo4, true}},
      {"fo4_oai21_a1", {{"a"}, {"y"}, fo4, true}},
      {"fo4_oai21_b", {{"a"}, {"y"}, fo4, true}},
      {"fo4_maji_a", {{"a"}, {"y"}, fo4, true}},
      {"fo4_nand2_a", {{"a"}, {"y"}, fo4, true}},
  };
  const auto found = references.find(top);
  if (found == references.end()) throw PathsError("design " + top + " has no reference function");
  return found->second;
}

std::map<std::string, int> reference_outputs(const std::string& top, const std::map<std::string, int>& inputs) {
  const Reference& function = reference(top);
  for (const auto& bit : function.inputs) {
    const auto found = inputs.find(bit);
    if (found == inputs.end()) throw PathsError("reference function of " + top + ": input " + bit + " has no level");
    if (found->second != 0 && found->second != 1) {
      throw PathsError("reference function of " + top + ": input " + bit + " is not 0 or 1");
    }
  }
  for (const auto& [bit, level] : inputs) {
    if (std::find(function.inputs.begin(), function.inputs.end(), bit) == function.inputs.end()) {
      throw PathsError("reference function of " + top + ": " + bit + " is not one of its inputs");
    }
  }
  return function.evaluate(inputs);
}

int check_function(const Design& design, const std::map<std::string, LibraryCell>& cells) {
  const Reference& function = reference(design.top);
  const auto inputs = design.bits("input");
  const auto outputs = design.bits("output");
  if (joined(inputs) != joined(function.inputs)) {
    throw PathsError("design " + design.top + " has the inputs " + joined(inputs) + ", its reference function " +
                     joined(function.inputs));
  }
  if (joined(outputs) != joined(function.outputs)) {
    throw PathsError("design " + design.top + " has the outputs " + joined(outputs) + ", its reference function " +
                     joined(function.outputs));
  }

  const std::size_t vectors = std::size_t{1} << inputs.size();
  for (std::size_t vector = 0; vector < vectors; ++vector) {
    std::map<std::string, int> levels;
    for (std::size_t bit = 0; bit < inputs.size(); ++bit) levels[inputs[bit]] = static_cast<int>((vector >> bit) & 1);
    const auto simulated = simulate(design, cells, levels);
    const auto expected = function.evaluate(levels);
    for (const auto& output : outputs) {
      const int got = simulated.at(design.net_of(output));
      if (got != expected.at(output)) {
        throw PathsError("design " + design.top + " gives " + output + " = " + std::to_string(got) +
                         " where its reference function gives " + std::to_string(expected.at(output)) + " at " +
                         vector_text(design, levels));
      }
    }
  }
  return static_cast<int>(vectors);
}

// KIT CELLS
std::string kit_cell_pairs(const std::map<std::string, LibraryCell>& cells, const std::string& library) {
  static const std::string ending = "_ASAP7_75t_";
  std::map<std::string, std::string> kinds;
  for (const auto& [name, cell] : cells) {
    const auto at = name.find(ending);
    if (at == std::string::npos || at == 0) {
      throw PathsError("library " + library + ": cell " + name + " has no kit ending " + ending + "<flavour>");
    }
    const std::string kind = name.substr(0, at);
    if (!kinds.emplace(kind, name).second) {
      throw PathsError("library " + library + " holds two cells of kind " + kind + ": " + kinds.at(kind) + " and " +
                       name);
    }
  }
  std::string pairs;
  for (const auto& [kind, name] : kinds) pairs += (pairs.empty() ? "" : " ") + kind + " " + name;
  return pairs;
}

// YOSYS
std::vector<std::string> log_warnings(const std::string& log) {
  std::vector<std::string> warnings;
  std::istringstream lines(log);
  std::string line;
  while (std::getline(lines, line)) {
    if (line.find("Warning") == std::string::npos && line.find("WARNING") == std::string::npos) continue;
    if (line.find("ABC: Warning: The network is combinational") == 0) continue;
    warnings.push_back(line);
  }
  return warnings;
}

double chip_area(const std::string& statistics, const std::string& source) {
  static const std::regex pattern(R"(Chip area for module '\\?[^']*': ([0-9.eE+-]+))");
  std::smatch match;
  double area = 0;
  int count = 0;
  for (auto at = std::sregex_iterator(statistics.begin(), statistics.end(), pattern); at != std::sregex_iterator();
       ++at) {
    area = std::stod((*at)[1].str());
    ++count;
  }
  if (count != 1) throw PathsError(source + ": " + std::to_string(count) + " chip area lines, one expected");
  if (!(area > 0) || !std::isfinite(area)) throw PathsError(source + ": the chip area is not positive");
  return area;
}

Mapped run_yosys(const std::filesystem::path& script, const std::filesystem::path& design, const std::string& top,
                 const std::filesystem::path& library, const std::filesystem::path& folder,
                 const std::string& kit_cells) {
  namespace fs = std::filesystem;
  for (const auto& file : {script, design, library}) {
    if (!fs::is_regular_file(file)) throw PathsError(file.string() + ": missing, so Yosys cannot map");
  }
  fs::create_directories(folder);
  Mapped mapped;
  mapped.netlist = folder / (top + ".v");
  mapped.json = folder / (top + ".json");
  mapped.statistics = folder / (top + "_stat.txt");
  mapped.log = folder / (top + "_yosys.log");
  for (const auto& file : {mapped.netlist, mapped.json, mapped.statistics}) fs::remove(file);

  const std::map<std::string, std::string> settings = {{"DESIGN", fs::absolute(design).string()},
                                                 {"TOP", top},
                                                 {"LIBERTY", fs::absolute(library).string()},
                                                 {"OUTPUT", fs::absolute(folder).string()},
                                                 {"CELLS", kit_cells}};
  const int status = run::run_tool({"yosys", "-c", fs::absolute(script).string()}, folder, mapped.log, settings);
  const std::string log = read_whole(mapped.log, "the Yosys log");
  if (status != 0) {
    throw PathsError("yosys stopped with status " + std::to_string(status) + " mapping " + design.string() +
                     " onto " + library.string() + "; read " + mapped.log.string());
  }
  const auto warnings = log_warnings(log);
  if (!warnings.empty()) {
    throw PathsError(mapped.log.string() + ": " + std::to_string(warnings.size()) + " warnings, the first \"" +
                     warnings.front() + "\"");
  }
  mapped.area = chip_area(read_whole(mapped.statistics, "the Yosys statistics"), mapped.statistics.string());
  for (const auto& file : {mapped.netlist, mapped.json}) {
    if (!fs::is_regular_file(file)) throw PathsError(file.string() + ": Yosys wrote no such file");
  }
  return mapped;
}

}  // namespace eracm::paths
