#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "paths/expression.h"

namespace eracm::paths {

// MAPPED DESIGN
// A flat netlist as Yosys writes it with write_json. A net is "n" and the Yosys bit number, or the constant "0"
// or "1". A port bit is named as in Verilog: "cin" for a one-bit port, "a[0]" for bit 0 of a bus.
struct Port {
  std::string name;
  std::string direction;          // input or output
  std::vector<std::string> nets;  // bit 0 first
};

struct Instance {
  std::string name;
  std::string cell;
  std::map<std::string, std::string> pins;  // pin to net
};

struct Design {
  std::string top;
  std::vector<Port> ports;
  std::vector<Instance> instances;

  std::vector<std::string> bits(const std::string& direction) const;  // port bits in file order, bit 0 first
  std::string net_of(const std::string& bit) const;                  // throws for an unknown port bit
  // The SPICE node of a net: a port bit with its brackets replaced ("a_0", "cin"), otherwise the net itself.
  std::string node(const std::string& net) const;
};

Design parse_design(const std::string& json, const std::string& top, const std::string& source);
Design read_design(const std::filesystem::path& json, const std::string& top);

// LIBRARY CELLS
// The cells of a library with one output pin and its function, as Yosys and OpenSTA read them.
struct LibraryCell {
  std::string name;
  std::vector<std::string> inputs;  // in file order
  std::string output;
  Expression function;
};
std::map<std::string, LibraryCell> library_cells(const liberty::ReadLibrary& library);

// LOGIC
// The level of every net for levels of the input port bits. A cell outside cells, a floating input or a loop
// throws, naming the instance.
std::map<std::string, int> simulate(const Design& design, const std::map<std::string, LibraryCell>& cells,
                                    const std::map<std::string, int>& inputs);

}  // namespace eracm::paths
