#pragma once

#include <filesystem>
#include <iosfwd>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/reader.h"
#include "report/devices.h"
#include "report/median.h"
#include "report/signoff_report.h"

namespace eracm::report {

// Every failure names the file and, where there is one, the line.
struct ReportError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// HISTOGRAM
// Bin k holds the values v with k * width <= v < (k + 1) * width, so a value exactly on an edge goes to the upper
// bin. Values and width share one unit (percent in the report).
long bin_of(double value, double width);

// Only bins that hold a value are kept, so one error of thousands of percent costs one entry.
struct Histogram {
  double width = 0;
  std::map<long, std::size_t> counts;  // bin to count
  std::size_t entries = 0;
  double worst = 0;          // the value of greatest magnitude, with its sign, the first on a tie
  std::size_t worst_at = 0;  // its position among the values
  double median = 0;         // median of the magnitudes

  std::size_t count(long bin) const;  // 0 for a bin that holds no value
  long first() const;                 // bin of the least value
  long last() const;                  // bin of the greatest value
};

// No value, a width that is not positive or a value that is not finite is an error naming `what`.
Histogram histogram_of(const std::vector<double>& values, double width, const std::string& what);

constexpr double bin_percent = 0.5;

// BOUND
// An entry is named when it misses both limits of the bound "5 percent or 2 ps".
constexpr double bound_fraction = 0.05;
constexpr double bound_ps = 2;
bool misses_bound(double ours_ps, double reference_ps);

enum class Kind { delay, slew };
Kind kind_of_table(const std::string& table);  // cell_rise and cell_fall are delay, the transitions slew
std::string kind_name(Kind kind);

// FULL GRID AGAINST BSIM-CMG
struct GridEntry {
  std::string file;  // our file, by name
  std::string cell;
  std::string pin;   // output pin
  std::string related_pin;
  std::string when;  // empty on the default arc
  std::string table;
  std::size_t row = 0, column = 0;  // index_1 (slew) and index_2 (load) positions
  double slew = 0;                  // ps
  double load = 0;                  // fF
  double ours = 0, reference = 0;   // ps
  double error = 0;                 // (ours - reference)/|reference|, a fraction, |reference| floored as entry_error

  std::string arc() const;  // "A to Y", "A to Y when B & !C"
};

// Every entry of two libraries with the same cells, pins, arcs, tables and indices, in file order. Any
// difference in those is an error naming both sources.
std::vector<GridEntry> compare_libraries(const liberty::ReadLibrary& ours, const liberty::ReadLibrary& reference);

struct GridGroup {
  kit::Flavour flavour = kit::Flavour::R;
  Kind kind = Kind::delay;
  std::size_t cells = 0;
  Histogram histogram;  // percent
  GridEntry worst;
};

// A flavour's delay and slew entries pooled, as the kit median pools them.
struct GridFlavour {
  kit::Flavour flavour = kit::Flavour::R;
  std::size_t cells = 0;
  Histogram histogram;  // percent
  GridEntry worst;
};

struct GridCell {
  std::string cell;
  Histogram delay, slew;  // percent, with no entries where the cell has none of the kind
  GridEntry worst_delay, worst_slew;
};

struct GridComparison {
  std::vector<std::string> files;           // our files compared, by name
  std::vector<std::string> reference_only;  // reference files with no file of ours, not read
  std::vector<std::string> commands;        // distinct first-line commands of our files
  std::vector<std::string> reference_commands;
  std::vector<GridEntry> entries;
  std::vector<GridGroup> groups;  // R, L, SL, each delay then slew, those with entries
  std::vector<GridFlavour> flavours;  // R, L, SL, those with entries
  std::vector<GridCell> cells;    // by name
  std::vector<GridEntry> misses;  // outside 5 percent and 2 ps, in file order
};

GridComparison summarise_grid(std::vector<GridEntry> entries);

// What the files of one corner must name: its cards and the nominal figures of the kit's headers.
struct LibraryCorner {
  std::string name;                // tt, ff or ss
  double nom_voltage = 0;          // V
  double nom_temperature = 0;      // C
  std::string card_source;         // eracm_<corner>.lib, as our files name it
  std::string reference_source;    // 7nm_<CORNER>.pm, as the reference files name it
};

// The nom_voltage and nom_temperature of the library group, read from its statements. A missing, repeated or
// unparsable one is an error naming the source.
struct NominalFigures {
  double nom_voltage = 0;
  double nom_temperature = 0;
};
NominalFigures nominal_figures(const std::string& text, const std::string& source);

// Every *.lib of `ours` against the file of the same name in `reference`. Ours must name eracm cards and the
// reference none. A missing reference file, a file without its generating command or any reader failure is an error,
// and so is a file whose card source, nom_voltage or nom_temperature is not the corner's.
GridComparison compare_folders(const std::filesystem::path& ours, const std::filesystem::path& reference,
                               const LibraryCorner& corner);

// EVERY ENTRY AGAINST THE KIT
struct KitGroup {
  kit::Flavour flavour = kit::Flavour::R;
  Kind kind = Kind::delay;
  std::size_t cells = 0;
  Histogram histogram;  // signed percent
  KitEntry worst;
};

struct KitComparison {
  std::string source;
  KitMedians medians;           // as the reader of median.h gives them
  std::vector<KitEntry> entries;  // delay and slew rows, in file order
  std::vector<KitGroup> groups;
};

// The file is read with the kit median's reader, so any garbled row fails there with its line.
KitComparison compare_kit(const std::string& text, const std::string& source);
KitComparison read_kit_comparison(const std::filesystem::path& csv);

// THE SIGN-OFF'S ARCS ITEMS
// table_ps against the greatest ngspice_ps, which a default arc answers to.
struct ArcsGroup {
  kit::Flavour flavour = kit::Flavour::R;
  Kind kind = Kind::delay;
  std::size_t passed = 0;
  Histogram histogram;  // signed percent
  ArcsItem worst;
};

struct ArcsComparison {
  std::string source;
  std::string corner;
  std::size_t items = 0;  // every item of the arcs check at the corner, timed or not
  std::size_t timed = 0;
  std::vector<ArcsGroup> groups;  // R, L, SL, each delay then slew, those with items
};

// The items of one corner. No delay or slew item of the corner, an item of a corner that the kit does not have, or
// a cell without a flavour ending is an error naming the source.
ArcsComparison compare_arcs(const std::vector<ArcsItem>& items, const std::string& source, const std::string& corner);

// CORNERS
// The corners of one quoted list, in its order. An empty list, a repeated corner or a name the kit does not have is
// an error.
std::vector<std::string> parse_corners(const std::string& list);

// The figures of a device deck that the corner sets: the card file it includes must be the corner's, and its one
// .temp line the corner's temperature. Any other is an error naming the deck and the corner.
void check_device_deck(const std::string& text, const std::string& deck, const kit::Corner& corner,
                       const std::filesystem::path& card_file);

// The least gap between the distinct values, as the grid step of the device runs that the text names. Fewer than
// two distinct values is an error naming `what`.
double grid_step(const std::vector<double>& values, const std::string& what);

// SUMMARY OVER CORNERS
struct CornerFigure {
  std::string corner;
  double value = 0;  // percent, signed for a worst entry
};

// The corners whose figure has the greatest magnitude, in the order given. Figures of exactly equal magnitude tie,
// and every tied corner is named. No figure, or one that is not finite, is an error naming `what`.
std::vector<std::string> worst_corners(const std::vector<CornerFigure>& figures, const std::string& what);

// REPORT
// Each folder option is a root that holds a folder a corner.
struct ReportInputs {
  std::string corners = "tt ff ss";  // one list, as parse_corners takes it
  std::filesystem::path liberty = "liberty";
  std::filesystem::path reference_liberty = "build/reference/liberty";  // eracm characterise --reference
  std::filesystem::path kit_comparisons = "build/signoff/eracm/models";  // reference.<corner>.csv
  std::filesystem::path signoff_report = "build/signoff/eracm/report.json";
  std::filesystem::path models = "models";
  std::filesystem::path report = "reports/histograms.md";
  std::filesystem::path plots = "build/reports";
  std::filesystem::path build = "build";  // job pool and cache of the BSIM-CMG device runs
  int jobs = 0;
  std::string command = "eracm report";
  std::string gnuplot = "gnuplot";
};

// The folders and files that one corner's section reads.
struct CornerInputs {
  std::string corner;
  std::filesystem::path liberty;
  std::filesystem::path reference_liberty;
  std::filesystem::path kit_comparison;
  std::filesystem::path models;
  std::vector<std::filesystem::path> parameter_files;  // the six fitted cards, R_n.param first
  std::filesystem::path plots;
};

CornerInputs corner_inputs(const ReportInputs& inputs, const std::string& corner);

// The first folder or file of the corner that does not exist is an error naming it and the corner.
void check_corner_inputs(const CornerInputs& inputs);

struct CardSection {
  std::string card;
  std::string parameter_file;  // as given
  CardErrors errors;
  Histogram iv_fit, iv_held_back, cv;  // percent
};

CardSection card_section(const CardErrors& errors, const std::string& parameter_file);

struct CornerReport {
  kit::Corner corner;           // name, supply and temperature of the kit's headers
  std::string liberty;          // folders and files as given
  std::string reference_liberty;
  std::string models;
  std::string card_file;        // the kit's card file of the corner, by name
  GridComparison grid;
  KitComparison kit;
  ArcsComparison arcs;
  std::vector<CardSection> cards;
  std::vector<DepartureCurve> departures;
  std::string simulator;     // ngspice release of the device runs
  double iv_step = 0;        // V, of the I-V grid, whose every other point is fitted
  double cv_step = 0;        // V
  int device_runs = 0;       // decks of the device measurements
  int simulations = 0;       // of them, runs started rather than read from the cache
  std::string plots;         // folder of the PNG files
};

// One row of the summary: a figure of one flavour at the corners that hold the flavour, and the worst of them.
struct SummaryRow {
  kit::Flavour flavour = kit::Flavour::R;
  std::string figure;  // full grid median, full grid worst, kit median
  std::vector<CornerFigure> figures;
  std::vector<std::string> worst;
  std::vector<std::string> absent;  // corners whose files hold no entry of the flavour
};

// For each flavour, in order R, L, SL, the full grid median and worst and the kit median. A figure that no corner
// has forms no row, and a report where no row remains is an error.
std::vector<SummaryRow> summarise_corners(const std::vector<CornerReport>& corners);

struct ReportData {
  std::string command;
  std::string signoff_report;    // as given
  std::vector<CornerReport> corners;
  std::vector<SummaryRow> summary;
  std::size_t other_items = 0;   // arcs items of corners outside the report
};

// One PNG: NAME.png from the script NAME.gp and its data NAME.dat.
struct Plot {
  std::string name;
  std::string title;
  std::string data;
  std::string script;
};

std::vector<Plot> plan_plots(const CornerReport& corner);

// Runs `gnuplot NAME.gp` in the folder for every plot. A program that does not start, a script that fails, any
// output on its error stream, or a PNG that is missing or empty is an error naming the plot.
void draw_plots(const std::vector<Plot>& plots, const std::filesystem::path& folder, const std::string& gnuplot);

// The plots of each corner, in the order of data.corners, give the count of PNG files.
std::string report_text(const ReportData& data, const std::vector<std::vector<Plot>>& plots);

// Checks that every corner's inputs exist, reads them, runs the device measurements through the pool (cache hits
// when nothing changed), draws the plots and writes the Markdown. Any failure throws and leaves the previous report
// in place.
void write_report(const ReportInputs& inputs, std::ostream& log);

}  // namespace eracm::report
