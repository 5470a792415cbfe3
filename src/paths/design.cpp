#include "paths/design.h"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

namespace eracm::paths {

namespace {

// Ports and cells keep the order of the file.
using Json = nlohmann::ordered_json;

std::string bit_name(const Port& port, std::size_t bit) {
  return port.nets.size() == 1 ? port.name : port.name + "[" + std::to_string(bit) + "]";
}

// A Yosys bit is a number, or a string for a constant.
std::string net_name(const Json& bit, const std::string& where) {
  if (bit.is_number_integer()) return "n" + std::to_string(bit.get<long long>());
  if (bit.is_string()) {
    const std::string text = bit.get<std::string>();
    if (text == "0" || text == "1") return text;
    throw PathsError(where + ": bit \"" + text + "\" is neither a net nor 0 or 1");
  }
  throw PathsError(where + ": a bit is neither a number nor a string");
}

const Json& member(const Json& object, const std::string& key, const std::string& where) {
  if (!object.is_object()) throw PathsError(where + ": not an object");
  const auto found = object.find(key);
  if (found == object.end()) throw PathsError(where + ": no \"" + key + "\"");
  return *found;
}

}  // namespace

// DESIGN
std::vector<std::string> Design::bits(const std::string& direction) const {
  std::vector<std::string> found;
  for (const auto& port : ports) {
    if (port.direction != direction) continue;
    for (std::size_t bit = 0; bit < port.nets.size(); ++bit) found.push_back(bit_name(port, bit));
  }
  return found;
}

std::string Design::net_of(const std::string& bit) const {
  for (const auto& port : ports) {
    for (std::size_t index = 0; index < port.nets.size(); ++index) {
      if (bit_name(port, index) == bit) return port.nets[index];
    }
  }
  throw PathsError("design " + top + " has no port bit " + bit);
}

std::string Design::node(const std::string& net) const {
  for (const auto& port : ports) {
    for (std::size_t index = 0; index < port.nets.size(); ++index) {
      if (port.nets[index] != net) continue;
      return port.nets.size() == 1 ? port.name : port.name + "_" + std::to_string(index);
    }
  }
  return net;
}

Design parse_design(const std::string& text, const std::string& top, const std::string& source) {
  Json json;
  try {
    json = Json::parse(text);
  } catch (const Json::exception& error) {
    throw PathsError(source + ": " + error.what());
  }

  Design design;
  design.top = top;
  try {
    const Json& module = member(member(json, "modules", source), top, source + ": modules");
    const std::string where = source + ": module " + top;

    std::set<std::string> seen;
    for (const auto& [name, port] : member(module, "ports", where).items()) {
      Port read;
      read.name = name;
      read.direction = member(port, "direction", where + " port " + name).get<std::string>();
      if (read.direction != "input" && read.direction != "output") {
        throw PathsError(where + ": port " + name + " is " + read.direction + ", not input or output");
      }
      for (const auto& bit : member(port, "bits", where + " port " + name)) {
        read.nets.push_back(net_name(bit, where + " port " + name));
      }
      if (read.nets.empty()) throw PathsError(where + ": port " + name + " has no bit");
      if (port.contains("offset") && port["offset"] != 0) throw PathsError(where + ": port " + name + " has an offset");
      if (port.contains("upto") && port["upto"] != 0) throw PathsError(where + ": port " + name + " counts upwards");
      design.ports.push_back(read);
    }
    if (design.ports.empty()) throw PathsError(where + ": no port");

    for (const auto& [name, cell] : member(module, "cells", where).items()) {
      Instance instance;
      instance.name = name;
      instance.cell = member(cell, "type", where + " cell " + name).get<std::string>();
      for (const auto& [pin, bits] : member(cell, "connections", where + " cell " + name).items()) {
        if (!bits.is_array() || bits.size() != 1) {
          throw PathsError(where + ": pin " + pin + " of cell " + name + " is not one bit");
        }
        instance.pins[pin] = net_name(bits.front(), where + " cell " + name);
      }
      design.instances.push_back(instance);
    }
  } catch (const Json::exception& error) {
    throw PathsError(source + ": " + error.what());
  }
  return design;
}

Design read_design(const std::filesystem::path& json, const std::string& top) {
  std::ifstream stream(json, std::ios::binary);
  if (!stream) throw PathsError(json.string() + ": cannot open the mapped netlist");
  std::ostringstream text;
  text << stream.rdbuf();
  return parse_design(text.str(), top, json.string());
}

// LIBRARY CELLS
std::map<std::string, LibraryCell> library_cells(const liberty::ReadLibrary& library) {
  std::map<std::string, LibraryCell> cells;
  for (const auto& cell : library.cells) {
    LibraryCell entry;
    entry.name = cell.name;
    int outputs = 0;
    for (const auto& pin : cell.pins) {
      if (pin.direction == "input") {
        entry.inputs.push_back(pin.name);
      } else if (pin.direction == "output") {
        ++outputs;
        entry.output = pin.name;
        if (pin.function.empty()) throw PathsError(library.source + ": output " + pin.name + " of " + cell.name +
                                                   " has no function");
        entry.function = Expression::parse(pin.function);
      } else {
        throw PathsError(library.source + ": pin " + pin.name + " of " + cell.name + " is " + pin.direction);
      }
    }
    if (outputs != 1) throw PathsError(library.source + ": " + cell.name + " has " + std::to_string(outputs) +
                                       " outputs, the paths take cells with one");
    for (const auto& name : entry.function.names()) {
      if (std::find(entry.inputs.begin(), entry.inputs.end(), name) == entry.inputs.end()) {
        throw PathsError(library.source + ": the function of " + cell.name + " names " + name +
                         ", which is not an input");
      }
    }
    cells.emplace(cell.name, entry);
  }
  return cells;
}

// LOGIC
std::map<std::string, int> simulate(const Design& design, const std::map<std::string, LibraryCell>& cells,
                                    const std::map<std::string, int>& inputs) {
  std::map<std::string, int> levels = {{"0", 0}, {"1", 1}};
  std::map<std::string, std::string> drivers = {{"0", "the constant 0"}, {"1", "the constant 1"}};
  for (const auto& bit : design.bits("input")) {
    const auto found = inputs.find(bit);
    if (found == inputs.end()) throw PathsError("design " + design.top + ": input " + bit + " has no level");
    levels[design.net_of(bit)] = found->second;
    drivers[design.net_of(bit)] = "input " + bit;
  }
  for (const auto& [bit, level] : inputs) {
    design.net_of(bit);
    if (level != 0 && level != 1) throw PathsError("design " + design.top + ": input " + bit + " is not 0 or 1");
  }

  // Instances settle in passes; a pass that settles none leaves a loop or a floating input.
  std::vector<const Instance*> waiting;
  for (const auto& instance : design.instances) {
    if (!cells.count(instance.cell)) {
      throw PathsError("design " + design.top + ": instance " + instance.name + " is a " + instance.cell +
                       ", which is not in the library");
    }
    waiting.push_back(&instance);
  }
  while (!waiting.empty()) {
    std::vector<const Instance*> later;
    for (const Instance* instance : waiting) {
      const LibraryCell& cell = cells.at(instance->cell);
      std::map<std::string, int> pins;
      bool ready = true;
      for (const auto& input : cell.inputs) {
        const auto net = instance->pins.find(input);
        if (net == instance->pins.end()) {
          throw PathsError("design " + design.top + ": input " + input + " of instance " + instance->name +
                           " is not connected");
        }
        const auto level = levels.find(net->second);
        if (level == levels.end()) {
          ready = false;
          break;
        }
        pins[input] = level->second;
      }
      if (!ready) {
        later.push_back(instance);
        continue;
      }
      const auto output = instance->pins.find(cell.output);
      if (output == instance->pins.end()) {
        throw PathsError("design " + design.top + ": output of instance " + instance->name + " is not connected");
      }
      const auto driver = drivers.find(output->second);
      if (driver != drivers.end()) {
        throw PathsError("design " + design.top + ": net " + output->second + " has two drivers, " + driver->second +
                         " and instance " + instance->name);
      }
      drivers[output->second] = "instance " + instance->name;
      levels[output->second] = cell.function.evaluate(pins);
    }
    if (later.size() == waiting.size()) {
      throw PathsError("design " + design.top + ": instance " + later.front()->name +
                       " never settles (a loop or an undriven input)");
    }
    waiting = later;
  }
  return levels;
}

}  // namespace eracm::paths
