#pragma once

#include <filesystem>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

namespace eracm::report {

// Every failure names the file and either the line or the item.
struct SignoffReportError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One item of the arcs check of the sign-off's report.json. The name reads CELL/CORNER/KIND/ARC/EDGE[/POINT] for
// a delay or a slew and CELL/CORNER/KIND/PIN otherwise.
struct ArcsItem {
  std::string name;
  std::string cell;
  std::string corner;
  std::string kind;       // delay, slew, or another kind of the check such as capacitance
  std::string arc;        // pin to output with its side state, A1-Y@A2&!B2&!B1, or the pin of another kind
  std::string edge;       // output edge, rise or fall; empty for another kind
  std::string point;      // grid, between (halfway to the next point on both axes) or bendN
  std::string waveform;   // the driver as the text names it, such as a straight ramp
  bool passed = false;

  // Delay and slew only, NaN for another kind. The grid point is read from the text, which rounds it to
  // four digits. ngspice_ps holds the least and greatest time over the side states and ways that the
  // sign-off ran, so a default arc answers to the greatest.
  double slew_ps = std::numeric_limits<double>::quiet_NaN();
  double load_ff = std::numeric_limits<double>::quiet_NaN();
  double table_ps = std::numeric_limits<double>::quiet_NaN();
  double ngspice_min_ps = std::numeric_limits<double>::quiet_NaN();
  double ngspice_max_ps = std::numeric_limits<double>::quiet_NaN();

  bool timed() const { return kind == "delay" || kind == "slew"; }
};

// Every item of checks.arcs in file order. Text that is not JSON fails with its line. A missing checks, arcs
// or items, an arcs check with no item, and an item with a missing field, a field of the wrong type, a status
// other than pass or fail, a name of another form, a text without its grid point, or a ngspice_ps that is not
// two finite times in order fail with the item's number and name.
std::vector<ArcsItem> parse_arcs_items(const std::string& text, const std::string& source);
std::vector<ArcsItem> read_arcs_items(const std::filesystem::path& path);

}  // namespace eracm::report
