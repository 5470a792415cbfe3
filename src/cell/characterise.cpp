#include "cell/characterise.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <set>

#include "cell/capacitance.h"
#include "deck/deck.h"
#include "measure/measure.h"

namespace eracm::cell {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string quoted(const std::filesystem::path& path) { return "\"" + path.string() + "\""; }

std::string number(double value) { return deck_value(value); }

const std::vector<std::string> measure_kinds = {"delay", "slew", "initial", "final"};

}  // namespace

// MODEL CARDS
CardMap reference_cards(kit::Flavour flavour) {
  const kit::CardPair pair = kit::kit_cards(flavour);
  return {{pair.nmos, pair.nmos}, {pair.pmos, pair.pmos}};
}

CardMap eracm_cards(kit::Flavour flavour) {
  const kit::CardPair pair = kit::kit_cards(flavour);
  const kit::CardPair fitted = kit::fitted_cards(flavour);
  return {{pair.nmos, kit::eracm_card(fitted.nmos)}, {pair.pmos, kit::eracm_card(fitted.pmos)}};
}

ModelFiles reference_files(const kit::Paths& paths, const std::string& corner) {
  ModelFiles files;
  files.includes = {paths.model_file(corner)};
  files.osdi = {paths.bsimcmg_osdi()};
  files.card_source = paths.model_file(corner).filename().string();
  return files;
}

ModelFiles eracm_files(const std::filesystem::path& card_library, const std::filesystem::path& osdi) {
  ModelFiles files;
  files.includes = {card_library};
  files.osdi = {osdi};
  files.card_source = card_library.filename().string();
  files.card_library = card_library;
  return files;
}

// CELL SETUP
Setup prepare(const kit::Paths& paths, const std::string& cell, const CardMap& cards, const std::string& corner) {
  Setup setup;
  setup.cell = cell;
  const kit::Flavour flavour = kit::flavour_of_cell(cell);
  const std::filesystem::path nldm = paths.nldm_for_cell(cell, corner);
  setup.header = kit::read_header(nldm);
  setup.grid = refine_grid(kit::read_cell_index(nldm, cell), cell);
  setup.area = kit::cell_area(paths.lef(flavour), cell);

  const kit::Netlist netlist = kit::Netlist::read(paths.netlist(flavour));
  setup.ports = netlist.subcircuit(cell).ports;
  const kit::FlatView flat = kit::flatten_view(netlist, cell);
  setup.transistors = flat.transistors;
  setup.capacitors = flat.capacitors;
  setup.function = evaluate_function(cell, setup.ports, setup.transistors);
  setup.arcs = find_arcs(setup.function);
  for (int pin = 0; pin < setup.function.inputs_count(); ++pin) pin_sense(setup.arcs, pin);

  std::set<std::string> used;
  for (const kit::Transistor& transistor : setup.transistors) {
    auto found = cards.find(transistor.card);
    if (found == cards.end()) throw CellError(cell + ": the card map has no entry for " + transistor.card);
    used.insert(found->second);
  }
  setup.cards.assign(used.begin(), used.end());
  setup.card_map = cards;
  setup.netlist = kit::rewrite_devices(netlist.closure_text(cell), cards);

  const kit::Header& header = setup.header;
  if (!(header.nom_voltage > 0) || !(header.seconds_per_time_unit > 0) || !(header.farads_per_load_unit > 0))
    throw CellError(cell + ": the kit header gives no supply, time unit or load unit");
  if (!(header.slew_derate > 0)) throw CellError(cell + ": the kit header gives no slew_derate_from_library");
  return setup;
}

// DRIVE ESTIMATE
double drive_resistance(const Function& function, const std::vector<kit::Transistor>& transistors, int vector) {
  const std::map<std::string, int> levels = node_levels(function, transistors, vector);
  const std::string output = lower(function.output);
  const int output_level = levels.at(output);
  const std::string rail = output_level == 1 ? "vdd" : "vss";

  // Conducting channels, by lower-case node name.
  std::vector<std::pair<std::string, std::string>> channels;
  std::vector<double> conductance;
  for (const kit::Transistor& transistor : transistors) {
    auto gate = levels.find(lower(transistor.gate));
    if (gate == levels.end()) continue;
    const bool on = transistor.polarity > 0 ? gate->second == 1 : gate->second == 0;
    if (!on) continue;
    if (!(transistor.nfin > 0)) throw CellError(function.cell + ": transistor " + transistor.name + " has no fins");
    channels.emplace_back(lower(transistor.drain), lower(transistor.source));
    conductance.push_back(transistor.nfin / resistance_per_fin);
  }

  // Nodes reached from the output without passing a rail.
  std::vector<std::string> nodes = {output};
  bool reaches_rail = false;
  for (std::size_t next = 0; next < nodes.size(); ++next) {
    for (const auto& [a, b] : channels) {
      for (const auto& [from, to] : {std::make_pair(a, b), std::make_pair(b, a)}) {
        if (from != nodes[next]) continue;
        if (to == rail) reaches_rail = true;
        if (to == "vdd" || to == "vss") continue;
        if (std::find(nodes.begin(), nodes.end(), to) == nodes.end()) nodes.push_back(to);
      }
    }
  }
  if (!reaches_rail) throw CellError(function.cell + ": output has no conducting path to its rail for the final vector");

  // Nodal equations with the rail at 0 V and 1 A into the output.
  const std::size_t size = nodes.size();
  std::vector<std::vector<double>> matrix(size, std::vector<double>(size + 1, 0.0));
  auto place = [&](const std::string& node) -> long {
    auto found = std::find(nodes.begin(), nodes.end(), node);
    return found == nodes.end() ? -1 : static_cast<long>(found - nodes.begin());
  };
  for (std::size_t c = 0; c < channels.size(); ++c) {
    const long a = place(channels[c].first);
    const long b = place(channels[c].second);
    const double g = conductance[c];
    if (a >= 0) matrix[static_cast<std::size_t>(a)][static_cast<std::size_t>(a)] += g;
    if (b >= 0) matrix[static_cast<std::size_t>(b)][static_cast<std::size_t>(b)] += g;
    if (a >= 0 && b >= 0) {
      matrix[static_cast<std::size_t>(a)][static_cast<std::size_t>(b)] -= g;
      matrix[static_cast<std::size_t>(b)][static_cast<std::size_t>(a)] -= g;
    }
  }
  matrix[0][size] = 1.0;
  for (std::size_t column = 0; column < size; ++column) {
    std::size_t pivot = column;
    for (std::size_t row = column + 1; row < size; ++row)
      if (std::fabs(matrix[row][column]) > std::fabs(matrix[pivot][column])) pivot = row;
    if (std::fabs(matrix[pivot][column]) < 1e-30) throw CellError(function.cell + ": drive network is singular");
    std::swap(matrix[column], matrix[pivot]);
    for (std::size_t row = 0; row < size; ++row) {
      if (row == column) continue;
      const double factor = matrix[row][column] / matrix[column][column];
      for (std::size_t k = column; k <= size; ++k) matrix[row][k] -= factor * matrix[column][k];
    }
  }
  for (std::size_t row = 0; row < size; ++row)
    if (nodes[row] == output) return matrix[row][size] / matrix[row][row];
  throw CellError(function.cell + ": output lost from the drive network");
}

// TRANSIENT SETTINGS
// The stop time of load k is the ramp, a fixed allowance a stage and three time constants of the drive
// estimate into the load. The estimate sees no internal or self capacitance; the stage allowance covers it.
Transient transient_settings(const Setup& setup, const Arc& arc, Edge input_edge, double slew) {
  const kit::Header& header = setup.header;
  const bool rising = input_edge == Edge::rise;
  const double lower_pct = rising ? header.slew_lower_rise : header.slew_lower_fall;
  const double upper_pct = rising ? header.slew_upper_rise : header.slew_upper_fall;
  if (!(upper_pct > lower_pct)) throw CellError(setup.cell + ": slew thresholds of the kit header are not ordered");

  Transient transient;
  transient.start = ramp_start;
  transient.ramp = slew * header.seconds_per_time_unit * header.slew_derate / ((upper_pct - lower_pct) / 100.0);
  const int final_vector = arc.vector(rising ? 1 : 0);
  const double resistance = drive_resistance(setup.function, setup.transistors, final_vector);
  for (double load : setup.grid.load) {
    const double capacitance = load * header.farads_per_load_unit;
    const double stop = transient.start + transient.ramp + stage_allowance * setup.function.stages +
                        time_constants * resistance * capacitance;
    transient.stop.push_back(stop);
    transient.max_step.push_back(stop / steps_per_span);
  }
  return transient;
}

// DECKS
std::string deck_value(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.12g", value);
  return deck::number(std::strtod(buffer, nullptr));
}

BenchLines bench_lines(const Setup& setup, const Arc& arc, const ModelFiles& files) {
  BenchLines lines;
  for (const auto& path : files.includes) lines.includes += ".include " + quoted(path) + "\n";
  if (lines.includes.empty()) throw CellError(setup.cell + ": no model file to include");
  lines.includes.pop_back();

  for (const std::string& port : setup.ports) lines.connections += (lines.connections.empty() ? "" : " ") + port;

  const Function& function = setup.function;
  for (std::size_t i = 0; i < arc.side.size(); ++i) {
    if (static_cast<int>(i) == arc.pin) continue;
    lines.sides += "vside_" + function.inputs[i] + " " + function.inputs[i] + " 0 " +
                   number(arc.side[i] ? setup.header.nom_voltage : 0.0) + "\n";
  }
  if (!lines.sides.empty()) lines.sides.pop_back();
  return lines;
}

std::string deck_text(const Setup& setup, const Arc& arc, Edge input_edge, std::size_t slew, const ModelFiles& files,
                      bool fallback) {
  const kit::Header& header = setup.header;
  const Function& function = setup.function;
  const double vdd = header.nom_voltage;
  const Edge output_edge = arc.output_edge(input_edge);
  const bool input_rising = input_edge == Edge::rise;
  const bool output_rising = output_edge == Edge::rise;
  const Transient transient = transient_settings(setup, arc, input_edge, setup.grid.slew.at(slew));
  const BenchLines lines = bench_lines(setup, arc, files);

  // LOAD SWEEP
  const double input_pct = input_rising ? header.input_threshold_rise : header.input_threshold_fall;
  const double output_pct = output_rising ? header.output_threshold_rise : header.output_threshold_fall;
  const double slew_lower = output_rising ? header.slew_lower_rise : header.slew_lower_fall;
  const double slew_upper = output_rising ? header.slew_upper_rise : header.slew_upper_fall;
  const double step_scale = fallback ? 0.5 : 1.0;
  std::string loads;
  for (std::size_t k = 0; k < setup.grid.load.size(); ++k) {
    const double max_step = transient.max_step[k] * step_scale;
    deck::Values values = {
        {"k", std::to_string(k)},
        {"load", number(setup.grid.load[k] * header.farads_per_load_unit)},
        {"step", number(max_step / 10)},
        {"stop", number(transient.stop[k])},
        {"max_step", number(max_step)},
        {"pin", arc.pin_name},
        {"output", function.output},
        {"input_threshold", number(vdd * input_pct / 100)},
        {"output_threshold", number(vdd * output_pct / 100)},
        {"input_edge", edge_name(input_edge)},
        {"output_edge", edge_name(output_edge)},
        {"slew_from", number(vdd * (output_rising ? slew_lower : slew_upper) / 100)},
        {"slew_to", number(vdd * (output_rising ? slew_upper : slew_lower) / 100)},
        {"redirect", k == 0 ? ">" : ">>"},
    };
    loads += deck::expand_file("cell_load.sp", values);
  }
  if (!loads.empty() && loads.back() == '\n') loads.pop_back();

  deck::Values values = {
      {"cell", setup.cell},
      {"arc", arc.label(function)},
      {"edge", edge_name(input_edge)},
      {"slew", number(setup.grid.slew.at(slew)) + " x " + header.time_unit},
      {"includes", lines.includes},
      {"reltol", fallback ? "1e-4" : "1e-3"},
      {"temperature", number(header.nom_temperature)},
      {"netlist", setup.netlist},
      {"connections", lines.connections},
      {"vdd", number(vdd)},
      {"pin", arc.pin_name},
      {"from", number(input_rising ? 0.0 : vdd)},
      {"to", number(input_rising ? vdd : 0.0)},
      {"start", number(transient.start)},
      {"end", number(transient.start + transient.ramp)},
      {"sides", lines.sides},
      {"output", function.output},
      {"first_load", number(setup.grid.load.front() * header.farads_per_load_unit)},
      {"loads", loads},
  };
  return deck::expand_file("cell_arc.sp", values);
}

std::vector<Deck> plan_decks(const Setup& setup, const ModelFiles& files) {
  std::string spiceinit;
  for (const auto& path : files.osdi) spiceinit += "osdi " + path.string() + "\n";
  std::vector<std::filesystem::path> inputs = files.includes;
  inputs.insert(inputs.end(), files.osdi.begin(), files.osdi.end());

  std::vector<Deck> decks;
  for (std::size_t a = 0; a < setup.arcs.size(); ++a) {
    for (Edge edge : {Edge::rise, Edge::fall}) {
      for (std::size_t s = 0; s < setup.grid.slew.size(); ++s) {
        Deck deck;
        deck.arc = a;
        deck.input_edge = edge;
        deck.slew = s;
        deck.job.name = "cell/" + setup.cell + "/" + setup.arcs[a].label(setup.function) + "/" + edge_name(edge) +
                        "/slew" + std::to_string(s);
        deck.job.deck = deck_text(setup, setup.arcs[a], edge, s, files, false);
        deck.job.fallback = deck_text(setup, setup.arcs[a], edge, s, files, true);
        deck.job.spiceinit = spiceinit;
        deck.job.inputs = inputs;
        deck.job.outputs = {"measures.txt"};
        for (std::size_t k = 0; k < setup.grid.load.size(); ++k)
          for (const std::string& kind : measure_kinds) deck.expected.push_back(kind + "_" + std::to_string(k));
        decks.push_back(std::move(deck));
      }
    }
  }
  return decks;
}

// ASSEMBLY
Tables assemble(const Setup& setup, const ModelFiles& files, const std::vector<Deck>& decks,
                const std::vector<run::Result>& results) {
  if (decks.size() != results.size())
    throw CellError(setup.cell + ": " + std::to_string(results.size()) + " results for " +
                    std::to_string(decks.size()) + " decks");
  const kit::Header& header = setup.header;
  const double vdd = header.nom_voltage;
  const std::size_t slews = setup.grid.slew.size();
  const std::size_t loads = setup.grid.load.size();
  const Matrix empty(slews, std::vector<double>(loads, std::numeric_limits<double>::quiet_NaN()));

  Tables tables;
  tables.cell = setup.cell;
  tables.header = header;
  tables.area = setup.area;
  tables.function = setup.function;
  tables.grid = setup.grid;
  tables.cards = setup.cards;
  tables.card_source = files.card_source;
  for (const Arc& arc : setup.arcs) tables.arcs.push_back(ArcTables{arc, empty, empty, empty, empty});

  for (std::size_t d = 0; d < decks.size(); ++d) {
    const Deck& deck = decks[d];
    const Arc& arc = setup.arcs.at(deck.arc);
    const Edge output_edge = arc.output_edge(deck.input_edge);
    const measure::Measures measures =
        measure::read_measures(results[d].folder / "measures.txt", deck.job.name, deck.expected);
    ArcTables& entry = tables.arcs[deck.arc];
    Matrix& delay = output_edge == Edge::rise ? entry.cell_rise : entry.cell_fall;
    Matrix& transition = output_edge == Edge::rise ? entry.rise_transition : entry.fall_transition;
    const double initial_level = output_edge == Edge::rise ? 0.0 : vdd;
    const double final_level = output_edge == Edge::rise ? vdd : 0.0;

    for (std::size_t k = 0; k < loads; ++k) {
      const std::string index = "_" + std::to_string(k);

      // Levels at both ends: a run that starts or ends away from its rail measured the wrong event.
      const double initial = measures.at("initial" + index);
      const double final = measures.at("final" + index);
      if (std::fabs(initial - initial_level) > 0.1 * vdd || std::fabs(final - final_level) > 0.1 * vdd)
        throw CellError("deck " + deck.job.name + ": output at load " + std::to_string(k) + " runs from " +
                        std::to_string(initial) + " V to " + std::to_string(final) + " V, not from rail to rail");

      const double slew = measures.at("slew" + index);
      if (!(slew > 0)) throw CellError("deck " + deck.job.name + ": output slew at load " + std::to_string(k) +
                                       " is not positive");
      delay[deck.slew][k] = measures.at("delay" + index) / header.seconds_per_time_unit;
      transition[deck.slew][k] = slew / header.slew_derate / header.seconds_per_time_unit;
    }
  }
  return tables;
}

Tables characterise(run::Pool& pool, const kit::Paths& paths, const std::string& cell, const CardMap& cards,
                    const ModelFiles& files, const std::string& corner) {
  const Setup setup = prepare(paths, cell, cards, corner);
  const std::vector<Deck> decks = plan_decks(setup, files);
  std::vector<run::Job> jobs;
  for (const Deck& deck : decks) jobs.push_back(deck.job);

  // PIN CAPACITANCE
  // The Table I charges need the eracm cards; the kit's cards give the charge drawn from the pin's source.
  const bool table_i = !files.card_library.empty();
  const std::vector<PinDeck> pin_decks =
      plan_pin_decks(setup, files, table_i ? Measurement::charges : Measurement::source);
  std::vector<run::Job> pin_jobs;
  for (const PinDeck& deck : pin_decks) pin_jobs.push_back(deck.job);

  const int simulations = pool.simulations();
  const int retries = pool.retries();
  const std::vector<run::Result> results = pool.run(jobs);
  const int arc_simulations = pool.simulations() - simulations;
  const std::vector<run::Result> pin_results = pool.run(pin_jobs);

  Tables tables = assemble(setup, files, decks, results);
  tables.states = assemble_states(setup, table_i ? cell_cards(setup, files) : Cards{}, pin_decks, pin_results);
  tables.capacitance = pin_capacitances(setup.function, tables.states, liberty_definition);
  check_tables(tables);

  const auto cached = [](const run::Result& result) { return result.cached; };
  tables.counts.decks = static_cast<int>(decks.size() + pin_decks.size());
  tables.counts.cached = static_cast<int>(std::count_if(results.begin(), results.end(), cached) +
                                          std::count_if(pin_results.begin(), pin_results.end(), cached));
  tables.counts.retries = pool.retries() - retries;
  tables.counts.transients = arc_simulations * static_cast<int>(setup.grid.load.size()) +
                             (pool.simulations() - simulations - arc_simulations);
  return tables;
}

}  // namespace eracm::cell
