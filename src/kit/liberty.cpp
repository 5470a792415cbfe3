#include "kit/detail.h"
#include "kit/kit.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <mutex>
#include <optional>
#include <set>

namespace eracm::kit {
namespace detail {

// STATEMENT SCANNER
std::size_t line_of(const std::string& text, std::size_t offset) {
  std::size_t line = 1;
  const std::size_t end = std::min(offset, text.size());
  for (std::size_t position = 0; position < end; ++position) {
    if (text[position] == '\n') ++line;
  }
  return line;
}

namespace {

class Scanner {
 public:
  Scanner(const std::string& text, std::size_t begin, std::size_t end, const std::string& file)
      : text_(text), position_(begin), end_(end), file_(file) {}

  std::vector<Statement> run() {
    std::vector<Statement> result;
    while (true) {
      skip_space();
      if (position_ >= end_) break;
      result.push_back(statement());
    }
    return result;
  }

 private:
  [[noreturn]] void fail(const std::string& why, std::size_t offset) const {
    throw KitError(file_ + ":" + std::to_string(line_of(text_, offset)) + ": " + why);
  }

  static bool name_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.' || c == '-' || c == '+';
  }

  // Whitespace, line continuations and /* */ comments
  void skip_space() {
    while (position_ < end_) {
      const char c = text_[position_];
      if (std::isspace(static_cast<unsigned char>(c)) || c == '\\') {
        ++position_;
      } else if (c == '/' && position_ + 1 < end_ && text_[position_ + 1] == '*') {
        const auto close = text_.find("*/", position_ + 2);
        if (close == std::string::npos || close + 2 > end_) fail("comment is never closed", position_);
        position_ = close + 2;
      } else {
        break;
      }
    }
  }

  // Offset just past the quote that closes the string opening at position
  std::size_t past_string(std::size_t position) const {
    std::size_t cursor = position + 1;
    while (cursor < end_) {
      if (text_[cursor] == '\\') {
        cursor += 2;
        continue;
      }
      if (text_[cursor] == '"') return cursor + 1;
      ++cursor;
    }
    fail("string is never closed", position);
  }

  // Offset of the character that closes the bracket opening at position
  std::size_t matching(std::size_t position, char open, char close) const {
    int depth = 0;
    std::size_t cursor = position;
    while (cursor < end_) {
      const char c = text_[cursor];
      if (c == '"') {
        cursor = past_string(cursor);
        continue;
      }
      if (c == '/' && cursor + 1 < end_ && text_[cursor + 1] == '*') {
        const auto comment_end = text_.find("*/", cursor + 2);
        if (comment_end == std::string::npos) fail("comment is never closed", cursor);
        cursor = comment_end + 2;
        continue;
      }
      if (c == open) ++depth;
      if (c == close && --depth == 0) return cursor;
      ++cursor;
    }
    fail(std::string("'") + open + "' is never closed", position);
  }

  static std::string unquote(const std::string& raw) {
    std::string text;
    for (std::size_t i = 0; i < raw.size(); ++i) {
      if (raw[i] == '\\' && i + 1 < raw.size() && (raw[i + 1] == '\n' || raw[i + 1] == '\r')) continue;
      text += raw[i];
    }
    text = trim(text);
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"') text = text.substr(1, text.size() - 2);
    return text;
  }

  std::vector<std::string> split_arguments(std::size_t begin, std::size_t end) const {
    std::vector<std::string> arguments;
    std::size_t start = begin;
    std::size_t cursor = begin;
    while (cursor < end) {
      if (text_[cursor] == '"') {
        cursor = past_string(cursor);
        continue;
      }
      if (text_[cursor] == ',') {
        arguments.push_back(unquote(text_.substr(start, cursor - start)));
        start = cursor + 1;
      }
      ++cursor;
    }
    const std::string last = unquote(text_.substr(start, end - start));
    if (!last.empty() || !arguments.empty()) arguments.push_back(last);
    return arguments;
  }

  Statement statement() {
    Statement result;
    result.offset = position_;
    const std::size_t name_begin = position_;
    while (position_ < end_ && name_char(text_[position_])) ++position_;
    if (position_ == name_begin) fail(std::string("unexpected character '") + text_[position_] + "'", position_);
    result.name = text_.substr(name_begin, position_ - name_begin);
    skip_space();
    if (position_ >= end_) fail("statement " + result.name + " has no body", name_begin);

    // Simple attribute, ended by ';' or by the end of the line
    if (text_[position_] == ':') {
      result.kind = Statement::Kind::simple;
      std::size_t cursor = position_ + 1;
      while (cursor < end_ && text_[cursor] != ';' && text_[cursor] != '\n') {
        if (text_[cursor] == '"') {
          cursor = past_string(cursor);
          continue;
        }
        ++cursor;
      }
      result.value = unquote(text_.substr(position_ + 1, cursor - position_ - 1));
      position_ = (cursor < end_ && text_[cursor] == ';') ? cursor + 1 : cursor;
      return result;
    }

    if (text_[position_] != '(') fail("statement " + result.name + " has neither ':' nor '('", position_);
    const std::size_t close = matching(position_, '(', ')');
    result.arguments = split_arguments(position_ + 1, close);
    position_ = close + 1;

    // Group, or complex attribute with an optional ';'
    result.kind = Statement::Kind::complex;
    skip_space();
    if (position_ < end_ && text_[position_] == '{') {
      result.kind = Statement::Kind::group;
      const std::size_t group_close = matching(position_, '{', '}');
      result.body_begin = position_ + 1;
      result.body_end = group_close;
      position_ = group_close + 1;
    } else if (position_ < end_ && text_[position_] == ';') {
      ++position_;
    }
    return result;
  }

  const std::string& text_;
  std::size_t position_;
  std::size_t end_;
  const std::string& file_;
};

}  // namespace

std::vector<Statement> statements(const std::string& text, std::size_t begin, std::size_t end, const std::string& file) {
  return Scanner(text, begin, end, file).run();
}

// LIBRARY INDEX
struct Library {
  std::shared_ptr<const std::string> text;
  Statement group;
  std::vector<Statement> children;
  std::map<std::string, std::size_t> cells;  // cell name to place in children
};

std::shared_ptr<const Library> library(const std::filesystem::path& path) {
  static std::mutex mutex;
  static std::map<std::string, std::shared_ptr<const Library>> libraries;

  const std::string key = std::filesystem::absolute(path).lexically_normal().string();
  {
    std::lock_guard<std::mutex> lock(mutex);
    const auto found = libraries.find(key);
    if (found != libraries.end()) return found->second;
  }

  auto result = std::make_shared<Library>();
  result->text = cached_text(path);
  const std::string& text = *result->text;
  const std::string file = path.string();

  const auto top = statements(text, 0, text.size(), file);
  const Statement* group = nullptr;
  for (const auto& statement : top) {
    if (statement.kind == Statement::Kind::group && statement.name == "library") {
      if (group != nullptr) throw KitError(file + ": more than one library group");
      group = &statement;
    }
  }
  if (group == nullptr) throw KitError(file + ": no library group");
  result->group = *group;
  result->children = statements(text, group->body_begin, group->body_end, file);

  for (std::size_t index = 0; index < result->children.size(); ++index) {
    const auto& child = result->children[index];
    if (child.kind != Statement::Kind::group || child.name != "cell") continue;
    if (child.arguments.size() != 1) throw KitError(file + ":" + std::to_string(line_of(text, child.offset)) + ": cell group without one name");
    if (!result->cells.emplace(child.arguments[0], index).second) {
      throw KitError(file + ": cell " + child.arguments[0] + " is defined twice");
    }
  }

  std::lock_guard<std::mutex> lock(mutex);
  return libraries.emplace(key, std::move(result)).first->second;
}

bool library_holds(const std::filesystem::path& path, const std::string& cell) {
  return library(path)->cells.count(cell) > 0;
}

}  // namespace detail

namespace {

using detail::Statement;

std::vector<double> index_values(const Statement& statement, const std::string& context) {
  std::string joined;
  for (const auto& argument : statement.arguments) joined += argument + ",";
  std::vector<double> values;
  std::string word;
  for (char c : joined) {
    if (c == ',' || std::isspace(static_cast<unsigned char>(c))) {
      if (!word.empty()) values.push_back(detail::plain_number(word, context));
      word.clear();
    } else {
      word += c;
    }
  }
  if (values.empty()) throw KitError(context + ": no values");
  for (std::size_t i = 1; i < values.size(); ++i) {
    if (!(values[i] > values[i - 1])) throw KitError(context + ": values do not rise");
  }
  return values;
}

std::optional<Statement> first_group(const std::string& text, const Statement& parent, const std::string& name,
                                     const std::string& file) {
  for (const auto& child : detail::statements(text, parent.body_begin, parent.body_end, file)) {
    if (child.kind != Statement::Kind::group) continue;
    if (child.name == name) return child;
    if (auto found = first_group(text, child, name, file)) return found;
  }
  return std::nullopt;
}

double seconds_per(const std::string& unit, const std::string& context) {
  std::size_t split = 0;
  while (split < unit.size() && (std::isdigit(static_cast<unsigned char>(unit[split])) || unit[split] == '.')) ++split;
  const double count = detail::plain_number(unit.substr(0, split), context);
  const std::string scale = detail::lower(unit.substr(split));
  if (scale == "s") return count;
  if (scale == "ms") return count * 1e-3;
  if (scale == "us") return count * 1e-6;
  if (scale == "ns") return count * 1e-9;
  if (scale == "ps") return count * 1e-12;
  if (scale == "fs") return count * 1e-15;
  throw KitError(context + ": unknown time unit \"" + unit + "\"");
}

double farads_per(const std::vector<std::string>& arguments, const std::string& context) {
  if (arguments.size() != 2) throw KitError(context + ": expected (count, unit)");
  const double count = detail::plain_number(arguments[0], context);
  const std::string scale = detail::lower(arguments[1]);
  if (scale == "ff") return count * 1e-15;
  if (scale == "pf") return count * 1e-12;
  throw KitError(context + ": unknown capacitance unit \"" + arguments[1] + "\"");
}

}  // namespace

// HEADER
Header read_header(const std::filesystem::path& nldm) {
  const auto library = detail::library(nldm);
  const std::string file = nldm.string();
  const std::string& text = *library->text;

  std::map<std::string, std::string> simple;
  std::map<std::string, std::vector<std::string>> complex;
  std::vector<std::string> operating_groups;
  Header header;
  if (library->group.arguments.size() != 1) throw KitError(file + ": library group without one name");
  header.library_name = library->group.arguments[0];

  for (const auto& child : library->children) {
    const std::string where = file + ":" + std::to_string(detail::line_of(text, child.offset));
    if (child.kind == Statement::Kind::simple) {
      if (!simple.emplace(child.name, child.value).second) throw KitError(where + ": entry " + child.name + " is given twice");
    } else if (child.kind == Statement::Kind::complex && child.name == "voltage_map") {
      if (child.arguments.size() != 2) throw KitError(where + ": entry voltage_map needs (name, voltage)");
      const double voltage = detail::plain_number(child.arguments[1], where + ": entry voltage_map");
      if (!header.voltage_map.emplace(child.arguments[0], voltage).second) {
        throw KitError(where + ": entry voltage_map " + child.arguments[0] + " is given twice");
      }
    } else if (child.kind == Statement::Kind::complex) {
      if (!complex.emplace(child.name, child.arguments).second) throw KitError(where + ": entry " + child.name + " is given twice");
    } else if (child.name == "operating_conditions") {
      if (child.arguments.size() != 1) throw KitError(where + ": operating_conditions group without one name");
      operating_groups.push_back(child.arguments[0]);
    }
  }

  const auto text_entry = [&](const std::string& name) {
    const auto found = simple.find(name);
    if (found == simple.end()) throw KitError(file + ": entry " + name + " is missing");
    if (found->second.empty()) throw KitError(file + ": entry " + name + " is empty");
    return found->second;
  };
  const auto number_entry = [&](const std::string& name) {
    return detail::plain_number(text_entry(name), file + ": entry " + name);
  };

  // Units
  header.time_unit = text_entry("time_unit");
  header.voltage_unit = text_entry("voltage_unit");
  header.current_unit = text_entry("current_unit");
  header.leakage_power_unit = text_entry("leakage_power_unit");
  header.pulling_resistance_unit = text_entry("pulling_resistance_unit");
  const auto load_unit = complex.find("capacitive_load_unit");
  if (load_unit == complex.end()) throw KitError(file + ": entry capacitive_load_unit is missing");
  header.farads_per_load_unit = farads_per(load_unit->second, file + ": entry capacitive_load_unit");
  header.capacitive_load_unit = load_unit->second[0] + "," + load_unit->second[1];
  header.seconds_per_time_unit = seconds_per(header.time_unit, file + ": entry time_unit");

  // Nominal point and thresholds
  header.nom_voltage = number_entry("nom_voltage");
  header.nom_temperature = number_entry("nom_temperature");
  header.nom_process = number_entry("nom_process");
  header.slew_lower_rise = number_entry("slew_lower_threshold_pct_rise");
  header.slew_lower_fall = number_entry("slew_lower_threshold_pct_fall");
  header.slew_upper_rise = number_entry("slew_upper_threshold_pct_rise");
  header.slew_upper_fall = number_entry("slew_upper_threshold_pct_fall");
  header.input_threshold_rise = number_entry("input_threshold_pct_rise");
  header.input_threshold_fall = number_entry("input_threshold_pct_fall");
  header.output_threshold_rise = number_entry("output_threshold_pct_rise");
  header.output_threshold_fall = number_entry("output_threshold_pct_fall");
  header.slew_derate = number_entry("slew_derate_from_library");
  if (header.voltage_map.empty()) throw KitError(file + ": entry voltage_map is missing");

  // Operating conditions: the default one where the library names it, otherwise the only group
  if (operating_groups.empty()) throw KitError(file + ": entry operating_conditions is missing");
  const auto chosen = simple.find("default_operating_conditions");
  if (chosen != simple.end()) {
    if (std::find(operating_groups.begin(), operating_groups.end(), chosen->second) == operating_groups.end()) {
      throw KitError(file + ": entry default_operating_conditions names " + chosen->second + ", which is not defined");
    }
    header.operating_conditions = chosen->second;
  } else if (operating_groups.size() == 1) {
    header.operating_conditions = operating_groups[0];
  } else {
    throw KitError(file + ": entry operating_conditions has several groups and no default_operating_conditions");
  }
  return header;
}

Nominal read_nominal(const std::filesystem::path& liberty) {
  const auto library = detail::library(liberty);
  const std::string file = liberty.string();
  std::map<std::string, std::string> found;
  for (const auto& child : library->children) {
    if (child.kind != Statement::Kind::simple || (child.name != "nom_voltage" && child.name != "nom_temperature")) {
      continue;
    }
    const std::string where = file + ":" + std::to_string(detail::line_of(*library->text, child.offset));
    if (!found.emplace(child.name, child.value).second) throw KitError(where + ": entry " + child.name + " is given twice");
  }
  const auto number = [&](const std::string& name) {
    const auto entry = found.find(name);
    if (entry == found.end()) throw KitError(file + ": entry " + name + " is missing");
    return detail::plain_number(entry->second, file + ": entry " + name);
  };
  return {number("nom_voltage"), number("nom_temperature")};
}

// CELL INDEX
Index read_cell_index(const std::filesystem::path& nldm, const std::string& cell) {
  const auto library = detail::library(nldm);
  const std::string file = nldm.string();
  const std::string& text = *library->text;

  const auto found = library->cells.find(cell);
  if (found == library->cells.end()) throw KitError(file + ": cell " + cell + " is not in this library");
  const Statement& cell_group = library->children[found->second];

  const auto rise = first_group(text, cell_group, "cell_rise", file);
  if (!rise) throw KitError(file + ": cell " + cell + " has no cell_rise table");
  const std::string where = file + ":" + std::to_string(detail::line_of(text, rise->offset)) + ": cell " + cell + " cell_rise";

  std::optional<Statement> index_1;
  std::optional<Statement> index_2;
  for (const auto& child : detail::statements(text, rise->body_begin, rise->body_end, file)) {
    if (child.name == "index_1") index_1 = child;
    if (child.name == "index_2") index_2 = child;
  }

  // Axes the group leaves out come from its template
  if (!index_1 || !index_2) {
    if (rise->arguments.size() != 1) throw KitError(where + ": no index and no template");
    const std::string template_name = rise->arguments[0];
    const Statement* table_template = nullptr;
    for (const auto& child : library->children) {
      if (child.kind == Statement::Kind::group && child.name == "lu_table_template" && child.arguments.size() == 1 &&
          child.arguments[0] == template_name) {
        table_template = &child;
      }
    }
    if (table_template == nullptr) throw KitError(where + ": template " + template_name + " is not defined");
    for (const auto& child : detail::statements(text, table_template->body_begin, table_template->body_end, file)) {
      if (!index_1 && child.name == "index_1") index_1 = child;
      if (!index_2 && child.name == "index_2") index_2 = child;
    }
    if (!index_1) throw KitError(where + ": neither the group nor template " + template_name + " gives index_1");
    if (!index_2) throw KitError(where + ": neither the group nor template " + template_name + " gives index_2");
  }

  Index index;
  index.slew = index_values(*index_1, where + " index_1");
  index.load = index_values(*index_2, where + " index_2");
  return index;
}

}  // namespace eracm::kit
