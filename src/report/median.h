#pragma once

#include <filesystem>
#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit/kit.h"

namespace eracm::report {

// Every failure names the file and, where there is one, the line.
struct MedianError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One row of the sign-off's models/reference.<corner>.csv. Both times are in ps.
struct KitEntry {
  std::size_t line = 0;
  std::string cell;
  std::string arc;
  std::string timing_type;
  std::string table;  // cell_rise, cell_fall, rise_transition, fall_transition or *_constraint
  std::string index;
  double own_ps = 0;
  double kit_ps = 0;
  double error = 0;  // |own - kit| / max(|kit|, 1e-15 s), a fraction
};

struct CellMedian {
  std::string cell;
  std::size_t entries = 0;  // delay and slew entries
  double median = 0;        // fraction
  KitEntry worst;           // largest error, the first in file order on a tie
};

// The median over the pooled delay and slew entries of every cell of one flavour, which is not the
// median of those cells' medians.
struct FlavourMedian {
  kit::Flavour flavour = kit::Flavour::R;
  std::size_t cells = 0;
  std::size_t entries = 0;
  double median = 0;  // fraction
  KitEntry worst;     // largest error, the first in file order on a tie
};

// Delay and slew entries are judged per cell and per flavour. Constraint entries are counted and left
// out, as the sign-off's own median leaves them out.
struct KitMedians {
  std::string source;
  std::vector<CellMedian> cells;        // by cell name
  std::vector<FlavourMedian> flavours;  // R, L, SL, only those with a delay or slew entry
  std::vector<KitEntry> rows;          // every delay and slew entry, in file order
  std::size_t entries = 0;
  std::size_t constraints = 0;
  double overall = 0;  // median over the delay and slew entries of every cell
};

double entry_error(double own_ps, double kit_ps);

// As numpy's median: the mean of the middle two for an even count. An empty list is an error.
double median_of(std::vector<double> values, const std::string& source);

// The CSV, with the header cell,arc,timing_type,table,index,own_ps,kit_ps in any order. A missing column,
// a row of another width, an empty field, a cell name without an _ASAP7_75t_R, _L or _SL ending, an
// unparsable or infinite time, an unknown table name or a file with no delay or slew entry is an error.
KitMedians parse_kit_medians(const std::string& text, const std::string& source);
KitMedians read_kit_medians(const std::filesystem::path& csv);

// reference_plain_pct under [limits] of the locked limits file, in percent, read with toml++. Text that is not
// TOML (a repeated entry among it), a missing section or entry, or a value that is not a positive finite number
// is an error, with the line where toml++ gives one. The include key is not followed, as the locked file has none.
double parse_reference_bound(const std::string& text, const std::string& source);
double read_reference_bound(const std::filesystem::path& limits);

// The cell with the greatest median, the first on a tie. An empty list is an error.
const CellMedian& worst_cell(const std::vector<CellMedian>& cells);

// The flavour with the greatest median, the first on a tie. An empty list is an error.
const FlavourMedian& worst_flavour(const std::vector<FlavourMedian>& flavours);

struct CellVerdict {
  std::string cell;
  bool compared = false;  // the CSV holds delay or slew entries of the cell
  bool passed = false;
  CellMedian median;
};

struct FlavourVerdict {
  bool passed = false;
  FlavourMedian median;
};

// Every cell of the CSV and every configured cell, by name. A configured cell with no entry fails.
// Each flavour of the CSV is gated at the same bound as a cell. A flavour with no delay or slew entry
// forms no row, and its configured cells fail on their own rows.
struct MedianGate {
  std::string source;
  std::string corner;  // tt, ff or ss
  double bound_pct = 0;
  std::vector<CellVerdict> cells;
  std::vector<FlavourVerdict> flavours;  // R, L, SL
  std::size_t entries = 0;
  std::size_t constraints = 0;
  double overall = 0;

  bool passed() const;
  std::vector<std::string> failures() const;          // one line a failing cell, with corner, median and worst entry
  std::vector<std::string> flavour_failures() const;  // one line a failing flavour, likewise
};

// A corner the kit does not have is an error naming the source.
MedianGate judge_kit_medians(const KitMedians& medians, double bound_pct, const std::vector<std::string>& configured,
                             const std::string& corner);

// CORNER
// The sign-off names its comparison of a corner reference.<corner>.csv, and the rows hold no corner. The corner is
// that of the file's name or `option`, where given. Both given and differing, neither given, or a name that is not a
// kit corner is an error naming the file.
std::string corner_of_kit_csv(const std::filesystem::path& csv, const std::string& option);

void write_kit_medians(const MedianGate& gate, std::ostream& out);

// eracm kit-median CSV --limits FILE --cells "..." [--corner C]: prints the table and the failures of the corner,
// returns 0 when every cell and every flavour passes and 1 otherwise. A garbled input throws MedianError.
int run_kit_median(const std::filesystem::path& csv, const std::filesystem::path& limits,
                   const std::vector<std::string>& configured, const std::string& corner_option, std::ostream& out);

}  // namespace eracm::report
