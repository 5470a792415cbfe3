#include "deck/deck.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

namespace eracm::deck {

namespace {

bool valid_field(const std::string& name) {
  if (name.empty()) return false;
  if (!(std::isalpha(static_cast<unsigned char>(name[0])) || name[0] == '_')) return false;
  for (char c : name) {
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_')) return false;
  }
  return true;
}

}  // namespace

// EXPANSION
std::string expand(const std::string& template_text, const Values& values, const std::string& template_name) {
  std::string result;
  result.reserve(template_text.size());
  std::set<std::string> used;

  std::size_t position = 0;
  while (true) {
    const auto open = template_text.find("{{", position);
    if (open == std::string::npos) {
      result.append(template_text, position, std::string::npos);
      break;
    }
    const auto close = template_text.find("}}", open + 2);
    if (close == std::string::npos) {
      throw DeckError("template " + template_name + ": field opened at offset " + std::to_string(open) +
                      " is never closed");
    }
    const std::string field = template_text.substr(open + 2, close - open - 2);
    if (!valid_field(field)) throw DeckError("template " + template_name + ": bad field name {{" + field + "}}");

    const auto value = values.find(field);
    if (value == values.end()) throw DeckError("template " + template_name + ": field " + field + " has no value");
    result.append(template_text, position, open - position);
    result += value->second;
    used.insert(field);
    position = close + 2;
  }

  for (const auto& [name, value] : values) {
    if (!used.count(name)) throw DeckError("template " + template_name + ": value " + name + " is used by no field");
  }
  return result;
}

std::filesystem::path template_folder() { return std::filesystem::path(ERACM_SOURCE_DIR) / "decks"; }

std::string expand_file(const std::string& name, const Values& values) {
  const auto path = template_folder() / name;
  std::ifstream stream(path, std::ios::binary);
  if (!stream) throw DeckError("template " + name + ": cannot read " + path.string());
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return expand(buffer.str(), values, name);
}

// NUMBERS
// The shortest text that reads back to the same double, so that equal values give equal text
// and unequal values never collapse onto one deck.
std::string number(double value) {
  if (!std::isfinite(value)) throw DeckError("deck number is not finite");
  if (value == 0) value = 0;  // -0 and 0 give the same text
  char buffer[64];
  const auto written = std::to_chars(buffer, buffer + sizeof buffer, value);
  if (written.ec != std::errc()) throw DeckError("deck number cannot be written");
  return std::string(buffer, written.ptr);
}

}  // namespace eracm::deck
