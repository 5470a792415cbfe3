#include "report/histograms.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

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

GridComparison compare_folders(const std::filesystem::path& ours, const std::filesystem::path& reference) {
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

  std::vector<GridEntry> entries;
  std::vector<std::string> commands, reference_commands;
  for (const auto& name : our_names) {
    if (!std::binary_search(reference_names.begin(), reference_names.end(), name)) {
      throw ReportError((ours / name).string() + ": no reference file " + (reference / name).string());
    }
    const auto our_library = liberty::read_library(ours / name);
    const auto reference_library = liberty::read_library(reference / name);

    // A swapped pair of folders would compare the model with itself.
    if (our_library.cards.rfind("eracm_", 0) != 0) {
      throw ReportError(our_library.source + ": names the cards '" + our_library.cards + "', not eracm cards");
    }
    if (reference_library.cards.empty() || reference_library.cards.find("eracm_") != std::string::npos) {
      throw ReportError(reference_library.source + ": names the cards '" + reference_library.cards +
                        "', not the kit's BSIM-CMG cards");
    }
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
ArcsComparison compare_arcs(const std::vector<ArcsItem>& items, const std::string& source) {
  ArcsComparison comparison;
  comparison.source = source;
  comparison.items = items.size();
  std::map<std::pair<kit::Flavour, Kind>, std::vector<const ArcsItem*>> by_group;
  for (const auto& item : items) {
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
  if (!comparison.timed) throw ReportError(source + ": the arcs check holds no delay or slew item");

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
      group.histogram = histogram_of(percents, bin_percent, source + " " + kit::suffix(flavour) + " " + kind_name(kind));
      group.worst = *found->second[group.histogram.worst_at];
      comparison.groups.push_back(group);
    }
  }
  return comparison;
}

}  // namespace eracm::report
