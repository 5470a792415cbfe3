#include "report/median.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

namespace eracm::report {

namespace {

const std::vector<std::string> columns = {"cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"};
const std::set<std::string> judged_tables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const std::set<std::string> constraint_tables = {"rise_constraint", "fall_constraint"};
const std::string bound_key = "reference_plain_pct";
constexpr double error_floor_ps = 1e-3;  // 1e-15 s

[[noreturn]] void fail(const std::string& source, std::size_t line, const std::string& complaint) {
  throw MedianError(source + (line ? ":" + std::to_string(line) : "") + ": " + complaint);
}

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

// The trimmed text of a line counted from 1, empty past the end.
std::string line_text(const std::string& text, std::size_t line) {
  std::istringstream lines(text);
  std::string content;
  for (std::size_t number = 1; std::getline(lines, content); ++number) {
    if (number == line) return trim(content);
  }
  return "";
}

// "a string", "an integer"
std::string type_name(const toml::node& node) {
  std::ostringstream name;
  name << node.type();
  const std::string text = name.str();
  return (text.find_first_of("aeiou") == 0 ? "an " : "a ") + text;
}

std::string slurp(const std::filesystem::path& path, const std::string& what) {
  std::ifstream file(path, std::ios::binary);
  if (!file) fail(path.string(), 0, "cannot read the " + what);
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

// CSV FIELDS
// The sign-off writes with Python's csv module, which quotes a field holding a comma or a quote and ends
// lines with CR LF. A field never spans lines here, so an unclosed quote is garbled.
std::vector<std::string> split_csv(const std::string& line, const std::string& source, std::size_t number) {
  std::vector<std::string> fields;
  std::string field;
  std::size_t at = 0;
  while (true) {
    field.clear();
    if (at < line.size() && line[at] == '"') {
      ++at;
      while (true) {
        if (at >= line.size()) fail(source, number, "unclosed quote");
        if (line[at] == '"') {
          if (at + 1 < line.size() && line[at + 1] == '"') {
            field += '"';
            at += 2;
            continue;
          }
          ++at;
          break;
        }
        field += line[at++];
      }
      if (at < line.size() && line[at] != ',') fail(source, number, "text after a closing quote");
    } else {
      while (at < line.size() && line[at] != ',') {
        if (line[at] == '"') fail(source, number, "quote inside an unquoted field");
        field += line[at++];
      }
    }
    fields.push_back(field);
    if (at >= line.size()) break;
    ++at;
  }
  return fields;
}

double parse_time(const std::string& word, const std::string& column, const std::string& source, std::size_t line) {
  if (word.empty()) fail(source, line, column + " is empty");
  errno = 0;
  char* end = nullptr;
  const double value = std::strtod(word.c_str(), &end);
  if (end != word.c_str() + word.size() || errno == ERANGE || !std::isfinite(value)) {
    fail(source, line, column + " '" + word + "' is not a finite number");
  }
  return value;
}

kit::Flavour flavour_of(const std::string& cell, const std::string& source, std::size_t line) {
  try {
    return kit::flavour_of_cell(cell);
  } catch (const kit::KitError&) {
    fail(source, line, "cell " + cell + " has no _ASAP7_75t_R, _L or _SL ending");
  }
}

}  // namespace

// ERRORS AND MEDIANS
double entry_error(double own_ps, double kit_ps) {
  return std::abs(own_ps - kit_ps) / std::max(std::abs(kit_ps), error_floor_ps);
}

double median_of(std::vector<double> values, const std::string& source) {
  if (values.empty()) fail(source, 0, "median of no entries");
  std::sort(values.begin(), values.end());
  const std::size_t middle = values.size() / 2;
  if (values.size() % 2) return values[middle];
  return 0.5 * (values[middle - 1] + values[middle]);
}

// CSV
KitMedians parse_kit_medians(const std::string& text, const std::string& source) {
  std::istringstream lines(text);
  std::string line;
  std::size_t number = 0;

  // HEADER
  std::map<std::string, std::size_t> position;
  std::size_t width = 0;
  if (!std::getline(lines, line)) fail(source, 1, "no header line");
  ++number;
  if (!line.empty() && line.back() == '\r') line.pop_back();
  const auto header = split_csv(line, source, number);
  width = header.size();
  for (std::size_t at = 0; at < header.size(); ++at) {
    if (!position.emplace(header[at], at).second) fail(source, number, "column " + header[at] + " is repeated");
  }
  for (const auto& column : columns) {
    if (!position.count(column)) fail(source, number, "no column " + column);
  }

  // ROWS
  KitMedians medians;
  medians.source = source;
  std::map<std::string, std::vector<KitEntry>> by_cell;
  std::map<kit::Flavour, std::vector<KitEntry>> by_flavour;
  std::size_t rows = 0;
  while (std::getline(lines, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    const auto fields = split_csv(line, source, number);
    if (fields.size() != width) {
      fail(source, number, std::to_string(fields.size()) + " fields where the header has " + std::to_string(width));
    }
    auto field = [&](const std::string& column) { return fields[position.at(column)]; };
    ++rows;

    KitEntry entry;
    entry.line = number;
    entry.cell = field("cell");
    entry.arc = field("arc");
    entry.timing_type = field("timing_type");
    entry.table = field("table");
    entry.index = field("index");
    for (const auto& column : {"cell", "arc", "table", "index"}) {
      if (field(column).empty()) fail(source, number, std::string(column) + " is empty");
    }
    const kit::Flavour flavour = flavour_of(entry.cell, source, number);
    entry.own_ps = parse_time(field("own_ps"), "own_ps", source, number);
    entry.kit_ps = parse_time(field("kit_ps"), "kit_ps", source, number);
    entry.error = entry_error(entry.own_ps, entry.kit_ps);

    if (constraint_tables.count(entry.table)) {
      ++medians.constraints;
      continue;
    }
    if (!judged_tables.count(entry.table)) fail(source, number, "unknown table " + entry.table);
    medians.rows.push_back(entry);
    by_cell[entry.cell].push_back(entry);
    by_flavour[flavour].push_back(entry);
  }
  if (rows == 0) fail(source, number, "the table has no entry");
  if (by_cell.empty()) fail(source, number, "the table has no delay or slew entry");

  // PER CELL
  std::vector<double> every;
  for (const auto& [cell, entries] : by_cell) {
    CellMedian result;
    result.cell = cell;
    result.entries = entries.size();
    std::vector<double> errors;
    result.worst = entries.front();
    for (const auto& entry : entries) {
      errors.push_back(entry.error);
      if (entry.error > result.worst.error) result.worst = entry;
    }
    result.median = median_of(errors, source);
    every.insert(every.end(), errors.begin(), errors.end());
    medians.cells.push_back(result);
  }

  // PER FLAVOUR
  for (const auto& [flavour, entries] : by_flavour) {
    FlavourMedian result;
    result.flavour = flavour;
    result.entries = entries.size();
    std::set<std::string> names;
    std::vector<double> errors;
    result.worst = entries.front();
    for (const auto& entry : entries) {
      names.insert(entry.cell);
      errors.push_back(entry.error);
      if (entry.error > result.worst.error) result.worst = entry;
    }
    result.cells = names.size();
    result.median = median_of(errors, source);
    medians.flavours.push_back(result);
  }

  medians.entries = every.size();
  medians.overall = median_of(every, source);
  return medians;
}

KitMedians read_kit_medians(const std::filesystem::path& csv) {
  return parse_kit_medians(slurp(csv, "kit comparison"), csv.string());
}

// LIMITS
double parse_reference_bound(const std::string& text, const std::string& source) {
  toml::table root;
  try {
    root = toml::parse(text, source);
  } catch (const toml::parse_error& error) {
    std::string description(error.description());
    if (!description.empty()) description[0] = static_cast<char>(std::tolower(static_cast<unsigned char>(description[0])));
    const std::size_t line = error.source().begin.line;
    const std::string content = line_text(text, line);
    fail(source, line, "not TOML, " + description + (content.empty() ? "" : ", in '" + content + "'"));
  }

  const toml::node* section = root.get("limits");
  if (!section) {
    fail(source, 0, std::string("no [limits] section") + (root.contains("include") ? ", and its include key is not followed" : ""));
  }
  if (!section->is_table()) fail(source, section->source().begin.line, "limits is " + type_name(*section) + ", not a table");
  const toml::node* entry = section->as_table()->get(bound_key);
  if (!entry) fail(source, 0, "no " + bound_key + " under [limits]");

  const std::size_t line = entry->source().begin.line;
  if (!entry->is_number()) fail(source, line, bound_key + " is " + type_name(*entry) + ", not a number");
  const double bound = entry->value<double>().value();
  if (!std::isfinite(bound) || bound <= 0) {
    std::ostringstream value;
    value << bound;
    fail(source, line, bound_key + " '" + value.str() + "' is not a positive number");
  }
  return bound;
}

double read_reference_bound(const std::filesystem::path& limits) {
  return parse_reference_bound(slurp(limits, "limits file"), limits.string());
}

// GATE
namespace {

// The first of the greatest medians.
template <typename Group>
const Group& greatest_median(const std::vector<Group>& groups, const std::string& what) {
  if (groups.empty()) throw MedianError("worst " + what + " of no " + what + "s");
  const Group* worst = &groups.front();
  for (const auto& group : groups) {
    if (group.median > worst->median) worst = &group;
  }
  return *worst;
}

}  // namespace

const CellMedian& worst_cell(const std::vector<CellMedian>& cells) { return greatest_median(cells, "cell"); }

const FlavourMedian& worst_flavour(const std::vector<FlavourMedian>& flavours) {
  return greatest_median(flavours, "flavour");
}

MedianGate judge_kit_medians(const KitMedians& medians, double bound_pct, const std::vector<std::string>& configured,
                             const std::string& corner) {
  MedianGate gate;
  gate.source = medians.source;
  try {
    gate.corner = kit::corner_name(corner);
  } catch (const kit::KitError& error) {
    fail(medians.source, 0, error.what());
  }
  gate.bound_pct = bound_pct;
  gate.entries = medians.entries;
  gate.constraints = medians.constraints;
  gate.overall = medians.overall;

  std::map<std::string, CellVerdict> verdicts;
  for (const auto& cell : configured) {
    if (cell.empty()) throw MedianError(medians.source + ": an empty cell name in the configuration");
    verdicts[cell].cell = cell;
  }
  for (const auto& median : medians.cells) {
    auto& verdict = verdicts[median.cell];
    verdict.cell = median.cell;
    verdict.compared = true;
    verdict.median = median;
    verdict.passed = 100 * median.median <= bound_pct;
  }
  for (auto& [cell, verdict] : verdicts) gate.cells.push_back(verdict);

  for (const auto& median : medians.flavours) gate.flavours.push_back({100 * median.median <= bound_pct, median});
  return gate;
}

bool MedianGate::passed() const {
  return !cells.empty() && std::all_of(cells.begin(), cells.end(), [](const CellVerdict& cell) { return cell.passed; }) &&
         std::all_of(flavours.begin(), flavours.end(), [](const FlavourVerdict& flavour) { return flavour.passed; });
}

namespace {

std::string percent(double fraction) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(2) << 100 * fraction;
  return text.str();
}

std::string describe(const KitEntry& entry) {
  std::ostringstream text;
  text << entry.arc << " " << entry.table << " " << entry.index << " (line " << entry.line << "): own "
       << entry.own_ps << " ps, kit " << entry.kit_ps << " ps, " << percent(entry.error) << " %";
  return text.str();
}

std::string flavour_label(kit::Flavour flavour) { return "flavour " + kit::suffix(flavour); }

std::string describe(const FlavourMedian& flavour) {
  return "over " + std::to_string(flavour.cells) + (flavour.cells == 1 ? " cell" : " cells") + ", worst " +
         flavour.worst.cell + " " + describe(flavour.worst);
}

}  // namespace

std::vector<std::string> MedianGate::failures() const {
  std::vector<std::string> lines;
  std::ostringstream bound;
  bound << bound_pct;
  for (const auto& cell : cells) {
    if (cell.passed) continue;
    if (!cell.compared) {
      lines.push_back(cell.cell + " at " + corner + ": no delay or slew entry in " + source +
                      ", so it was not compared");
      continue;
    }
    lines.push_back(cell.cell + " at " + corner + ": median " + percent(cell.median.median) + " % of " +
                    std::to_string(cell.median.entries) + " entries, above " + bound.str() + " %, worst " +
                    describe(cell.median.worst));
  }
  return lines;
}

std::vector<std::string> MedianGate::flavour_failures() const {
  std::vector<std::string> lines;
  std::ostringstream bound;
  bound << bound_pct;
  for (const auto& flavour : flavours) {
    if (flavour.passed) continue;
    lines.push_back(flavour_label(flavour.median.flavour) + " at " + corner + ": median " +
                    percent(flavour.median.median) + " % of " + std::to_string(flavour.median.entries) +
                    " entries, above " + bound.str() + " %, " + describe(flavour.median));
  }
  return lines;
}

// LOG TABLE
void write_kit_medians(const MedianGate& gate, std::ostream& out) {
  std::size_t width = std::string("all cells").size();
  for (const auto& cell : gate.cells) width = std::max(width, cell.cell.size());
  for (const auto& flavour : gate.flavours) width = std::max(width, flavour_label(flavour.median.flavour).size());

  out << "Kit median per cell and flavour at corner " << gate.corner << " of " << gate.source << ", bound "
      << gate.bound_pct << " % (" << bound_key << ")\n\n";
  out << std::left << std::setw(width) << "cell" << "  " << std::right << std::setw(7) << "entries" << "  "
      << std::setw(8) << "median %" << "  " << std::left << std::setw(7) << "verdict" << "  worst entry\n";
  for (const auto& cell : gate.cells) {
    out << std::left << std::setw(width) << cell.cell << "  " << std::right << std::setw(7) << cell.median.entries
        << "  " << std::setw(8) << (cell.compared ? percent(cell.median.median) : "-") << "  " << std::left
        << std::setw(7) << (cell.passed ? "pass" : "FAIL") << "  "
        << (cell.compared ? describe(cell.median.worst) : "not compared") << "\n";
  }
  for (const auto& flavour : gate.flavours) {
    out << std::left << std::setw(width) << flavour_label(flavour.median.flavour) << "  " << std::right << std::setw(7)
        << flavour.median.entries << "  " << std::setw(8) << percent(flavour.median.median) << "  " << std::left
        << std::setw(7) << (flavour.passed ? "pass" : "FAIL") << "  " << describe(flavour.median) << "\n";
  }
  out << std::left << std::setw(width) << "all cells" << "  " << std::right << std::setw(7) << gate.entries << "  "
      << std::setw(8) << percent(gate.overall) << "  " << std::left << std::setw(7) << "-"
      << "  every entry, as the sign-off takes its median, not gated here\n";
  if (gate.constraints) {
    out << "\n" << gate.constraints << (gate.constraints == 1 ? " constraint entry is" : " constraint entries are")
        << " not judged, as the sign-off's median leaves them out.\n";
  }

  const auto failures = gate.failures();
  if (!failures.empty()) {
    out << "\nFailing cells:\n";
    for (const auto& line : failures) out << "  " << line << "\n";
  }
  const auto flavour_failures = gate.flavour_failures();
  if (!flavour_failures.empty()) {
    out << "\nFailing flavours:\n";
    for (const auto& line : flavour_failures) out << "  " << line << "\n";
  }

  out << "\nkit-median: corner " << gate.corner << ": " << (gate.passed() ? "PASS" : "FAIL") << ", " << failures.size()
      << " of " << gate.cells.size() << " cells above " << gate.bound_pct << " % or not compared, " << flavour_failures.size()
      << " of " << gate.flavours.size() << (gate.flavours.size() == 1 ? " flavour" : " flavours") << " above "
      << gate.bound_pct << " %";
  if (!gate.flavours.empty()) {
    std::vector<FlavourMedian> medians;
    for (const auto& flavour : gate.flavours) medians.push_back(flavour.median);
    const auto& worst = worst_flavour(medians);
    out << ", worst " << flavour_label(worst.flavour) << " at " << percent(worst.median) << " %";
  }
  out << "\n";
}

std::string corner_of_kit_csv(const std::filesystem::path& csv, const std::string& option) {
  const std::string name = csv.filename().string();
  const std::string prefix = "reference.", suffix = ".csv";
  std::string named;
  if (name.size() > prefix.size() + suffix.size() && name.rfind(prefix, 0) == 0 &&
      name.compare(name.size() - suffix.size(), suffix.size(), suffix) == 0) {
    named = name.substr(prefix.size(), name.size() - prefix.size() - suffix.size());
  }
  if (named.empty() && option.empty()) {
    fail(csv.string(), 0, "the name is not reference.<corner>.csv, so --corner must name the corner");
  }
  try {
    const std::string from_name = named.empty() ? "" : kit::corner_name(named);
    const std::string from_option = option.empty() ? "" : kit::corner_name(option);
    if (!from_name.empty() && !from_option.empty() && from_name != from_option) {
      fail(csv.string(), 0, "the file is of corner " + from_name + ", and --corner names " + from_option);
    }
    return from_option.empty() ? from_name : from_option;
  } catch (const kit::KitError& error) {
    fail(csv.string(), 0, error.what());
  }
}

int run_kit_median(const std::filesystem::path& csv, const std::filesystem::path& limits,
                   const std::vector<std::string>& configured, const std::string& corner_option, std::ostream& out) {
  const std::string corner = corner_of_kit_csv(csv, corner_option);
  if (configured.empty()) throw MedianError(csv.string() + ": no configured cell to judge at corner " + corner);
  const double bound = read_reference_bound(limits);
  const auto gate = judge_kit_medians(read_kit_medians(csv), bound, configured, corner);
  write_kit_medians(gate, out);
  return gate.passed() ? 0 : 1;
}

}  // namespace eracm::report
