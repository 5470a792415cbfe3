#include "report/pending.h"

#include <fstream>
#include <sstream>

namespace eracm::report {

namespace {

std::vector<std::string> split(const std::string& text, char separator, std::size_t most) {
  std::vector<std::string> parts;
  std::size_t start = 0;
  while (parts.size() + 1 < most) {
    const std::size_t at = text.find(separator, start);
    if (at == std::string::npos) break;
    parts.push_back(text.substr(start, at - start));
    start = at + 1;
  }
  parts.push_back(text.substr(start));
  return parts;
}

}  // namespace

std::vector<PendingRow> parse_pending(const std::string& text, const std::string& source) {
  std::vector<PendingRow> rows;
  std::istringstream lines(text);
  std::string line;
  std::size_t number = 0;
  while (std::getline(lines, line)) {
    ++number;
    std::istringstream words(line);
    std::string key;
    if (!(words >> key) || key[0] == '#') continue;

    PendingRow row;
    row.line = number;
    row.key = key;
    const auto parts = split(key, ':', 3);
    if (parts.size() < 2 || parts[0].empty() || parts[1].empty()) {
      throw PendingError(source + ":" + std::to_string(number) + ": '" + key + "' is not NAME:CHECK[:ITEM]");
    }
    row.name = parts[0];
    row.check = parts[1];
    row.item = parts.size() > 2 ? parts[2] : "";

    std::string word;
    std::size_t count = 0;
    while (words >> word) {
      row.reason += (count++ ? " " : "") + word;
    }
    if (count < 3) {
      throw PendingError(source + ":" + std::to_string(number) + ": " + key + " needs a reason of three words or more");
    }
    rows.push_back(row);
  }
  return rows;
}

std::vector<PendingRow> read_pending(const std::filesystem::path& path) {
  std::ifstream file(path);
  if (!file) throw PendingError(path.string() + ": cannot read the pending list");
  std::ostringstream text;
  text << file.rdbuf();
  return parse_pending(text.str(), path.string());
}

bool names_accuracy_check(const PendingRow& row, const std::string& configuration) {
  const bool ours = row.name == configuration || row.name == "*";
  return ours && (row.check == "arcs" || row.check == "reference" || row.check == "spec");
}

}  // namespace eracm::report
