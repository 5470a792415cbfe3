#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "paths/design.h"

namespace eracm::paths {

// LIBRARY
// ABC's mapper needs an inverter and a two-input gate of the AND class (AND, NAND, OR or NOR, any input
// inverted). Returns the names of one of each; a library that lacks either throws.
struct Essentials {
  std::string inverter;
  std::string two_input;
};
Essentials check_library(const std::map<std::string, LibraryCell>& cells, const std::string& library);

// NETLIST
// Every instance is a cell of the library with exactly its pins connected, and no internal gate of Yosys
// ($_AND_, $_NOT_, ...) is left. Throws naming the first instance that is not.
void check_mapping(const Design& design, const std::map<std::string, LibraryCell>& cells, const std::string& library);

// The design adds: for every vector of a and b of width bits and of cin, {cout, s} = a + b + cin. Throws naming the
// first vector that differs. Returns the count of vectors.
int check_adder(const Design& design, const std::map<std::string, LibraryCell>& cells, int width);

// YOSYS
// Runs `yosys -c script` in folder with DESIGN, TOP, LIBERTY and OUTPUT set, which must write TOP.v, TOP.json and
// stat.txt there. A non-zero exit, a missing file or a warning in the log throws. ABC's note that a network is
// combinational is the one warning taken as normal: the design has no flip-flop.
struct Mapped {
  std::filesystem::path netlist;  // TOP.v
  std::filesystem::path json;     // TOP.json
  std::filesystem::path log;      // yosys.log
  double area = 0;                // um2, from stat -liberty
};
Mapped run_yosys(const std::filesystem::path& script, const std::filesystem::path& design, const std::string& top,
                 const std::filesystem::path& library, const std::filesystem::path& folder);
std::vector<std::string> log_warnings(const std::string& log);  // the lines that count as warnings
double chip_area(const std::string& statistics, const std::string& source);

}  // namespace eracm::paths
