#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace eracm::measure {

// Every failure names the deck and, where there is one, the line.
struct MeasureError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

using Measures = std::map<std::string, double>;

// measures.txt: one `name = number` line each, the number finite with an optional SPICE scale suffix
// (f p n u m k meg g t). Any other line, a repeated name, a missing expected name, failed, nan or inf is an error.
Measures parse_measures(const std::string& text, const std::string& deck, const std::vector<std::string>& expected);
Measures read_measures(const std::filesystem::path& file, const std::string& deck, const std::vector<std::string>& expected);

// A wrdata table written with wr_singlescale and wr_vecnames: one header row of names, then rows of finite numbers,
// every row as wide as the header. Columns are returned by header name; a missing expected column is an error.
using Table = std::map<std::string, std::vector<double>>;
Table parse_table(const std::string& text, const std::string& deck, const std::vector<std::string>& expected);
Table read_table(const std::filesystem::path& file, const std::string& deck, const std::vector<std::string>& expected);

// A number with an optional SPICE scale suffix; throws MeasureError on anything else.
double parse_number(const std::string& word, const std::string& deck, std::size_t line);

// The ngspice log of a run: a line holding `Error` or `error:` fails it. Returns normally when clean.
void scan_log(const std::string& log_text, const std::string& deck);

}  // namespace eracm::measure
