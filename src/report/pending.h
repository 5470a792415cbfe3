#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace eracm::report {

struct PendingError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One row of signoff/pending: NAME:CHECK[:ITEM] and its reason.
struct PendingRow {
  std::size_t line = 0;
  std::string key;
  std::string name;
  std::string check;
  std::string item;
  std::string reason;
};

// Rows in file order. A row whose key lacks NAME:CHECK, or whose reason has fewer than three words, is an error.
std::vector<PendingRow> read_pending(const std::filesystem::path& path);
std::vector<PendingRow> parse_pending(const std::string& text, const std::string& source);

// An accuracy gate never stands on the list: the checks arcs and reference, and every [[spec]] row
// (the timed paths), of the configuration named configuration.
bool names_accuracy_check(const PendingRow& row, const std::string& configuration);

}  // namespace eracm::report
