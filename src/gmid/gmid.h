#pragma once

#include <filesystem>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "fit/fit.h"
#include "kit/kit.h"
#include "model/model.h"
#include "run/run.h"

namespace eracm::gmid {

// Every failure names the card, the deck or the file and line.
struct GmidError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// GRID
// i_f from 1e-3 to 1e2, ten points a decade, each rounded to six significant digits. V_DS from a fourteenth of the
// rail to the rail in fourteenths, with 3/28 and 5/28 of the rail added, each rounded to 1 nV. At 0.7 V that is
// 0.05 V to 0.7 V in 0.05 V steps with 0.075 V and 0.125 V.
const std::vector<double>& levels();
std::vector<double> drain_voltages(double nom_voltage);

// V_G at V_S = 0 for a forward level i_f, through the extracted V_P(V_G) line and eq. (6):
// V_G = V_T0 + n phi_t x(i_f), with x = (V_P - V_S)/phi_t and n from the V_P slope.
double gate_voltage(const fit::ExtractionData& extracted, double level, double phit);
// 2/(n phi_t (1 + sqrt(1 + i_f)))
double universal_gm_over_id(double n, double level, double phit);

// TABLE
// The kit's columns are named after its device model: gmid_bsimcmg and id_bsimcmg on ASAP7, gmid_psp and id_psp on
// SG13G2.
struct Row {
  double level = 0;  // i_f
  double vds = 0;    // V
  double vg = 0;     // V
  double gmid_kit = 0, gmid_eracm = 0, gmid_universal = 0;  // 1/V
  double id_kit = 0, id_eracm = 0, id_universal = 0;        // A at the test device (one fin, or one finger of wref)
};

struct Table {
  kit::Kit kit = kit::Kit::asap7;
  std::string source;           // the file, or the card before it is written
  std::vector<double> levels;   // ascending
  std::vector<double> drains;   // ascending, V
  std::vector<Row> rows;        // V_DS major: rows[drain * levels.size() + level]
  const Row& at(std::size_t level, std::size_t drain) const;
};

std::vector<std::string> column_names(kit::Kit kit);  // if, vds, vg, gmid_bsimcmg, ..., id_universal

struct Origin {
  std::string card;            // kit card, e.g. nmos_rvt
  std::string parameter_file;  // file name, e.g. R_n.param
  fit::ExtractionData extracted;  // the paper's figures of the card, not the model's core
  std::string device;          // kit::device_text of the test device
};


std::string table_text(const Table& table, const Origin& origin, const kit::Corner& corner, const std::string& command);
// A garbled, short or repeated row, a missing column, a non-finite value or a point off the grid is an error that
// names the source and the line.
Table parse_table(const std::string& text, const std::string& source);
Table read_table(const std::filesystem::path& file);
std::string table_file_name(const std::string& card);  // R_n.csv for nmos_rvt

// THE KIT'S DECK
// Type-normalised biases with V_S = 0. The deck visits each bias twice and the reader keeps the second visit.
struct Bias {
  double vg = 0, vd = 0;
};
struct Point {
  double id = 0;  // terminal drain current, A
  double gm = 0;  // S
};

// models holds the deck's model lines: those of the card file and its .temp. The corner gives the rail, and device
// the instance line and the gm expression.
std::string points_deck(const std::string& card, const kit::Corner& corner, const kit::DeviceDeck& device,
                        const std::vector<Bias>& plan, const std::string& models);
// The deck with the corner's card file and temperature.
run::Job points_job(const kit::Paths& paths, const std::string& card, const kit::Corner& corner,
                    const std::vector<Bias>& plan);
constexpr const char* points_output = "points.txt";
// Every row is checked against the plan; a current or gm that is not positive is an error.
std::vector<Point> parse_points(const std::string& text, const std::string& deck, const std::vector<Bias>& plan);

// BUILDING
struct Card {
  std::filesystem::path parameter_file;  // <flavour>_<polarity>.param
  fit::ExtractionData extracted;  // the paper's figures of the card, not the model's core
};

std::vector<Bias> table_plan(const fit::ExtractionData& extracted, const kit::Corner& corner);
Table assemble_table(const std::string& card, const kit::Corner& corner, const fit::ExtractionData& extracted,
                     const model::Parameters& parameters, const std::vector<Point>& points);
// One deck a card, all in one batch of the pool.
std::vector<Table> make_tables(run::Pool& pool, const kit::Paths& paths, const std::vector<Card>& cards,
                               const kit::Corner& corner);
void write_tables(run::Pool& pool, const kit::Paths& paths, const std::vector<Card>& cards,
                  const std::filesystem::path& folder, const kit::Corner& corner, const std::string& command);

// LOOK-UP
// Bilinear in (ln i_f, V_DS): gm/I_D as it is, I_D in its logarithm along i_f and as it is along V_DS, and V_G
// linear in x(i_f), which the mapping makes exact. A point outside the table, by any amount, is an error that names the axis and the range.
Row look_up(const Table& table, double level, double vds);
// i_f, I_D and V_G where the interpolated gm/I_D of the kit's model at vds equals the target. A target outside the column,
// or one that the column reaches more than once, is an error.
Row inverse(const Table& table, double gm_over_id, double vds);

// PLAYBACK
struct Probe {
  double level = 0;
  double vds = 0;
};
// A fixed list, off the grid on both axes, with points in the last interval of each axis. V_DS is a fraction of the
// rail, in 56ths, so every point lies in the same place of the drain axis at every corner.
std::vector<Probe> playback_points(double nom_voltage);

// Each probe compares gm/I_D and I_D at the test device, so that a deck which runs another width or fin count than
// the table's fails too.
struct Comparison {
  Probe probe;
  double vg = 0;
  double table = 0;      // interpolated gm/I_D, 1/V
  double simulated = 0;  // fresh operating point of the kit's model, 1/V
  double error = 0;      // table/simulated - 1
  double table_id = 0;      // interpolated I_D, A
  double simulated_id = 0;  // A
  double id_error = 0;      // table_id/simulated_id - 1
};

// The comparison of largest |error|, or of largest |id_error|; an empty list is an error.
const Comparison& worst(const std::vector<Comparison>& comparisons);
const Comparison& worst_current(const std::vector<Comparison>& comparisons);

// Runs ngspice once in folder, outside the pool and its cache, with the models of header. A table whose drain axis
// is not that of the corner's rail, or whose kit is not the corner's, is an error.
std::vector<Comparison> play_back(const Table& table, const kit::Paths& paths, const std::string& card,
                                  const kit::Corner& corner, const std::filesystem::path& folder,
                                  const std::filesystem::path& header);

// The sign-off bench: reads SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_DIR and SIGNOFF_HEADER, plays back
// the tables of every card of the kit in reports/<corner folder>/gmid and prints worst_<card>_pct = N (gm/I_D) and
// worst_id_<card>_pct = N (I_D) for each. Returns 1 when any card fails, the corner is not one of the kit's, or the
// supply or temperature differs from the kit's header of the corner.
int run_playback(const std::filesystem::path& reports, kit::Kit kit, std::ostream& out, std::ostream& errors);

}  // namespace eracm::gmid
