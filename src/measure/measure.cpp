#include "measure/measure.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace eracm::measure {

namespace {

// TEXT HELPERS
std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::string line;
  std::istringstream stream(text);
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::vector<std::string> words(const std::string& line) {
  std::vector<std::string> result;
  std::istringstream stream(line);
  std::string word;
  while (stream >> word) result.push_back(word);
  return result;
}

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

bool blank(const std::string& line) { return trim(line).empty(); }

bool valid_name(const std::string& name) {
  if (name.empty()) return false;
  const unsigned char first = static_cast<unsigned char>(name[0]);
  if (!(std::isalpha(first) || first == '_')) return false;
  for (char c : name) {
    const unsigned char u = static_cast<unsigned char>(c);
    if (!(std::isalnum(u) || u == '_' || u == '.')) return false;
  }
  return true;
}

std::string where(const std::string& deck, std::size_t line, const std::string& text) {
  std::ostringstream out;
  out << "deck " << deck << ", line " << line << " \"" << text << "\"";
  return out.str();
}

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string read_file(const std::filesystem::path& file, const std::string& deck) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream) throw MeasureError("deck " + deck + ": cannot read " + file.string());
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

}  // namespace

// NUMBERS
double parse_number(const std::string& word, const std::string& deck, std::size_t line) {
  const auto fail = [&](const std::string& why) {
    return MeasureError(where(deck, line, word) + ": " + why);
  };

  // Mantissa and exponent, then an optional scale suffix and nothing after it
  std::size_t end = 0;
  if (end < word.size() && (word[end] == '+' || word[end] == '-')) ++end;
  const std::size_t digits_begin = end;
  bool digits = false;
  while (end < word.size() && std::isdigit(static_cast<unsigned char>(word[end]))) ++end, digits = true;
  if (end < word.size() && word[end] == '.') {
    ++end;
    while (end < word.size() && std::isdigit(static_cast<unsigned char>(word[end]))) ++end, digits = true;
  }
  if (!digits) throw fail("not a number");
  if (end < word.size() && (word[end] == 'e' || word[end] == 'E')) {
    std::size_t exponent = end + 1;
    if (exponent < word.size() && (word[exponent] == '+' || word[exponent] == '-')) ++exponent;
    const std::size_t exponent_digits = exponent;
    while (exponent < word.size() && std::isdigit(static_cast<unsigned char>(word[exponent]))) ++exponent;
    if (exponent == exponent_digits) throw fail("exponent without digits");
    end = exponent;
  }

  // from_chars takes no leading '+'
  const std::size_t parse_begin = (word[0] == '+') ? digits_begin : 0;
  double mantissa = 0;
  const auto parsed = std::from_chars(word.data() + parse_begin, word.data() + end, mantissa);
  if (parsed.ec != std::errc() || parsed.ptr != word.data() + end) throw fail("not a number");

  const std::string suffix = lower(word.substr(end));
  double scale = 1;
  if (suffix.empty()) scale = 1;
  else if (suffix == "f") scale = 1e-15;
  else if (suffix == "p") scale = 1e-12;
  else if (suffix == "n") scale = 1e-9;
  else if (suffix == "u") scale = 1e-6;
  else if (suffix == "m") scale = 1e-3;
  else if (suffix == "k") scale = 1e3;
  else if (suffix == "meg") scale = 1e6;
  else if (suffix == "g") scale = 1e9;
  else if (suffix == "t") scale = 1e12;
  else throw fail("unknown scale suffix \"" + word.substr(end) + "\"");

  const double value = mantissa * scale;
  if (!std::isfinite(value)) throw fail("not finite");
  return value;
}

// MEASURES
Measures parse_measures(const std::string& text, const std::string& deck, const std::vector<std::string>& expected) {
  Measures measures;
  std::map<std::string, std::size_t> first_line;
  const auto lines = split_lines(text);

  for (std::size_t index = 0; index < lines.size(); ++index) {
    const std::string& line = lines[index];
    const std::size_t number = index + 1;
    if (blank(line)) continue;

    const auto equals = line.find('=');
    if (equals == std::string::npos) throw MeasureError(where(deck, number, line) + ": expected name = number");
    const std::string name = trim(line.substr(0, equals));
    const std::string value = trim(line.substr(equals + 1));
    if (!valid_name(name)) throw MeasureError(where(deck, number, line) + ": bad measure name");
    if (value.empty()) throw MeasureError(where(deck, number, line) + ": empty value");
    if (words(value).size() != 1) throw MeasureError(where(deck, number, line) + ": more than one value");

    const auto seen = first_line.find(name);
    if (seen != first_line.end()) {
      throw MeasureError(where(deck, number, line) + ": " + name + " repeats line " + std::to_string(seen->second));
    }
    measures[name] = parse_number(value, deck, number);
    first_line[name] = number;
  }

  for (const auto& name : expected) {
    if (!measures.count(name)) throw MeasureError("deck " + deck + ": measure " + name + " is missing");
  }
  return measures;
}

Measures read_measures(const std::filesystem::path& file, const std::string& deck, const std::vector<std::string>& expected) {
  return parse_measures(read_file(file, deck), deck, expected);
}

// TABLES
Table parse_table(const std::string& text, const std::string& deck, const std::vector<std::string>& expected) {
  const auto lines = split_lines(text);
  std::size_t index = 0;
  while (index < lines.size() && blank(lines[index])) ++index;
  if (index == lines.size()) throw MeasureError("deck " + deck + ": table is empty");

  // Header row
  const std::size_t header_line = index + 1;
  const auto names = words(lines[index]);
  std::set<std::string> unique;
  for (const auto& name : names) {
    if (!unique.insert(name).second) {
      throw MeasureError(where(deck, header_line, lines[index]) + ": column " + name + " repeats");
    }
    bool numeric = true;
    try {
      parse_number(name, deck, header_line);
    } catch (const MeasureError&) {
      numeric = false;
    }
    if (numeric) {
      throw MeasureError(where(deck, header_line, lines[index]) +
                         ": header holds a number (was wr_vecnames set?)");
    }
  }

  // Rows
  Table table;
  for (const auto& name : names) table[name];
  std::size_t rows = 0;
  for (++index; index < lines.size(); ++index) {
    const std::string& line = lines[index];
    if (blank(line)) continue;
    const auto values = words(line);
    if (values.size() != names.size()) {
      throw MeasureError(where(deck, index + 1, line) + ": " + std::to_string(values.size()) + " values, header has " +
                         std::to_string(names.size()));
    }
    for (std::size_t column = 0; column < names.size(); ++column) {
      table[names[column]].push_back(parse_number(values[column], deck, index + 1));
    }
    ++rows;
  }
  if (rows == 0) throw MeasureError("deck " + deck + ": table has a header and no rows");

  for (const auto& name : expected) {
    if (!table.count(name)) throw MeasureError("deck " + deck + ": table column " + name + " is missing");
  }
  return table;
}

Table read_table(const std::filesystem::path& file, const std::string& deck, const std::vector<std::string>& expected) {
  return parse_table(read_file(file, deck), deck, expected);
}

// LOG
void scan_log(const std::string& log_text, const std::string& deck) {
  const auto lines = split_lines(log_text);
  for (std::size_t index = 0; index < lines.size(); ++index) {
    const std::string& line = lines[index];
    if (line.find("Error") != std::string::npos || line.find("error:") != std::string::npos) {
      throw MeasureError("deck " + deck + ": ngspice log line " + std::to_string(index + 1) + ": " + trim(line));
    }
  }
}

}  // namespace eracm::measure
