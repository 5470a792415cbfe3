#include "paths/mapping.h"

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

int check_adder(const Design& design, const std::map<std::string, LibraryCell>& cells, int width) {
  const int vectors = 1 << (2 * width + 1);
  for (int vector = 0; vector < vectors; ++vector) {
    const int a = vector & ((1 << width) - 1);
    const int b = (vector >> width) & ((1 << width) - 1);
    const int carry_in = (vector >> (2 * width)) & 1;
    std::map<std::string, int> inputs = {{"cin", carry_in}};
    for (int bit = 0; bit < width; ++bit) {
      inputs["a[" + std::to_string(bit) + "]"] = (a >> bit) & 1;
      inputs["b[" + std::to_string(bit) + "]"] = (b >> bit) & 1;
    }
    const auto levels = simulate(design, cells, inputs);
    int sum = levels.at(design.net_of("cout")) << width;
    for (int bit = 0; bit < width; ++bit) sum |= levels.at(design.net_of("s[" + std::to_string(bit) + "]")) << bit;
    if (sum != a + b + carry_in) {
      throw PathsError("design " + design.top + " gives " + std::to_string(sum) + " for a = " + std::to_string(a) +
                       ", b = " + std::to_string(b) + ", cin = " + std::to_string(carry_in));
    }
  }
  return vectors;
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
                 const std::filesystem::path& library, const std::filesystem::path& folder) {
  namespace fs = std::filesystem;
  for (const auto& file : {script, design, library}) {
    if (!fs::is_regular_file(file)) throw PathsError(file.string() + ": missing, so Yosys cannot map");
  }
  fs::create_directories(folder);
  Mapped mapped;
  mapped.netlist = folder / (top + ".v");
  mapped.json = folder / (top + ".json");
  mapped.log = folder / "yosys.log";
  for (const auto& file : {mapped.netlist, mapped.json, folder / "stat.txt"}) fs::remove(file);

  const int status = run::run_tool({"yosys", "-c", fs::absolute(script).string()}, folder, mapped.log,
                                   {{"DESIGN", fs::absolute(design).string()},
                                    {"TOP", top},
                                    {"LIBERTY", fs::absolute(library).string()},
                                    {"OUTPUT", fs::absolute(folder).string()}});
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
  const std::string statistics = read_whole(folder / "stat.txt", "the Yosys statistics");
  mapped.area = chip_area(statistics, (folder / "stat.txt").string());
  for (const auto& file : {mapped.netlist, mapped.json}) {
    if (!fs::is_regular_file(file)) throw PathsError(file.string() + ": Yosys wrote no such file");
  }
  return mapped;
}

}  // namespace eracm::paths
