#include "report/signoff_report.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include <nlohmann/json.hpp>

namespace eracm::report {

namespace {

using Json = nlohmann::json;

[[noreturn]] void fail(const std::string& source, const std::string& complaint) {
  throw SignoffReportError(source + ": " + complaint);
}

[[noreturn]] void fail(const std::string& source, std::size_t line, const std::string& complaint) {
  throw SignoffReportError(source + ":" + std::to_string(line) + ": " + complaint);
}

std::string slurp(const std::filesystem::path& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) fail(path.string(), "cannot read the sign-off report");
  std::ostringstream text;
  text << file.rdbuf();
  return text.str();
}

// nlohmann-json counts bytes from 1 and points one past the end when the text stops early. The end of a
// text that closes with a newline belongs to its last line.
std::size_t line_of_byte(const std::string& text, std::size_t byte) {
  const std::size_t position = std::min(byte ? byte - 1 : 0, text.size());
  std::size_t line = 1 + static_cast<std::size_t>(std::count(text.begin(), text.begin() + position, '\n'));
  if (position == text.size() && position > 0 && text.back() == '\n') --line;
  return line;
}

std::string type_phrase(const Json& value) {
  const std::string name = value.type_name();
  return (name.find_first_of("aeiou") == 0 ? "an " : "a ") + name;
}

const Json& member(const Json& object, const std::string& key, const std::string& source, const std::string& where) {
  const auto found = object.find(key);
  if (found == object.end()) fail(source, where + " has no " + key);
  return *found;
}

std::string string_field(const Json& item, const std::string& key, const std::string& source, const std::string& where) {
  const Json& value = member(item, key, source, where);
  if (!value.is_string()) fail(source, where + ": " + key + " is " + type_phrase(value) + ", not a string");
  return value.get<std::string>();
}

double number_field(const Json& value, const std::string& what, const std::string& source, const std::string& where) {
  if (!value.is_number()) fail(source, where + ": " + what + " is " + type_phrase(value) + ", not a number");
  return value.get<double>();
}

double parse_number(const std::string& word, const std::string& what, const std::string& source, const std::string& where) {
  errno = 0;
  char* end = nullptr;
  const double value = std::strtod(word.c_str(), &end);
  if (word.empty() || end != word.c_str() + word.size() || errno == ERANGE || !std::isfinite(value) || value <= 0)
    fail(source, where + ": " + what + " '" + word + "' in the text is not a positive number");
  return value;
}

std::vector<std::string> split_name(const std::string& name) {
  std::vector<std::string> parts;
  std::size_t start = 0;
  while (true) {
    const std::size_t slash = name.find('/', start);
    parts.push_back(name.substr(start, slash - start));
    if (slash == std::string::npos) break;
    start = slash + 1;
  }
  return parts;
}

bool is_point(const std::string& part) {
  static const std::regex bend("bend[0-9]+");
  return part == "between" || std::regex_match(part, bend);
}

// NAME PARTS
void read_name(ArcsItem& item, const std::string& source, const std::string& where) {
  const std::vector<std::string> parts = split_name(item.name);
  if (parts.size() < 4 || std::any_of(parts.begin(), parts.end(), [](const std::string& part) { return part.empty(); }))
    fail(source, where + ": the name is not CELL/CORNER/KIND/...");
  item.cell = parts[0];
  item.corner = parts[1];
  item.kind = parts[2];

  if (!item.timed()) {
    item.arc = parts[3];
    for (std::size_t at = 4; at < parts.size(); ++at) item.arc += "/" + parts[at];
    return;
  }
  const bool edged = parts.size() >= 5 && (parts[4] == "rise" || parts[4] == "fall");
  if (!edged || parts.size() > 6 || (parts.size() == 6 && !is_point(parts[5])))
    fail(source, where + ": the name is not CELL/CORNER/" + item.kind + "/ARC/EDGE with an optional between or bendN");
  item.arc = parts[3];
  item.edge = parts[4];
  item.point = parts.size() == 6 ? parts[5] : "grid";
}

// GRID POINT
// The sign-off writes "the table gives T ps at slew S ps (WAVEFORM), load L fF; ngspice ...".
void read_point(ArcsItem& item, const std::string& text, const std::string& source, const std::string& where) {
  static const std::regex pattern(R"( at slew ([^ ]+) ps \((.+?)\), load ([^ ]+) fF(;|,|$))");
  std::smatch found;
  if (!std::regex_search(text, found, pattern))
    fail(source, where + ": the text names no grid point as 'at slew S ps (WAVEFORM), load L fF'");
  item.slew_ps = parse_number(found[1].str(), "slew", source, where);
  item.waveform = found[2].str();
  item.load_ff = parse_number(found[3].str(), "load", source, where);
}

ArcsItem read_item(const Json& entry, std::size_t number, const std::string& source) {
  std::string where = "item " + std::to_string(number) + " of arcs";
  if (!entry.is_object()) fail(source, where + " is " + type_phrase(entry) + ", not an object");

  ArcsItem item;
  item.name = string_field(entry, "name", source, where);
  if (item.name.empty()) fail(source, where + " has an empty name");
  where += " (" + item.name + ")";
  read_name(item, source, where);

  const std::string status = string_field(entry, "status", source, where);
  if (status != "pass" && status != "fail") fail(source, where + ": status '" + status + "' is neither pass nor fail");
  item.passed = status == "pass";
  const std::string text = string_field(entry, "text", source, where);
  if (!item.timed()) return item;

  // TIMES
  read_point(item, text, source, where);
  item.table_ps = number_field(member(entry, "table_ps", source, where), "table_ps", source, where);
  const Json& times = member(entry, "ngspice_ps", source, where);
  if (!times.is_array()) fail(source, where + ": ngspice_ps is " + type_phrase(times) + ", not an array");
  if (times.empty()) fail(source, where + ": ngspice_ps is empty, so ngspice gave no time");
  if (times.size() != 2) fail(source, where + ": ngspice_ps holds " + std::to_string(times.size()) + " times, not 2");
  item.ngspice_min_ps = number_field(times[0], "ngspice_ps[0]", source, where);
  item.ngspice_max_ps = number_field(times[1], "ngspice_ps[1]", source, where);
  if (item.ngspice_min_ps > item.ngspice_max_ps) fail(source, where + ": ngspice_ps runs from the greater time to the less");
  return item;
}

}  // namespace

std::vector<ArcsItem> parse_arcs_items(const std::string& text, const std::string& source) {
  // PARSE
  Json root;
  try {
    root = Json::parse(text);
  } catch (const Json::parse_error& error) {
    std::string description = error.what();
    const auto colon = description.find(": ");
    if (colon != std::string::npos) description = description.substr(colon + 2);
    fail(source, line_of_byte(text, error.byte), "not JSON, " + description);
  }

  // CHECKS, ARCS, ITEMS
  if (!root.is_object()) fail(source, "the report is " + type_phrase(root) + ", not an object");
  const Json& checks = member(root, "checks", source, "the report");
  if (!checks.is_object()) fail(source, "checks is " + type_phrase(checks) + ", not an object");
  const auto arcs = checks.find("arcs");
  if (arcs == checks.end()) fail(source, "checks has no arcs check");
  if (!arcs->is_object()) fail(source, "the arcs check is " + type_phrase(*arcs) + ", not an object");
  const Json& items = member(*arcs, "items", source, "the arcs check");
  if (!items.is_array()) fail(source, "the items of arcs are " + type_phrase(items) + ", not an array");
  if (items.empty()) fail(source, "the arcs check has no item");

  std::vector<ArcsItem> result;
  std::map<std::string, std::size_t> numbers;
  for (std::size_t at = 0; at < items.size(); ++at) {
    result.push_back(read_item(items[at], at + 1, source));
    const auto [first, fresh] = numbers.emplace(result.back().name, at + 1);
    if (!fresh)
      fail(source, "item " + std::to_string(at + 1) + " of arcs repeats the name " + result.back().name + " of item " +
                       std::to_string(first->second));
  }
  return result;
}

std::vector<ArcsItem> read_arcs_items(const std::filesystem::path& path) { return parse_arcs_items(slurp(path), path.string()); }

}  // namespace eracm::report
