#include "report/histograms.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "fit/fit.h"

namespace eracm::report {

namespace {

const std::vector<kit::Flavour>& flavours() {
  static const std::vector<kit::Flavour> all = {kit::Flavour::R, kit::Flavour::L, kit::Flavour::SL};
  return all;
}

double signed_error(double ours, double reference) {
  const double size = entry_error(ours, reference);
  return ours < reference ? -size : size;
}

std::string file_name(const std::string& source) { return std::filesystem::path(source).filename().string(); }

}  // namespace

// HISTOGRAM
long bin_of(double value, double width) {
  long bin = static_cast<long>(std::floor(value / width));
  // The quotient can round across an edge, so the bin is settled on the products.
  if (static_cast<double>(bin + 1) * width <= value) ++bin;
  if (static_cast<double>(bin) * width > value) --bin;
  return bin;
}

std::size_t Histogram::count(long bin) const {
  const auto found = counts.find(bin);
  return found == counts.end() ? 0 : found->second;
}

long Histogram::first() const {
  if (counts.empty()) throw ReportError("the first bin of an empty histogram");
  return counts.begin()->first;
}

long Histogram::last() const {
  if (counts.empty()) throw ReportError("the last bin of an empty histogram");
  return counts.rbegin()->first;
}

Histogram histogram_of(const std::vector<double>& values, double width, const std::string& what) {
  if (values.empty()) throw ReportError(what + ": a histogram of no values");
  if (!(width > 0) || !std::isfinite(width)) throw ReportError(what + ": the bin width must be positive");

  Histogram histogram;
  histogram.width = width;
  histogram.entries = values.size();
  std::vector<double> sizes;
  for (std::size_t at = 0; at < values.size(); ++at) {
    const double value = values[at];
    if (!std::isfinite(value)) throw ReportError(what + ": value " + std::to_string(at + 1) + " is not finite");
    if (std::fabs(value) > std::fabs(histogram.worst)) {
      histogram.worst = value;
      histogram.worst_at = at;
    }
    ++histogram.counts[bin_of(value, width)];
    sizes.push_back(std::fabs(value));
  }
  histogram.median = median_of(sizes, what);
  return histogram;
}

// BOUND
bool misses_bound(double ours_ps, double reference_ps) {
  const double difference = std::fabs(ours_ps - reference_ps);
  return difference > bound_ps && difference > bound_fraction * std::fabs(reference_ps);
}

Kind kind_of_table(const std::string& table) {
  if (table == "cell_rise" || table == "cell_fall") return Kind::delay;
  if (table == "rise_transition" || table == "fall_transition") return Kind::slew;
  throw ReportError("table " + table + " is neither a delay nor a slew table");
}

std::string kind_name(Kind kind) { return kind == Kind::delay ? "delay" : "slew"; }

// FULL GRID
std::string GridEntry::arc() const {
  return related_pin + " to " + pin + (when.empty() ? "" : " when " + when);
}

std::vector<GridEntry> compare_libraries(const liberty::ReadLibrary& ours, const liberty::ReadLibrary& reference) {
  const std::string pair = ours.source + " against " + reference.source;
  auto differ = [&](const std::string& what) { throw ReportError(pair + ": " + what); };

  std::vector<GridEntry> entries;
  if (ours.cells.size() != reference.cells.size()) differ("the files hold different cells");
  for (std::size_t c = 0; c < ours.cells.size(); ++c) {
    const auto& cell = ours.cells[c];
    const auto& other = reference.cells[c];
    if (cell.name != other.name) differ("cell " + cell.name + " where the reference has " + other.name);
    if (cell.pins.size() != other.pins.size()) differ("cell " + cell.name + " has other pins");

    for (std::size_t p = 0; p < cell.pins.size(); ++p) {
      const auto& pin = cell.pins[p];
      const auto& other_pin = other.pins[p];
      if (pin.name != other_pin.name) differ("pin " + pin.name + " where the reference has " + other_pin.name);
      if (pin.arcs.size() != other_pin.arcs.size()) {
        differ("pin " + pin.name + " has " + std::to_string(pin.arcs.size()) + " timing groups, the reference " +
               std::to_string(other_pin.arcs.size()));
      }

      for (std::size_t a = 0; a < pin.arcs.size(); ++a) {
        const auto& arc = pin.arcs[a];
        const auto& other_arc = other_pin.arcs[a];
        const std::string label = "the timing group of line " + std::to_string(arc.line) + " (reference line " +
                                  std::to_string(other_arc.line) + ")";
        if (arc.related_pin != other_arc.related_pin || arc.when != other_arc.when ||
            arc.timing_sense != other_arc.timing_sense || arc.timing_type != other_arc.timing_type) {
          differ(label + " differs in related_pin, when, timing_sense or timing_type");
        }
        if (arc.tables.size() != other_arc.tables.size()) differ(label + " holds other tables");

        for (std::size_t t = 0; t < arc.tables.size(); ++t) {
          const auto& table = arc.tables[t];
          const auto& other_table = other_arc.tables[t];
          if (table.name != other_table.name) differ(label + " holds other tables");
          if (table.index_1 != other_table.index_1 || table.index_2 != other_table.index_2) {
            differ("table " + table.name + " of line " + std::to_string(table.line) + " has other indices");
          }
          for (std::size_t i = 0; i < table.index_1.size(); ++i) {
            for (std::size_t j = 0; j < table.index_2.size(); ++j) {
              GridEntry entry;
              entry.file = file_name(ours.source);
              entry.cell = cell.name;
              entry.pin = pin.name;
              entry.related_pin = arc.related_pin;
              entry.when = arc.when;
              entry.table = table.name;
              entry.row = i;
              entry.column = j;
              entry.slew = table.index_1[i];
              entry.load = table.index_2[j];
              entry.ours = table.values[i][j];
              entry.reference = other_table.values[i][j];
              entry.error = signed_error(entry.ours, entry.reference);
              entries.push_back(entry);
            }
          }
        }
      }
    }
  }
  if (entries.empty()) differ("no timing table to compare");
  return entries;
}

GridComparison summarise_grid(std::vector<GridEntry> entries) {
  GridComparison comparison;
  if (entries.empty()) throw ReportError("no table entry to summarise");

  // GROUPS
  std::map<std::pair<kit::Flavour, Kind>, std::vector<const GridEntry*>> by_group;
  std::map<std::string, std::vector<const GridEntry*>> by_cell;
  for (const auto& entry : entries) {
    kit::Flavour flavour;
    try {
      flavour = kit::flavour_of_cell(entry.cell);
    } catch (const kit::KitError&) {
      throw ReportError(entry.file + ": cell " + entry.cell + " has no _ASAP7_75t_R, _L or _SL ending");
    }
    by_group[{flavour, kind_of_table(entry.table)}].push_back(&entry);
    by_cell[entry.cell].push_back(&entry);
  }

  auto histogram = [](const std::vector<const GridEntry*>& members, const std::string& what) {
    std::vector<double> percents;
    for (const auto* entry : members) percents.push_back(100 * entry->error);
    return histogram_of(percents, bin_percent, what);
  };

  for (const auto flavour : flavours()) {
    for (const auto kind : {Kind::delay, Kind::slew}) {
      const auto found = by_group.find({flavour, kind});
      if (found == by_group.end()) continue;
      GridGroup group;
      group.flavour = flavour;
      group.kind = kind;
      std::set<std::string> cells;
      for (const auto* entry : found->second) cells.insert(entry->cell);
      group.cells = cells.size();
      group.histogram = histogram(found->second, kit::suffix(flavour) + " " + kind_name(kind));
      group.worst = *found->second[group.histogram.worst_at];
      comparison.groups.push_back(group);
    }
  }

  // FLAVOURS
  for (const auto flavour : flavours()) {
    std::vector<const GridEntry*> members;
    for (const auto kind : {Kind::delay, Kind::slew}) {
      const auto found = by_group.find({flavour, kind});
      if (found != by_group.end()) members.insert(members.end(), found->second.begin(), found->second.end());
    }
    if (members.empty()) continue;
    std::sort(members.begin(), members.end());  // file order, as the entries lie in one vector
    GridFlavour pooled;
    pooled.flavour = flavour;
    std::set<std::string> cells;
    for (const auto* entry : members) cells.insert(entry->cell);
    pooled.cells = cells.size();
    pooled.histogram = histogram(members, kit::suffix(flavour));
    pooled.worst = *members[pooled.histogram.worst_at];
    comparison.flavours.push_back(pooled);
  }

  // CELLS
  for (const auto& [name, members] : by_cell) {
    std::vector<const GridEntry*> delay, slew;
    for (const auto* entry : members) (kind_of_table(entry->table) == Kind::delay ? delay : slew).push_back(entry);
    GridCell cell;
    cell.cell = name;
    if (!delay.empty()) {
      cell.delay = histogram(delay, name + " delay");
      cell.worst_delay = *delay[cell.delay.worst_at];
    }
    if (!slew.empty()) {
      cell.slew = histogram(slew, name + " slew");
      cell.worst_slew = *slew[cell.slew.worst_at];
    }
    comparison.cells.push_back(cell);
  }

  for (const auto& entry : entries) {
    if (misses_bound(entry.ours, entry.reference)) comparison.misses.push_back(entry);
  }
  comparison.entries = std::move(entries);
  return comparison;
}

NominalFigures nominal_figures(const std::string& text, const std::string& source) {
  const auto outline = liberty::outline_library(text, source);
  auto figure = [&](const std::string& name) {
    const liberty::LibraryStatement* found = nullptr;
    for (const auto& statement : outline.statements) {
      if (statement.name != name || statement.group) continue;
      if (found) throw ReportError(source + ":" + std::to_string(statement.line) + ": " + name + " is repeated");
      found = &statement;
    }
    if (!found) throw ReportError(source + ": the library group has no " + name);
    const std::string& word = found->argument;
    char* end = nullptr;
    const double value = std::strtod(word.c_str(), &end);
    if (word.empty() || end != word.c_str() + word.size() || !std::isfinite(value)) {
      throw ReportError(source + ":" + std::to_string(found->line) + ": " + name + " '" + word + "' is not a number");
    }
    return value;
  };
  return {figure("nom_voltage"), figure("nom_temperature")};
}

GridComparison compare_folders(const std::filesystem::path& ours, const std::filesystem::path& reference,
                               const LibraryCorner& corner) {
  namespace fs = std::filesystem;
  auto libraries = [](const fs::path& folder, const std::string& what) {
    if (!fs::is_directory(folder)) throw ReportError(folder.string() + ": the " + what + " folder does not exist");
    std::vector<std::string> names;
    for (const auto& item : fs::directory_iterator(folder)) {
      if (item.is_regular_file() && item.path().extension() == ".lib") names.push_back(item.path().filename().string());
    }
    std::sort(names.begin(), names.end());
    if (names.empty()) throw ReportError(folder.string() + ": no .lib file in the " + what + " folder");
    return names;
  };
  const auto our_names = libraries(ours, "Liberty");
  const auto reference_names = libraries(reference, "reference Liberty");

  auto add_command = [](std::vector<std::string>& commands, const liberty::ReadLibrary& library) {
    if (library.command.empty()) throw ReportError(library.source + ": the file names no generating command");
    if (std::find(commands.begin(), commands.end(), library.command) == commands.end()) {
      commands.push_back(library.command);
    }
  };

  struct Read {
    liberty::ReadLibrary library;
    NominalFigures figures;
  };
  auto read = [](const fs::path& file) {
    std::ifstream stream(file, std::ios::binary);
    if (!stream) throw ReportError(file.string() + ": cannot read the Liberty file");
    std::ostringstream text;
    text << stream.rdbuf();
    return Read{liberty::parse_library(text.str(), file.string()), nominal_figures(text.str(), file.string())};
  };

  // A file of another corner would compare figures of two supplies or temperatures.
  auto check_corner = [&](const Read& file, const std::string& source_wanted) {
    if (file.library.card_source != source_wanted) {
      throw ReportError(file.library.source + ": names the card source '" + file.library.card_source + "', not " +
                        source_wanted + " of corner " + corner.name);
    }
    if (std::fabs(file.figures.nom_voltage - corner.nom_voltage) > 1e-9 ||
        std::fabs(file.figures.nom_temperature - corner.nom_temperature) > 1e-9) {
      std::ostringstream message;
      message << file.library.source << ": nom_voltage " << file.figures.nom_voltage << " V and nom_temperature "
              << file.figures.nom_temperature << " C, where corner " << corner.name << " has " << corner.nom_voltage
              << " V and " << corner.nom_temperature << " C";
      throw ReportError(message.str());
    }
  };

  std::vector<GridEntry> entries;
  std::vector<std::string> commands, reference_commands;
  for (const auto& name : our_names) {
    if (!std::binary_search(reference_names.begin(), reference_names.end(), name)) {
      throw ReportError((ours / name).string() + ": no reference file " + (reference / name).string());
    }
    const Read our_file = read(ours / name);
    const Read reference_file = read(reference / name);
    const auto& our_library = our_file.library;
    const auto& reference_library = reference_file.library;

    // A swapped pair of folders would compare the model with itself.
    if (our_library.cards.rfind("eracm_", 0) != 0) {
      throw ReportError(our_library.source + ": names the cards '" + our_library.cards + "', not eracm cards");
    }
    if (reference_library.cards.empty() || reference_library.cards.find("eracm_") != std::string::npos) {
      throw ReportError(reference_library.source + ": names the cards '" + reference_library.cards +
                        "', not the kit's BSIM-CMG cards");
    }
    check_corner(our_file, corner.card_source);
    check_corner(reference_file, corner.reference_source);
    add_command(commands, our_library);
    add_command(reference_commands, reference_library);

    const auto found = compare_libraries(our_library, reference_library);
    entries.insert(entries.end(), found.begin(), found.end());
  }

  GridComparison comparison = summarise_grid(std::move(entries));
  comparison.files = our_names;
  for (const auto& name : reference_names) {
    if (!std::binary_search(our_names.begin(), our_names.end(), name)) comparison.reference_only.push_back(name);
  }
  comparison.commands = commands;
  comparison.reference_commands = reference_commands;
  return comparison;
}

// KIT
KitComparison compare_kit(const std::string& text, const std::string& source) {
  KitComparison comparison;
  comparison.source = source;
  comparison.medians = parse_kit_medians(text, source);
  comparison.entries = comparison.medians.rows;

  std::map<std::pair<kit::Flavour, Kind>, std::vector<const KitEntry*>> by_group;
  for (const auto& entry : comparison.entries) {
    by_group[{kit::flavour_of_cell(entry.cell), kind_of_table(entry.table)}].push_back(&entry);
  }
  for (const auto flavour : flavours()) {
    for (const auto kind : {Kind::delay, Kind::slew}) {
      const auto found = by_group.find({flavour, kind});
      if (found == by_group.end()) continue;
      KitGroup group;
      group.flavour = flavour;
      group.kind = kind;
      std::set<std::string> cells;
      std::vector<double> percents;
      for (const auto* entry : found->second) {
        cells.insert(entry->cell);
        percents.push_back(100 * signed_error(entry->own_ps, entry->kit_ps));
      }
      group.cells = cells.size();
      group.histogram = histogram_of(percents, bin_percent, source + " " + kit::suffix(flavour) + " " + kind_name(kind));
      group.worst = *found->second[group.histogram.worst_at];
      comparison.groups.push_back(group);
    }
  }
  return comparison;
}

KitComparison read_kit_comparison(const std::filesystem::path& csv) {
  std::ifstream stream(csv, std::ios::binary);
  if (!stream) throw ReportError(csv.string() + ": cannot read the kit comparison");
  std::ostringstream text;
  text << stream.rdbuf();
  return compare_kit(text.str(), csv.string());
}

// ARCS ITEMS
ArcsComparison compare_arcs(const std::vector<ArcsItem>& items, const std::string& source, const std::string& corner) {
  ArcsComparison comparison;
  comparison.source = source;
  comparison.corner = corner;
  const auto& known = kit::corner_names();
  std::map<std::pair<kit::Flavour, Kind>, std::vector<const ArcsItem*>> by_group;
  for (const auto& item : items) {
    if (std::find(known.begin(), known.end(), item.corner) == known.end()) {
      throw ReportError(source + ": item " + item.name + " names the corner '" + item.corner +
                        "', which is not tt, ff or ss");
    }
    if (item.corner != corner) continue;
    ++comparison.items;
    if (!item.timed()) continue;
    kit::Flavour flavour;
    try {
      flavour = kit::flavour_of_cell(item.cell);
    } catch (const kit::KitError&) {
      throw ReportError(source + ": item " + item.name + " names a cell without a flavour ending");
    }
    by_group[{flavour, item.kind == "delay" ? Kind::delay : Kind::slew}].push_back(&item);
    ++comparison.timed;
  }
  if (!comparison.timed) {
    throw ReportError(source + ": the arcs check holds no delay or slew item of corner " + corner);
  }

  for (const auto flavour : flavours()) {
    for (const auto kind : {Kind::delay, Kind::slew}) {
      const auto found = by_group.find({flavour, kind});
      if (found == by_group.end()) continue;
      ArcsGroup group;
      group.flavour = flavour;
      group.kind = kind;
      std::vector<double> percents;
      for (const auto* item : found->second) {
        group.passed += item->passed;
        percents.push_back(100 * signed_error(item->table_ps, item->ngspice_max_ps));
      }
      group.histogram = histogram_of(percents, bin_percent,
                                     source + " " + corner + " " + kit::suffix(flavour) + " " + kind_name(kind));
      group.worst = *found->second[group.histogram.worst_at];
      comparison.groups.push_back(group);
    }
  }
  return comparison;
}

// CORNERS
std::vector<std::string> parse_corners(const std::string& list) {
  std::istringstream words(list);
  std::vector<std::string> corners;
  for (std::string word; words >> word;) {
    std::string corner;
    try {
      corner = kit::corner_name(word);
    } catch (const kit::KitError& error) {
      throw ReportError(std::string("--corners: ") + error.what());
    }
    if (std::find(corners.begin(), corners.end(), corner) != corners.end()) {
      throw ReportError("--corners: corner " + corner + " is named twice");
    }
    corners.push_back(corner);
  }
  if (corners.empty()) throw ReportError("--corners names no corner");
  return corners;
}

void check_device_deck(const std::string& text, const std::string& deck, const kit::Corner& corner,
                       const std::filesystem::path& card_file) {
  const std::string where = "deck " + deck + " of corner " + corner.name;
  std::vector<std::string> cards;
  std::vector<std::string> temperatures;
  std::istringstream lines(text);
  for (std::string line; std::getline(lines, line);) {
    std::istringstream words(line);
    std::string command, argument;
    words >> command >> argument;
    std::transform(command.begin(), command.end(), command.begin(), [](unsigned char c) { return std::tolower(c); });
    if (command == ".temp") temperatures.push_back(argument);
    if ((command == ".include" || command == ".inc") && std::filesystem::path(argument).extension() == ".pm") {
      cards.push_back(argument);
    }
  }

  if (cards.empty()) throw ReportError(where + ": includes no card file");
  for (const auto& card : cards) {
    if (card != card_file.string()) {
      throw ReportError(where + ": includes " + card + ", not the corner's card file " + card_file.string());
    }
  }

  std::ostringstream wanted;
  wanted << corner.nom_temperature << " C";
  if (temperatures.empty()) throw ReportError(where + ": has no .temp line, where the corner is at " + wanted.str());
  if (temperatures.size() > 1) {
    throw ReportError(where + ": has " + std::to_string(temperatures.size()) + " .temp lines");
  }
  char* end = nullptr;
  const double value = std::strtod(temperatures.front().c_str(), &end);
  if (temperatures.front().empty() || end != temperatures.front().c_str() + temperatures.front().size() ||
      !std::isfinite(value)) {
    throw ReportError(where + ": .temp '" + temperatures.front() + "' is not a number");
  }
  if (std::fabs(value - corner.nom_temperature) > 1e-9) {
    throw ReportError(where + ": runs at .temp " + temperatures.front() + ", where the corner is at " + wanted.str());
  }
}

double grid_step(const std::vector<double>& values, const std::string& what) {
  std::vector<double> sorted = values;
  std::sort(sorted.begin(), sorted.end());
  sorted.erase(std::unique(sorted.begin(), sorted.end()), sorted.end());
  if (sorted.size() < 2) throw ReportError(what + ": fewer than two distinct values, so no grid step");
  double step = sorted[1] - sorted[0];
  for (std::size_t at = 2; at < sorted.size(); ++at) step = std::min(step, sorted[at] - sorted[at - 1]);
  return step;
}

// SUMMARY OVER CORNERS
std::vector<std::string> worst_corners(const std::vector<CornerFigure>& figures, const std::string& what) {
  if (figures.empty()) throw ReportError(what + ": no corner to compare");
  double greatest = 0;
  for (const auto& figure : figures) {
    if (!std::isfinite(figure.value)) {
      throw ReportError(what + ": the figure of corner " + figure.corner + " is not finite");
    }
    greatest = std::max(greatest, std::fabs(figure.value));
  }
  std::vector<std::string> worst;
  for (const auto& figure : figures) {
    if (std::fabs(figure.value) == greatest) worst.push_back(figure.corner);
  }
  return worst;
}

std::vector<SummaryRow> summarise_corners(const std::vector<CornerReport>& corners) {
  if (corners.empty()) throw ReportError("a summary over no corner");
  std::vector<SummaryRow> rows;
  for (const auto flavour : flavours()) {
    SummaryRow median{flavour, "full grid median", {}, {}, {}};
    SummaryRow worst{flavour, "full grid worst", {}, {}, {}};
    SummaryRow kit_median{flavour, "kit median", {}, {}, {}};
    for (const auto& corner : corners) {
      const std::string& name = corner.corner.name;
      const auto grid = std::find_if(corner.grid.flavours.begin(), corner.grid.flavours.end(),
                                     [&](const GridFlavour& pooled) { return pooled.flavour == flavour; });
      const auto kit = std::find_if(corner.kit.medians.flavours.begin(), corner.kit.medians.flavours.end(),
                                    [&](const FlavourMedian& pooled) { return pooled.flavour == flavour; });
      if (grid != corner.grid.flavours.end()) {
        median.figures.push_back({name, grid->histogram.median});
        worst.figures.push_back({name, grid->histogram.worst});
      } else {
        median.absent.push_back(name);
        worst.absent.push_back(name);
      }
      if (kit != corner.kit.medians.flavours.end()) {
        kit_median.figures.push_back({name, 100 * kit->median});
      } else {
        kit_median.absent.push_back(name);
      }
    }
    for (auto* row : {&median, &worst, &kit_median}) {
      if (row->figures.empty()) continue;
      row->worst = worst_corners(row->figures, kit::suffix(flavour) + " " + row->figure);
      rows.push_back(*row);
    }
  }
  if (rows.empty()) throw ReportError("no flavour has a figure at any corner");
  return rows;
}

// CORNER INPUTS
CornerInputs corner_inputs(const ReportInputs& inputs, const std::string& corner) {
  CornerInputs result;
  result.corner = corner;
  result.liberty = inputs.liberty / corner;
  result.reference_liberty = inputs.reference_liberty / corner;
  result.kit_comparison = inputs.kit_comparisons / ("reference." + corner + ".csv");
  result.models = inputs.models / corner;
  for (const auto flavour : flavours()) {
    const auto pair = kit::fitted_cards(flavour);
    for (const auto& card : {pair.nmos, pair.pmos}) {
      result.parameter_files.push_back(result.models / fit::parameter_file_name(card));
    }
  }
  result.plots = inputs.plots / corner;
  return result;
}

void check_corner_inputs(const CornerInputs& inputs) {
  namespace fs = std::filesystem;
  auto need = [&](const fs::path& path, bool folder, const std::string& what) {
    std::error_code status;
    const bool there = folder ? fs::is_directory(path, status) : fs::is_regular_file(path, status);
    if (!there) {
      throw ReportError("corner " + inputs.corner + ": " + path.string() + " does not exist (" + what + ")");
    }
  };
  need(inputs.liberty, true, "our Liberty files");
  need(inputs.reference_liberty, true, "the BSIM-CMG reference Liberty files");
  need(inputs.kit_comparison, false, "the sign-off's comparison with the kit's tables");
  need(inputs.models, true, "the parameter files");
  for (const auto& file : inputs.parameter_files) need(file, false, "a parameter file");
}

}  // namespace eracm::report
