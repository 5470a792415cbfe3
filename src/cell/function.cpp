#include "cell/function.h"

#include <algorithm>
#include <cctype>
#include <map>
#include <numeric>
#include <set>
#include <utility>

namespace eracm::cell {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string vector_text(const Function& function, int vector) {
  std::string text;
  for (int i = 0; i < function.inputs_count(); ++i) {
    if (!text.empty()) text += ' ';
    text += function.inputs[static_cast<std::size_t>(i)] + "=" + std::to_string((vector >> i) & 1);
  }
  return text.empty() ? "(no inputs)" : text;
}

struct DisjointSets {
  std::vector<int> parent;
  explicit DisjointSets(std::size_t size) : parent(size) { std::iota(parent.begin(), parent.end(), 0); }
  int find(int item) {
    while (parent[static_cast<std::size_t>(item)] != item) {
      parent[static_cast<std::size_t>(item)] = parent[static_cast<std::size_t>(parent[static_cast<std::size_t>(item)])];
      item = parent[static_cast<std::size_t>(item)];
    }
    return item;
  }
  void join(int a, int b) { parent[static_cast<std::size_t>(find(a))] = find(b); }
};

// CHANNEL GRAPH
struct Device {
  int drain = 0, gate = 0, source = 0;
  int polarity = 0;
};

struct Graph {
  std::vector<std::string> nodes;  // lower-case names
  std::map<std::string, int> index;
  int power = -1, ground = -1;
  std::vector<Device> devices;
  std::vector<int> stage_of_node;              // -1 for rails
  std::vector<std::vector<int>> stage_devices;
  std::vector<std::vector<int>> stage_nodes;
  std::vector<int> rail_devices;               // both channel ends on rails
  std::vector<int> input_nodes;
  int output_node = -1;

  int node(const std::string& name) {
    const std::string key = lower(name);
    auto found = index.find(key);
    if (found != index.end()) return found->second;
    index[key] = static_cast<int>(nodes.size());
    nodes.push_back(key);
    return static_cast<int>(nodes.size()) - 1;
  }
  bool rail(int node_index) const { return node_index == power || node_index == ground; }
};

Graph build_graph(Function& function, const std::vector<std::string>& ports,
                  const std::vector<kit::Transistor>& transistors) {
  const std::string& cell = function.cell;
  Graph graph;
  for (const std::string& port : ports) {
    if (is_power(port)) graph.power = graph.node(port);
    if (is_ground(port)) graph.ground = graph.node(port);
  }
  if (graph.power < 0 || graph.ground < 0) throw CellError(cell + ": the .subckt has no VDD or no VSS port");
  if (transistors.empty()) throw CellError(cell + ": no transistors");

  for (const kit::Transistor& transistor : transistors) {
    if (transistor.polarity != 1 && transistor.polarity != -1)
      throw CellError(cell + ": transistor " + transistor.name + " has no polarity");
    Device device;
    device.drain = graph.node(transistor.drain);
    device.gate = graph.node(transistor.gate);
    device.source = graph.node(transistor.source);
    device.polarity = transistor.polarity;
    graph.devices.push_back(device);
  }

  // PORTS
  std::set<int> gates, channels;
  for (const Device& device : graph.devices) {
    gates.insert(device.gate);
    channels.insert(device.drain);
    channels.insert(device.source);
  }
  for (const std::string& port : ports) {
    if (is_power(port) || is_ground(port)) continue;
    const int node_index = graph.node(port);
    const bool drives_gate = gates.count(node_index) > 0;
    const bool on_channel = channels.count(node_index) > 0;
    if (drives_gate && on_channel)
      throw CellError(cell + ": port " + port + " both drives a gate and connects to a channel");
    if (!drives_gate && !on_channel) throw CellError(cell + ": port " + port + " connects to no transistor");
    if (drives_gate) {
      graph.input_nodes.push_back(node_index);
      function.inputs.push_back(port);
    } else {
      if (graph.output_node >= 0)
        throw CellError(cell + ": ports " + function.output + " and " + port + " are both driven by channels");
      graph.output_node = node_index;
      function.output = port;
    }
  }
  if (graph.output_node < 0) throw CellError(cell + ": no port is driven by a channel");
  if (function.inputs.empty()) throw CellError(cell + ": no input port");
  if (function.inputs_count() > max_inputs)
    throw CellError(cell + ": " + std::to_string(function.inputs.size()) + " inputs, more than the " +
                    std::to_string(max_inputs) + " this evaluation handles");

  // CHANNEL-CONNECTED STAGES
  DisjointSets sets(graph.nodes.size());
  for (std::size_t d = 0; d < graph.devices.size(); ++d) {
    const Device& device = graph.devices[d];
    if (!graph.rail(device.drain) && !graph.rail(device.source)) sets.join(device.drain, device.source);
  }
  std::map<int, int> stage_of_root;
  graph.stage_of_node.assign(graph.nodes.size(), -1);
  for (std::size_t n = 0; n < graph.nodes.size(); ++n) {
    if (graph.rail(static_cast<int>(n))) continue;
    const bool in_channel = channels.count(static_cast<int>(n)) > 0;
    if (!in_channel) continue;
    const int root = sets.find(static_cast<int>(n));
    auto found = stage_of_root.find(root);
    if (found == stage_of_root.end()) {
      found = stage_of_root.emplace(root, static_cast<int>(graph.stage_nodes.size())).first;
      graph.stage_nodes.emplace_back();
      graph.stage_devices.emplace_back();
    }
    graph.stage_of_node[n] = found->second;
    graph.stage_nodes[static_cast<std::size_t>(found->second)].push_back(static_cast<int>(n));
  }
  for (std::size_t d = 0; d < graph.devices.size(); ++d) {
    const Device& device = graph.devices[d];
    const int end = graph.rail(device.drain) ? device.source : device.drain;
    if (graph.rail(end)) {
      graph.rail_devices.push_back(static_cast<int>(d));
      continue;
    }
    graph.stage_devices[static_cast<std::size_t>(graph.stage_of_node[static_cast<std::size_t>(end)])].push_back(
        static_cast<int>(d));
  }
  for (int input : graph.input_nodes)
    if (graph.stage_of_node[static_cast<std::size_t>(input)] >= 0)
      throw CellError(cell + ": input " + graph.nodes[static_cast<std::size_t>(input)] + " connects to a channel");
  return graph;
}

constexpr int floating = -2;
constexpr int unknown = -1;

bool conducts(const Device& device, int gate_level) {
  return device.polarity > 0 ? gate_level == 1 : gate_level == 0;
}

struct Settled {
  std::vector<int> level;  // 0, 1, floating or unknown
  int depth = 0;           // stages from the inputs to the output
};

Settled settle(const Graph& graph, const Function& function, int vector) {
  const std::string& cell = function.cell;
  Settled settled;
  settled.level.assign(graph.nodes.size(), unknown);
  std::vector<int> depth(graph.nodes.size(), 0);
  settled.level[static_cast<std::size_t>(graph.power)] = 1;
  settled.level[static_cast<std::size_t>(graph.ground)] = 0;
  for (std::size_t i = 0; i < graph.input_nodes.size(); ++i)
    settled.level[static_cast<std::size_t>(graph.input_nodes[i])] = (vector >> i) & 1;

  auto known = [&](int node_index) {
    const int level = settled.level[static_cast<std::size_t>(node_index)];
    return level == 0 || level == 1;
  };

  // RAIL-TO-RAIL DEVICES
  for (int d : graph.rail_devices) {
    const Device& device = graph.devices[static_cast<std::size_t>(d)];
    if (device.drain != device.source && known(device.gate) &&
        conducts(device, settled.level[static_cast<std::size_t>(device.gate)]))
      throw CellError(cell + ": a transistor joins VDD and VSS for vector " + vector_text(function, vector));
  }

  // STAGE BY STAGE
  std::vector<bool> done(graph.stage_nodes.size(), false);
  bool progress = true;
  while (progress) {
    progress = false;
    for (std::size_t s = 0; s < graph.stage_nodes.size(); ++s) {
      if (done[s]) continue;
      const std::vector<int>& devices = graph.stage_devices[s];
      const bool ready = std::all_of(devices.begin(), devices.end(), [&](int d) {
        return known(graph.devices[static_cast<std::size_t>(d)].gate);
      });
      if (!ready) continue;

      DisjointSets sets(graph.nodes.size());
      int stage_depth = 1;
      for (int d : devices) {
        const Device& device = graph.devices[static_cast<std::size_t>(d)];
        stage_depth = std::max(stage_depth, 1 + depth[static_cast<std::size_t>(device.gate)]);
        if (conducts(device, settled.level[static_cast<std::size_t>(device.gate)]))
          sets.join(device.drain, device.source);
      }
      const int power_root = sets.find(graph.power);
      const int ground_root = sets.find(graph.ground);
      if (power_root == ground_root)
        throw CellError(cell + ": VDD and VSS connect through a stage for vector " + vector_text(function, vector));
      for (int node_index : graph.stage_nodes[s]) {
        const int root = sets.find(node_index);
        int level = floating;
        if (root == power_root) level = 1;
        if (root == ground_root) level = 0;
        settled.level[static_cast<std::size_t>(node_index)] = level;
        depth[static_cast<std::size_t>(node_index)] = stage_depth;
      }
      done[s] = true;
      progress = true;
    }
  }

  const int output_level = settled.level[static_cast<std::size_t>(graph.output_node)];
  if (output_level == unknown)
    throw CellError(cell + ": output " + function.output + " does not settle for vector " + vector_text(function, vector) +
                    " (a gate inside its stage is floating or in a loop)");
  if (output_level == floating)
    throw CellError(cell + ": output " + function.output + " floats for vector " + vector_text(function, vector));
  settled.depth = depth[static_cast<std::size_t>(graph.output_node)];
  return settled;
}

}  // namespace

bool is_power(const std::string& port) { return lower(port) == "vdd"; }
bool is_ground(const std::string& port) { return lower(port) == "vss"; }

Function evaluate_function(const std::string& cell, const std::vector<std::string>& ports,
                           const std::vector<kit::Transistor>& transistors) {
  Function function;
  function.cell = cell;
  const Graph graph = build_graph(function, ports, transistors);
  for (int vector = 0; vector < function.vector_count(); ++vector) {
    const Settled settled = settle(graph, function, vector);
    function.truth.push_back(settled.level[static_cast<std::size_t>(graph.output_node)]);
    function.stages = std::max(function.stages, settled.depth);
  }
  return function;
}

Function cell_function(const kit::Netlist& netlist, const std::string& cell) {
  return evaluate_function(cell, netlist.subcircuit(cell).ports, kit::flatten_shorted(netlist, cell));
}

std::map<std::string, int> node_levels(const Function& function, const std::vector<kit::Transistor>& transistors,
                                       int vector) {
  Function rebuilt;
  rebuilt.cell = function.cell;
  std::vector<std::string> ports = function.inputs;
  ports.push_back(function.output);
  ports.push_back("VDD");
  ports.push_back("VSS");
  const Graph graph = build_graph(rebuilt, ports, transistors);
  const Settled settled = settle(graph, rebuilt, vector);
  std::map<std::string, int> levels;
  for (std::size_t n = 0; n < graph.nodes.size(); ++n)
    if (settled.level[n] == 0 || settled.level[n] == 1) levels[graph.nodes[n]] = settled.level[n];
  return levels;
}

// SUM OF PRODUCTS
namespace {

struct Cube {
  unsigned care = 0;   // inputs that appear as literals
  unsigned value = 0;  // their levels

  int literals() const { return __builtin_popcount(care); }
  bool covers(unsigned vector) const { return (vector & care) == value; }
};

// Orders terms by input, a true literal ahead of a negated one ahead of an absent one.
std::vector<int> cube_key(const Cube& cube, int inputs) {
  std::vector<int> key;
  for (int i = 0; i < inputs; ++i) {
    const unsigned bit = 1u << i;
    key.push_back(!(cube.care & bit) ? 2 : (cube.value & bit) ? 0 : 1);
  }
  return key;
}

struct Cover {
  const std::vector<Cube>& primes;
  const std::vector<unsigned>& ones;
  std::vector<int> chosen;
  std::vector<int> best;
  int best_literals = 0;

  bool better(const std::vector<int>& candidate) const {
    if (best.empty()) return true;
    if (candidate.size() != best.size()) return candidate.size() < best.size();
    int literals = 0;
    for (int p : candidate) literals += primes[static_cast<std::size_t>(p)].literals();
    return literals < best_literals;
  }

  void search() {
    if (!best.empty() && chosen.size() > best.size()) return;
    auto uncovered = std::find_if(ones.begin(), ones.end(), [&](unsigned vector) {
      return std::none_of(chosen.begin(), chosen.end(),
                          [&](int p) { return primes[static_cast<std::size_t>(p)].covers(vector); });
    });
    if (uncovered == ones.end()) {
      if (better(chosen)) {
        best = chosen;
        best_literals = 0;
        for (int p : best) best_literals += primes[static_cast<std::size_t>(p)].literals();
      }
      return;
    }
    for (std::size_t p = 0; p < primes.size(); ++p) {
      if (!primes[p].covers(*uncovered)) continue;
      chosen.push_back(static_cast<int>(p));
      search();
      chosen.pop_back();
    }
  }
};

}  // namespace

std::string sum_of_products(const Function& function) {
  const int inputs = function.inputs_count();
  if (inputs < 1 || inputs > max_inputs)
    throw CellError(function.cell + ": sum of products needs 1 to " + std::to_string(max_inputs) + " inputs");
  if (static_cast<int>(function.truth.size()) != function.vector_count())
    throw CellError(function.cell + ": truth table has " + std::to_string(function.truth.size()) + " rows, not " +
                    std::to_string(function.vector_count()));
  std::vector<unsigned> ones;
  for (int vector = 0; vector < function.vector_count(); ++vector) {
    const int level = function.level(vector);
    if (level != 0 && level != 1) throw CellError(function.cell + ": truth table holds a level other than 0 or 1");
    if (level == 1) ones.push_back(static_cast<unsigned>(vector));
  }
  if (ones.empty()) return "0";
  if (static_cast<int>(ones.size()) == function.vector_count()) return "1";

  // PRIME IMPLICANTS
  auto implicant = [&](const Cube& cube) {
    for (int vector = 0; vector < function.vector_count(); ++vector)
      if (cube.covers(static_cast<unsigned>(vector)) && function.level(vector) == 0) return false;
    return true;
  };
  const unsigned all = (1u << inputs) - 1;
  std::vector<Cube> primes;
  for (unsigned care = 0; care <= all; ++care) {
    for (unsigned value = 0; value <= all; ++value) {
      if ((value & ~care) != 0) continue;
      const Cube cube{care, value};
      if (!implicant(cube)) continue;
      bool prime = true;
      for (int i = 0; i < inputs && prime; ++i) {
        const unsigned bit = 1u << i;
        if (care & bit) prime = !implicant(Cube{care & ~bit, value & ~bit});
      }
      if (prime) primes.push_back(cube);
    }
  }
  std::sort(primes.begin(), primes.end(), [&](const Cube& a, const Cube& b) {
    if (a.literals() != b.literals()) return a.literals() < b.literals();
    return cube_key(a, inputs) < cube_key(b, inputs);
  });

  // MINIMUM COVER
  Cover cover{primes, ones, {}, {}, 0};
  cover.search();
  std::vector<Cube> terms;
  for (int p : cover.best) terms.push_back(primes[static_cast<std::size_t>(p)]);
  std::sort(terms.begin(), terms.end(),
            [&](const Cube& a, const Cube& b) { return cube_key(a, inputs) < cube_key(b, inputs); });

  // LIBERTY TEXT
  std::string text;
  for (const Cube& term : terms) {
    std::string product;
    for (int i = 0; i < inputs; ++i) {
      const unsigned bit = 1u << i;
      if (!(term.care & bit)) continue;
      if (!product.empty()) product += " & ";
      product += (term.value & bit ? "" : "!") + function.inputs[static_cast<std::size_t>(i)];
    }
    if (term.literals() > 1 && terms.size() > 1) product = "(" + product + ")";
    if (!text.empty()) text += " | ";
    text += product;
  }
  return text;
}

// ARCS
std::string edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

std::string sense_name(Sense sense) {
  switch (sense) {
    case Sense::positive_unate: return "positive_unate";
    case Sense::negative_unate: return "negative_unate";
    case Sense::non_unate: return "non_unate";
  }
  return "";
}

Edge opposite(Edge edge) { return edge == Edge::rise ? Edge::fall : Edge::rise; }

Edge Arc::output_edge(Edge input_edge) const {
  if (sense == Sense::non_unate) throw CellError("arc of " + pin_name + ": a side state is never non_unate");
  return sense == Sense::positive_unate ? input_edge : opposite(input_edge);
}

int Arc::vector(int pin_level) const {
  int result = 0;
  for (std::size_t i = 0; i < side.size(); ++i) {
    const int level = static_cast<int>(i) == pin ? pin_level : side[i];
    result |= (level & 1) << i;
  }
  return result;
}

std::string Arc::when(const Function& function) const {
  std::string text;
  for (std::size_t i = 0; i < side.size(); ++i) {
    if (static_cast<int>(i) == pin) continue;
    if (!text.empty()) text += " & ";
    text += (side[i] ? "" : "!") + function.inputs[i];
  }
  return text;
}

std::string Arc::sdf_cond(const Function& function) const {
  std::string text;
  for (std::size_t i = 0; i < side.size(); ++i) {
    if (static_cast<int>(i) == pin) continue;
    if (!text.empty()) text += " & ";
    text += (side[i] ? "" : "~") + function.inputs[i];
  }
  return text;
}

std::string Arc::label(const Function& function) const {
  std::string text = pin_name;
  for (std::size_t i = 0; i < side.size(); ++i)
    if (static_cast<int>(i) != pin) text += "_" + function.inputs[i] + std::to_string(side[i]);
  return text;
}

std::vector<Arc> find_arcs(const Function& function) {
  const int inputs = function.inputs_count();
  if (static_cast<int>(function.truth.size()) != function.vector_count())
    throw CellError(function.cell + ": truth table does not match its inputs");
  std::vector<Arc> arcs;
  for (int pin = 0; pin < inputs; ++pin) {
    const int bit = 1 << pin;
    for (int vector = 0; vector < function.vector_count(); ++vector) {
      if (vector & bit) continue;
      const int low = function.level(vector);
      const int high = function.level(vector | bit);
      if (low == high) continue;
      Arc arc;
      arc.pin = pin;
      arc.pin_name = function.inputs[static_cast<std::size_t>(pin)];
      for (int i = 0; i < inputs; ++i) arc.side.push_back(i == pin ? -1 : (vector >> i) & 1);
      arc.sense = high == 1 ? Sense::positive_unate : Sense::negative_unate;
      arcs.push_back(arc);
    }
  }
  return arcs;
}

Sense pin_sense(const std::vector<Arc>& arcs, int pin) {
  bool positive = false, negative = false;
  for (const Arc& arc : arcs) {
    if (arc.pin != pin) continue;
    positive = positive || arc.sense == Sense::positive_unate;
    negative = negative || arc.sense == Sense::negative_unate;
  }
  if (!positive && !negative) throw CellError("input " + std::to_string(pin) + " has no arc");
  if (positive && negative) return Sense::non_unate;
  return positive ? Sense::positive_unate : Sense::negative_unate;
}

}  // namespace eracm::cell
