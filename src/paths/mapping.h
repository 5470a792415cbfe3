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

// REFERENCE FUNCTIONS
// The outputs of a design by its own definition, keyed by the top: adder4 ({cout, s} = a + b + cin), c17 (the six
// NAND2 of ISCAS-85) and mux4 (y = d[sel]). Bits are named as Design::bits names them.
// fo4 (y = !a through seven inverters) and the fanout-of-four chains of multi-input cells (fo4_nand3_a, ...,
// y = !a through seven inverting stages with the other inputs tied) are netlists of kit cells that are taken as
// they stand (netlist true).
struct Reference {
  std::vector<std::string> inputs;
  std::vector<std::string> outputs;
  std::map<std::string, int> (*evaluate)(const std::map<std::string, int>& inputs);
  bool netlist = false;
};
const Reference& reference(const std::string& top);  // a top without one throws

// The outputs for levels of exactly the reference's input bits; a missing, unknown or garbled level throws.
std::map<std::string, int> reference_outputs(const std::string& top, const std::map<std::string, int>& inputs);

// The mapped design against the reference function of its top on every vector of its input bits. Ports that differ
// from the reference's throw, as does the first output that differs, naming the vector. Returns the count of vectors.
int check_function(const Design& design, const std::map<std::string, LibraryCell>& cells);

// KIT CELLS
// A netlist of kit cells names each by its kind, the kit's name without the flavour ending ("INVx1"). The pairs of
// kind and library cell, "INVx1 INVx1_ASAP7_75t_R ...", for the map script's CELLS. A cell without the kit's ending
// or two cells of one kind throw.
std::string kit_cell_pairs(const std::map<std::string, LibraryCell>& cells, const std::string& library);

// YOSYS
// Runs `yosys -c script` in folder with DESIGN, TOP, LIBERTY and OUTPUT set, and CELLS where the top's reference is
// a netlist of kit cells, which must write TOP.v, TOP.json and TOP_stat.txt there, so that the designs of one flavour
// share its folder. A non-zero exit, a missing file or a
// warning in the log throws. ABC's note that a network is combinational is the one warning taken as normal: the
// design has no flip-flop.
struct Mapped {
  std::filesystem::path netlist;     // TOP.v
  std::filesystem::path json;        // TOP.json
  std::filesystem::path statistics;  // TOP_stat.txt
  std::filesystem::path log;         // TOP_yosys.log
  double area = 0;                   // um2, from stat -liberty
};
Mapped run_yosys(const std::filesystem::path& script, const std::filesystem::path& design, const std::string& top,
                 const std::filesystem::path& library, const std::filesystem::path& folder,
                 const std::string& kit_cells = "");
std::vector<std::string> log_warnings(const std::string& log);  // the lines that count as warnings
double chip_area(const std::string& statistics, const std::string& source);

}  // namespace eracm::paths
