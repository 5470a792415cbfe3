#include "kit/detail.h"
#include "kit/kit.h"

#include <algorithm>
#include <functional>
#include <numeric>
#include <set>
#include <sstream>

namespace eracm::kit {

namespace {

using detail::lower;

struct LogicalLine {
  std::string text;
  std::size_t number = 0;  // first physical line
};

// Words of a line without the kit's `$X=...` annotations; a lone `$` starts an inline comment
std::vector<std::string> spice_words(const std::string& text) {
  std::vector<std::string> words;
  for (const auto& word : detail::split_words(text)) {
    if (word == "$") break;
    if (word[0] == '$') continue;
    words.push_back(word);
  }

  // Join `key = value`, `key= value` and `key =value` into one word
  std::vector<std::string> joined;
  for (std::size_t i = 0; i < words.size(); ++i) {
    std::string word = words[i];
    if (word == "=" || word.front() == '=') {
      if (joined.empty()) return words;
      joined.back() += word;
      if (word == "=" && i + 1 < words.size()) joined.back() += words[++i];
      continue;
    }
    if (word.back() == '=' && i + 1 < words.size()) word += words[++i];
    joined.push_back(word);
  }
  return joined;
}

bool comment_line(const std::string& line) {
  const auto first = line.find_first_not_of(" \t\r");
  return first != std::string::npos && line[first] == '*';
}

bool continuation_line(const std::string& line) {
  const auto first = line.find_first_not_of(" \t\r");
  return first != std::string::npos && line[first] == '+';
}

std::string after_plus(const std::string& line) { return line.substr(line.find('+') + 1); }

std::vector<LogicalLine> logical_lines(const std::string& text) {
  std::vector<LogicalLine> lines;
  std::istringstream stream(text);
  std::string line;
  std::size_t number = 0;
  while (std::getline(stream, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (comment_line(line) || detail::trim(line).empty()) continue;
    if (continuation_line(line)) {
      if (lines.empty()) throw KitError("line " + std::to_string(number) + ": continuation without a line before it");
      lines.back().text += " " + after_plus(line);
      continue;
    }
    lines.push_back({line, number});
  }
  return lines;
}

void split_parameters(const std::vector<std::string>& words, std::size_t first, Element& element,
                      const std::string& where) {
  for (std::size_t i = first; i < words.size(); ++i) {
    const auto equals = words[i].find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == words[i].size()) {
      throw KitError(where + ": \"" + words[i] + "\" is not a key=value parameter");
    }
    element.parameters[lower(words[i].substr(0, equals))] = words[i].substr(equals + 1);
  }
}

Element parse_element(const std::vector<std::string>& words, const std::string& where) {
  Element element;
  element.name = words[0];
  const char type = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));

  if (type == 'm') {
    if (words.size() < 6) throw KitError(where + ": device " + element.name + " needs four nodes and a model");
    element.nodes.assign(words.begin() + 1, words.begin() + 5);
    element.model = words[5];
    split_parameters(words, 6, element, where);
  } else if (type == 'r' || type == 'c') {
    if (words.size() < 4) throw KitError(where + ": element " + element.name + " needs two nodes and a value");
    element.nodes.assign(words.begin() + 1, words.begin() + 3);
    element.value = words[3];
    if (element.value.find('=') != std::string::npos) {
      throw KitError(where + ": element " + element.name + " has no plain value");
    }
    split_parameters(words, 4, element, where);
  } else if (type == 'x') {
    std::size_t positional = 1;
    while (positional < words.size() && words[positional].find('=') == std::string::npos) ++positional;
    if (positional < 3) throw KitError(where + ": instance " + element.name + " needs nodes and a subcircuit name");
    element.nodes.assign(words.begin() + 1, words.begin() + static_cast<long>(positional) - 1);
    element.model = words[positional - 1];
    split_parameters(words, positional, element, where);
  } else {
    throw KitError(where + ": element " + element.name + " is of a type the kit reader does not take (M, R, C, X)");
  }
  return element;
}

std::string joined(const std::vector<std::string>& words) {
  std::string text;
  for (const auto& word : words) text += (text.empty() ? "" : " ") + word;
  return text;
}

}  // namespace

// NETLIST
Netlist Netlist::read(const std::filesystem::path& path) {
  Netlist netlist;
  netlist.path_ = path;
  const std::string file = path.string();
  const std::string text = read_text(path);

  std::vector<LogicalLine> lines;
  try {
    lines = logical_lines(text);
  } catch (const KitError& error) {
    throw KitError(file + ": " + error.what());
  }

  Subcircuit* open = nullptr;
  std::size_t open_line = 0;
  for (const auto& line : lines) {
    const std::string where = file + ":" + std::to_string(line.number);
    const auto words = spice_words(line.text);
    if (words.empty()) continue;
    const std::string keyword = lower(words[0]);

    if (keyword == ".subckt") {
      if (open != nullptr) throw KitError(where + ": .subckt inside " + open->name + " (nested subcircuits are not read)");
      if (words.size() < 2) throw KitError(where + ": .subckt without a name");
      Subcircuit subcircuit;
      subcircuit.name = words[1];
      for (std::size_t i = 2; i < words.size(); ++i) {
        if (words[i].find('=') != std::string::npos || lower(words[i]) == "params:") {
          throw KitError(where + ": subcircuit " + words[1] + " has parameters, which are not read");
        }
        subcircuit.ports.push_back(words[i]);
      }
      const auto placed = netlist.by_name_.emplace(lower(subcircuit.name), netlist.subcircuits_.size());
      if (!placed.second) throw KitError(where + ": subcircuit " + subcircuit.name + " is defined twice");
      netlist.subcircuits_.push_back(std::move(subcircuit));
      open = &netlist.subcircuits_.back();
      open_line = line.number;
      continue;
    }
    if (keyword == ".ends") {
      if (open == nullptr) throw KitError(where + ": .ends without .subckt");
      open = nullptr;
      continue;
    }
    if (open == nullptr) continue;
    if (keyword[0] == '.') throw KitError(where + ": " + words[0] + " inside subcircuit " + open->name + " is not read");

    open->elements.push_back(parse_element(words, where));
    open->lines.push_back(joined(words));
  }
  if (open != nullptr) {
    throw KitError(file + ":" + std::to_string(open_line) + ": subcircuit " + open->name + " has no .ends");
  }
  return netlist;
}

bool Netlist::has(const std::string& name) const { return by_name_.count(lower(name)) > 0; }

const Subcircuit& Netlist::subcircuit(const std::string& name) const {
  const auto found = by_name_.find(lower(name));
  if (found == by_name_.end()) throw KitError(path_.string() + ": no subcircuit " + name);
  return subcircuits_[found->second];
}

std::vector<std::string> Netlist::names() const {
  std::vector<std::string> result;
  for (const auto& subcircuit : subcircuits_) result.push_back(subcircuit.name);
  return result;
}

std::string Netlist::closure_text(const std::string& name) const {
  std::set<std::size_t> reached;
  std::function<void(std::size_t)> visit = [&](std::size_t place) {
    if (!reached.insert(place).second) return;
    const auto& subcircuit = subcircuits_[place];
    for (const auto& element : subcircuit.elements) {
      if (std::tolower(static_cast<unsigned char>(element.name[0])) != 'x') continue;
      const auto found = by_name_.find(lower(element.model));
      if (found == by_name_.end()) {
        throw KitError(path_.string() + ": instance " + element.name + " in " + subcircuit.name +
                       " calls subcircuit " + element.model + ", which is not defined");
      }
      visit(found->second);
    }
  };
  const auto root = by_name_.find(lower(name));
  if (root == by_name_.end()) throw KitError(path_.string() + ": no subcircuit " + name);
  visit(root->second);

  std::string text;
  for (std::size_t place : reached) {
    const auto& subcircuit = subcircuits_[place];
    text += ".subckt " + subcircuit.name;
    for (const auto& port : subcircuit.ports) text += " " + port;
    text += "\n";
    for (const auto& line : subcircuit.lines) text += line + "\n";
    text += ".ends\n";
  }
  return text;
}

// DEVICE REWRITE
std::string rewrite_devices(const std::string& subcircuit_text, const std::map<std::string, std::string>& card_for) {
  std::map<std::string, std::string> cards;
  for (const auto& [kit_card, card] : card_for) cards[lower(kit_card)] = card;

  std::vector<std::string> lines;
  std::istringstream stream(subcircuit_text);
  std::string line;
  while (std::getline(stream, line)) lines.push_back(line);
  const bool final_newline = !subcircuit_text.empty() && subcircuit_text.back() == '\n';

  std::string result;
  for (std::size_t index = 0; index < lines.size(); ++index) {
    const std::string& first = lines[index];
    const auto start = first.find_first_not_of(" \t");
    const bool device = start != std::string::npos && (first[start] == 'M' || first[start] == 'm');
    if (!device) {
      result += first;
      if (index + 1 < lines.size() || final_newline) result += "\n";
      continue;
    }

    std::string text = first;
    while (index + 1 < lines.size() && continuation_line(lines[index + 1])) text += " " + after_plus(lines[++index]);
    const auto words = spice_words(text);
    const std::string where = "device line \"" + detail::trim(first) + "\"";
    const Element element = parse_element(words, where);

    const auto card = cards.find(lower(element.model));
    if (card == cards.end()) throw KitError(where + ": no card is given for model " + element.model);
    for (const auto& [key, value] : element.parameters) {
      if (key != "l" && key != "w" && key != "nfin") throw KitError(where + ": parameter " + key + " is not carried over");
    }
    if (!element.parameters.count("l")) throw KitError(where + ": device " + element.name + " has no l");
    if (!element.parameters.count("nfin")) throw KitError(where + ": device " + element.name + " has no nfin");

    result += "N" + element.name + " " + joined(element.nodes) + " " + card->second + " l=" + element.parameters.at("l") +
              " nfin=" + element.parameters.at("nfin");
    if (index + 1 < lines.size() || final_newline) result += "\n";
  }
  return result;
}

// FLAT VIEW WITH SHORTED RESISTORS
namespace {

class Flattener {
 public:
  explicit Flattener(const Netlist& netlist) : netlist_(netlist) {}

  std::vector<Transistor> run(const std::string& cell) {
    return view(cell).transistors;
  }

  FlatView view(const std::string& cell) {
    const Subcircuit& top = netlist_.subcircuit(cell);
    const std::string file = netlist_.path().string();

    std::map<std::string, int> ports;
    for (const auto& port : top.ports) ports[lower(port)] = node(lower(port), port);
    std::vector<std::string> stack;
    expand(top, "", {}, stack);

    // Class names: the port a class reaches, otherwise its first cell-level name
    std::map<int, std::string> class_name;
    for (const auto& port : top.ports) {
      const int root = find(ports.at(lower(port)));
      const auto placed = class_name.emplace(root, port);
      if (!placed.second) {
        throw KitError(file + ": cell " + cell + " shorts ports " + placed.first->second + " and " + port +
                       " through resistors");
      }
    }
    const auto name_of = [&](int id) {
      const int root = find(id);
      const auto found = class_name.find(root);
      if (found != class_name.end()) return found->second;
      std::string best;
      for (int member = 0; member < static_cast<int>(parent_.size()); ++member) {
        if (find(member) != root) continue;
        const std::string& candidate = shown_[member].empty() ? keys_[member] : shown_[member];
        if (best.empty() || candidate < best) best = candidate;
      }
      class_name[root] = best;
      return best;
    };

    FlatView flat;
    std::vector<Transistor>& result = flat.transistors;
    for (const auto& device : devices_) {
      const std::string where = file + ": cell " + cell + " device " + device.name;
      Transistor transistor;
      transistor.name = device.name;
      transistor.drain = name_of(device.nodes[0]);
      transistor.gate = name_of(device.nodes[1]);
      transistor.source = name_of(device.nodes[2]);
      transistor.bulk = name_of(device.nodes[3]);
      transistor.card = device.card;
      const std::string card = lower(device.card);
      if (card.rfind("nmos", 0) == 0) transistor.polarity = 1;
      else if (card.rfind("pmos", 0) == 0) transistor.polarity = -1;
      else throw KitError(where + ": card " + device.card + " is neither nmos_ nor pmos_");
      if (device.nfin.empty()) throw KitError(where + ": no nfin");
      if (device.length.empty()) throw KitError(where + ": no l");
      transistor.nfin = detail::spice_number(device.nfin, where + " nfin");
      transistor.length = detail::spice_number(device.length, where + " l");
      if (!(transistor.nfin > 0) || !(transistor.length > 0)) throw KitError(where + ": nfin and l must be positive");
      result.push_back(transistor);
    }

    for (const auto& capacitor : capacitors_) {
      const std::string where = file + ": cell " + cell + " capacitor " + capacitor.name;
      Capacitor flat_capacitor;
      flat_capacitor.name = capacitor.name;
      flat_capacitor.first = name_of(capacitor.nodes[0]);
      flat_capacitor.second = name_of(capacitor.nodes[1]);
      flat_capacitor.farads = detail::spice_number(capacitor.value, where);
      if (!(flat_capacitor.farads >= 0)) throw KitError(where + ": the value must not be negative");
      flat.capacitors.push_back(flat_capacitor);
    }
    return flat;
  }

 private:
  struct Device {
    std::string name;
    int nodes[4] = {0, 0, 0, 0};
    std::string card;
    std::string nfin;
    std::string length;
  };

  struct Lumped {
    std::string name;
    int nodes[2] = {0, 0};
    std::string value;
  };

  int node(const std::string& key, const std::string& shown) {
    const auto found = ids_.find(key);
    if (found != ids_.end()) return found->second;
    const int id = static_cast<int>(parent_.size());
    ids_[key] = id;
    parent_.push_back(id);
    keys_.push_back(key);
    shown_.push_back(shown);
    return id;
  }

  int find(int id) {
    while (parent_[id] != id) {
      parent_[id] = parent_[parent_[id]];
      id = parent_[id];
    }
    return id;
  }

  void join(int a, int b) {
    a = find(a);
    b = find(b);
    if (a != b) parent_[std::max(a, b)] = std::min(a, b);
  }

  // Cell-level nodes keep their names; nodes inside an instance are prefixed by its path
  int resolve(const std::string& written, const std::string& prefix, const std::map<std::string, int>& ports) {
    const std::string key = lower(written);
    if (key == "0") return node("0", "0");
    const auto port = ports.find(key);
    if (port != ports.end()) return port->second;
    if (prefix.empty()) return node(key, written);
    return node(prefix + key, "");
  }

  void expand(const Subcircuit& subcircuit, const std::string& prefix, const std::map<std::string, int>& ports,
              std::vector<std::string>& stack) {
    const std::string file = netlist_.path().string();
    const std::string name = lower(subcircuit.name);
    if (std::find(stack.begin(), stack.end(), name) != stack.end()) {
      throw KitError(file + ": subcircuit " + subcircuit.name + " instantiates itself");
    }
    stack.push_back(name);

    for (const auto& element : subcircuit.elements) {
      const char type = static_cast<char>(std::tolower(static_cast<unsigned char>(element.name[0])));
      if (type == 'r') {
        join(resolve(element.nodes[0], prefix, ports), resolve(element.nodes[1], prefix, ports));
      } else if (type == 'c') {
        Lumped capacitor;
        capacitor.name = prefix + element.name;
        for (int i = 0; i < 2; ++i) capacitor.nodes[i] = resolve(element.nodes[i], prefix, ports);
        capacitor.value = element.value;
        capacitors_.push_back(capacitor);
      } else if (type == 'm') {
        Device device;
        device.name = prefix + element.name;
        for (int i = 0; i < 4; ++i) device.nodes[i] = resolve(element.nodes[i], prefix, ports);
        device.card = element.model;
        if (element.parameters.count("nfin")) device.nfin = element.parameters.at("nfin");
        if (element.parameters.count("l")) device.length = element.parameters.at("l");
        devices_.push_back(device);
      } else if (type == 'x') {
        if (!netlist_.has(element.model)) {
          throw KitError(file + ": instance " + element.name + " in " + subcircuit.name + " calls subcircuit " +
                         element.model + ", which is not defined");
        }
        const Subcircuit& child = netlist_.subcircuit(element.model);
        if (child.ports.size() != element.nodes.size()) {
          throw KitError(file + ": instance " + element.name + " in " + subcircuit.name + " gives " +
                         std::to_string(element.nodes.size()) + " nodes to " + child.name + ", which has " +
                         std::to_string(child.ports.size()) + " ports");
        }
        std::map<std::string, int> child_ports;
        for (std::size_t i = 0; i < child.ports.size(); ++i) {
          child_ports[lower(child.ports[i])] = resolve(element.nodes[i], prefix, ports);
        }
        expand(child, prefix + lower(element.name) + "/", child_ports, stack);
      }
    }
    stack.pop_back();
  }

  const Netlist& netlist_;
  std::map<std::string, int> ids_;
  std::vector<int> parent_;
  std::vector<std::string> keys_;
  std::vector<std::string> shown_;  // cell-level name as written, empty inside instances
  std::vector<Device> devices_;
  std::vector<Lumped> capacitors_;
};

}  // namespace

std::vector<Transistor> flatten_shorted(const Netlist& netlist, const std::string& cell) {
  return Flattener(netlist).run(cell);
}

FlatView flatten_view(const Netlist& netlist, const std::string& cell) { return Flattener(netlist).view(cell); }

}  // namespace eracm::kit
