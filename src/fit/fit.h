#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "junction/junction.h"
#include "kit/kit.h"
#include "model/model.h"
#include "run/run.h"

namespace eracm::fit {

// Every failure names the card, the V_G, the file or the line.
struct FitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// EXTRACTION RULES
constexpr double crossing_ratio = 1.5;             // I_F/(m phi_t g_ms) at i_f = 3
// The ideality m is the limit of I_F/(phi_t g_ms) over the universal curve at small i_f. It is read at this level on
// every sweep where V_DS is at least ideality_drain_phit phi_t and the point passes the leakage guard, and I_S and
// the ideality are solved together, since each level is taken against I_S.
constexpr double ideality_level = 0.1;
constexpr double ideality_drain_phit = 5;
constexpr int ideality_iterations = 20;            // I_S and m again until m moves by less than ideality_settled
constexpr double ideality_settled = 1e-9;
constexpr double guard_factor = 100;               // crossing current over |I_D| guard_offset deeper in V_S
constexpr double guard_offset_phit = 6;            // m phi_t at the corner's temperature, past the crossing's V_S
double guard_offset(double phit, double ideality = 1);  // V
// The largest ideality that the extraction accepts. Every V_S sweep runs past V_G by the guard offset at this
// ideality, so that the guard point of every crossing and reading lies inside it.
constexpr double ideality_limit = 1.5;
constexpr int minimum_crossings = 10;
constexpr double relative_floor = 1e-9;            // A; residuals and errors are absolute below this current
const std::vector<double>& departure_levels();     // 0.1, 1, 10, 100

// BIAS PLAN
// Every bias is type-normalised. An n-type card sees it as written with the body at 0 V, a p-type card sees
// every node mirrored as V -> nom_voltage - V with the body at the rail.
int card_type(const std::string& card);  // +1 for nmos_* and sg13_*_nmos, -1 for pmos_* and sg13_*_pmos
// The instance at which a card's is and cox hold: length lref and one fin, or width wref on a per-width card.
model::Instance reference_instance(const model::Parameters& parameters);
model::Terminals terminals_of(int type, double nom_voltage, double vd, double vg, double vs);

// Every grid ends at the rail. It divides its range into the whole count of steps nearest its nominal step, so at
// 0.7 V each one has the nominal step itself.
constexpr double iv_step = 0.025;      // V, nominal; every second point is fitted, the rest held back
constexpr double cv_step = 0.1;        // V, nominal
constexpr double gate_start = 0.15;    // V
constexpr double gate_step = 0.025;    // V, nominal
std::vector<double> iv_grid(double nom_voltage);        // 0 V to the rail in an even count of steps
std::vector<double> cv_grid(double nom_voltage);        // 0 V to the rail
std::vector<double> gate_voltages(double nom_voltage);  // gate_start to the rail
// V_G - 0.9 V to past V_G in 1 mV steps. Crossings are looked for up to V_S = V_G, and the sweep ends a whole
// count of millivolts at least guard_offset(phit, ideality_limit) past V_G, so that every crossing has its guard
// point inside it.
std::vector<double> source_voltages(double vg, double phit);

// FIT WEIGHTS
// Weights favour what sets cell delay: the on-current with the gate at the rail, which a fast input edge applies,
// the switching region that a slow input ramp passes through, and the gate capacitances. In both the output
// crosses every V_D, and at the 10 and 90 percent points of a slow edge the conducting device is in its linear
// region, so the rail and switching weights hold at every V_D.
constexpr double rail_weight = 6;        // I-V points with V_G at the rail
constexpr double strong_weight = 3;      // other I-V points with V_G within strong_span of the rail
constexpr double strong_span = 0.2;      // V
constexpr double switching_weight = 6;   // I-V points with V_G within switching_span of half the rail
constexpr double switching_span = 0.1;   // V
constexpr double capacitance_weight = 2;

// LAST PASS
// After the core has been solved for the extraction, a last pass fits a scale of is together with the terms. The
// extraction pins I_S at i_f = 3, and the terms cannot carry that level and the saturation current of the switching
// region at once, so the scale trades the first for the second within these bounds.
constexpr double scale_low = 0.9;
constexpr double scale_high = 1.1;

// MEASUREMENTS
// One V_S sweep at fixed V_G and V_D, normalised so that I_D > 0 in forward operation.
struct Sweep {
  double vg = 0;
  double vd = 0;            // V, type-normalised; 0 where the reader was not told it
  std::vector<double> vs;
  std::vector<double> id;   // terminal drain current, A
  std::vector<double> gms;  // -dI_D/dV_S, S
  std::vector<double> gmg;  // dI_D/dV_G, S
  std::vector<double> gmd;  // dI_D/dV_D, S
};

struct IvPoint {
  double vg = 0, vd = 0, vs = 0;  // an exchanged point has vd = 0 and the swept value on vs
  double id = 0;                  // A
  bool held_back = false;         // at an odd step of the I-V grid on either axis
};

// Weight of an I-V fit point's residual: switching_weight, else rail_weight, else strong_weight, else 1.
double iv_weight(const IvPoint& point, double nom_voltage);

struct CvPoint {
  double vg = 0, vd = 0;  // vs = 0
  double cgg = 0, cgs = 0, cgd = 0;
};

struct Measurement {
  std::string card;
  int type = 1;
  kit::Corner corner;             // supply and temperature of every run
  kit::TestDevice device;         // the instance that the decks place
  std::string model_file;         // file name of the kit's cards, e.g. 7nm_TT.pm or cornerMOSlv.lib
  std::vector<Sweep> sweeps;
  std::vector<IvPoint> iv;
  std::vector<CvPoint> cv;
  // PSP's junction capacitances of the card's fit device, on SG13G2 alone; empty on ASAP7, whose cells give no
  // junction areas
  std::optional<junction::Device> junction_device;
  junction::Curve junction;
  std::vector<std::string> runs;  // "deck key" of every BSIM-CMG run used
  std::string simulator;          // ngspice release, e.g. ngspice-45
};

// DECKS
// Each deck runs the corner's BSIM-CMG cards at the corner's temperature. The V_S sweep deck of a card takes V_D in
// normalised volts as drain, normally the corner's nom_voltage.
run::Job sweep_job(const kit::Paths& paths, const std::string& card, const kit::Corner& corner, double drain,
                   const std::vector<double>& gates);
run::Job iv_job(const kit::Paths& paths, const std::string& card, const kit::Corner& corner);
run::Job cv_job(const kit::Paths& paths, const std::string& card, const kit::Corner& corner);

// Readers of the run folders. A table that is short, garbled or off the planned biases is an error. phit is that of
// the sweeps' temperature, which sets their end.
std::vector<Sweep> read_sweeps(const std::filesystem::path& folder, const std::string& deck,
                               const std::vector<double>& gates, double phit);
Sweep parse_sweep(const std::string& text, const std::string& deck, double vg, double phit);
std::vector<IvPoint> read_iv(const std::filesystem::path& folder, const std::string& deck, double nom_voltage);
std::vector<CvPoint> read_cv(const std::filesystem::path& folder, const std::string& deck, double nom_voltage);

// Runs the three decks of every card through the pool, in one batch.
std::vector<Measurement> measure_cards(run::Pool& pool, const kit::Paths& paths, const std::vector<std::string>& cards,
                                       const kit::Corner& corner);

// EXTRACTION
struct Crossing {
  double vg = 0;
  double vs = 0;         // V_P(V_G)
  double id = 0;         // I_F at the crossing, A
  double is = 0;         // I_F/3
  double n = 0;          // g_ms/g_mg at the crossing
  double reference = 0;  // |I_D| at V_S = vs + guard_offset(phit, ideality)
};

// The ratio of one sweep at i_f = ideality_level.
struct IdealityReading {
  double vg = 0;
  double vs = 0;      // V_S at the level
  double ratio = 0;   // I_F/(phi_t g_ms) over the universal curve
};

struct Departure {
  double level = 0;      // i_f
  double measured = 0;   // I_F/(phi_t g_ms)
  double universal = 0;  // (1 + sqrt(1 + i_f))/2
  double ratio = 0;      // measured/universal
};

struct Extraction {
  std::vector<Crossing> crossings;
  std::vector<double> left_out;  // V_G without an accepted crossing
  double is = 0;                 // median of I_S(V_G)
  double spread = 0;             // max/min of I_S(V_G)
  double n_ratio = 0;            // median of g_ms/g_mg
  double n_slope = 0;            // from V_P = (V_G - V_T0)/n
  double vt0 = 0;
  double vp_worst_residual = 0;  // V, largest |V_P - (V_G - V_T0)/n_slope| over the crossings
  double ideality = 1;           // m of the crossings: the median of the readings, or the ideality given
  double ideality_read = 1;      // median of the readings
  std::vector<IdealityReading> readings;
  std::vector<double> unread;    // V_G of sweeps without a reading
  double departure_gate = 0;     // V_G of the sweep that the departure is taken on, when taken
  std::vector<Departure> departures;
};

// The accepted crossing of one sweep at V_S up to V_G, or none, where I_F/(phi_t g_ms) crosses crossing_ratio times
// the ideality. With several, the one at the largest current.
std::optional<Crossing> find_crossing(const Sweep& sweep, double phit, double ideality = 1);
// The ratio at i_f = ideality_level with i_f = I_D/is, or none where the level lies off the sweep, V_DS is below
// ideality_drain_phit phi_t there or the point fails the leakage guard. A sweep without its V_D is an error.
// The guard offset is that of the ideality of the crossings.
std::optional<IdealityReading> read_ideality(const Sweep& sweep, double is, double phit, double ideality = 1);
// measured/universal at i_f = level along the sweep, with i_f = I_D/is. A level off the sweep is an error.
Departure departure_at(const Sweep& sweep, double is, double level, double phit);
// The departure is taken only when departure_gate is given, on the sweep at that V_G.
// The crossings are taken at the ideality given, 1 by default, and the readings are only reported, where the sweeps
// know their V_D. Without an ideality, it is read from the sweeps, which must know their V_D.
Extraction extract(const std::vector<Sweep>& sweeps, double phit, const std::string& card,
                   std::optional<double> departure_gate = std::nullopt, std::optional<double> ideality = 1.0);

// The same sweeps evaluated on the C++ model at the corner's supply and temperature, with central differences for
// the derivatives.
std::vector<Sweep> model_sweeps(const model::Parameters& parameters, const kit::Corner& corner,
                                const std::vector<double>& gates);
double normalised_current(const model::Parameters& parameters, const kit::Corner& corner, double vd, double vg,
                          double vs);
model::Capacitances normalised_capacitances(const model::Parameters& parameters, const kit::Corner& corner, double vd,
                                           double vg);  // V_S = 0
// The same figures on the model by a root search of the ratio in V_S at each V_G; the fit solves the core with it.
// The crossings are taken at the ideality given; where it is not 1, the model's ideality is read as well.
Extraction extract_model(const model::Parameters& parameters, const kit::Corner& corner,
                         const std::vector<double>& gates, double ideality = 1);

// FIT
struct Errors {
  double worst = 0;   // relative, over points with |I_D| above relative_floor
  double median = 0;
  int points = 0;
  IvPoint at;         // bias of the worst point
  bool exchanged = false;
};

struct CvErrors {
  double worst = 0;   // relative, over cgg, cgs and cgd
  double median = 0;
  std::string name;   // cgg, cgs or cgd at the worst point
  CvPoint at;
};

// JUNCTIONS
// cj, mj, pb, cjsw, mjsw and pbsw by Levenberg-Marquardt on the relative error of the capacitance of both sides of
// the fit device at every bias of the grid. The start takes cj and cjsw from both sides at 0 V.
struct JunctionFit {
  junction::Device device;
  double worst = 0;                   // largest relative capacitance error over both sides
  double worst_bias = 0;              // V, reverse
  std::string worst_side;             // drain or source
  double median = 0;
  double charge_worst = 0;            // largest relative error of the charge from 0 V to the rail, of both sides
  std::string charge_side;
  std::vector<std::string> at_limit;  // parameters within 1 percent of an end of their range
  int steps = 0;
};
constexpr int junction_iterations = 200;
// Two sides whose area to perimeter ratios lie closer than this factor leave the two parts ill-determined.
constexpr double junction_ratio_contrast = 1.5;
// The card with its junction parameters set, and the figures of the fit.
JunctionFit fit_junctions(model::Parameters& parameters, const junction::Device& device, const junction::Curve& measured,
                          double nom_voltage, const std::string& card);
// The errors of a card's junctions against the curve.
JunctionFit junction_errors(const model::Parameters& parameters, const junction::Device& device,
                            const junction::Curve& measured, double nom_voltage);

struct Tolerance {
  double is = 1e-3;   // relative
  double n = 5e-4;    // absolute
  double vt0 = 2e-4;  // V
  double ideality = 1e-3;  // relative
};

// WEAK-INVERSION TERM
// The candidates of the weak-inversion study. ideality reads m from the sweeps and takes the crossings at 1.5 m;
// gate_slope keeps m = 1 and fits the weak_slope of the C++ copy; none is the paper's model. A kit's cards use the
// kit's own term: none on ASAP7, where m is held at 1, and ideality on SG13G2.
enum class WeakTerm { none, ideality, gate_slope };
WeakTerm kit_weak_term(kit::Kit kit);
std::string weak_term_name(WeakTerm term);  // none, ideality, gate slope

struct Options {
  int outer_iterations = 6;      // target corrections after a check on the swept extraction
  int fit_iterations = 200;      // Levenberg-Marquardt steps in each outer iteration
  bool fit_msat = true;          // otherwise msat stays at 4
  bool release_scale = true;     // the last pass with a fitted scale of is
  std::optional<WeakTerm> weak_term;  // the kit's own when not given
  Tolerance tolerance;
};

struct Result {
  std::string card;
  kit::Corner corner;            // its nom_voltage is V_D of the sweeps and the top of the grids
  kit::TestDevice device;
  std::string model_file;        // file name of the kit's cards
  model::Parameters parameters;
  Extraction measured;           // BSIM-CMG
  Extraction model_extraction;   // the same extraction on the fitted model
  Extraction core_extraction;    // the extraction on the model before the last pass, within tolerance
  double is_scale = 1;           // is over the value solved for the extraction, from the last pass
  WeakTerm weak_term = WeakTerm::none;
  Errors fit_points;
  Errors held_back;
  CvErrors cv;
  std::optional<JunctionFit> junction;  // SG13G2 cards
  int outer_iterations = 0;      // used until the extraction matched
  int fit_steps = 0;             // Levenberg-Marquardt steps over all outer iterations
  bool msat_fitted = false;
  std::vector<std::string> at_limit;  // fitted parameters that ended within 1 percent of an end of their range
  std::vector<std::string> runs;
  std::string simulator;
};

Result fit_measurement(const Measurement& measurement, const Options& options = {});
Errors iv_errors(const model::Parameters& parameters, const Measurement& measurement, bool held_back);
CvErrors cv_errors(const model::Parameters& parameters, const Measurement& measurement);

Result fit_card(run::Pool& pool, const kit::Paths& paths, const std::string& card, const kit::Corner& corner,
                const Options& options = {});
std::vector<Result> fit_cards(run::Pool& pool, const kit::Paths& paths, const std::vector<std::string>& cards,
                              const kit::Corner& corner, const Options& options = {});

// WEAK-INVERSION STUDY
// Each card fitted with each candidate term, the fits side by side on the workers: the held-back I-V errors, and
// the errors at the three delay bias points of the test device on the I-V grid (gate and drain at the rail, gate at
// the rail with the drain at the grid point nearest half of it, and gate there with the drain at the rail).
struct StudyRow {
  WeakTerm term = WeakTerm::none;
  std::string card;
  double ideality = 1;       // of the card
  double ideality_read = 1;  // median of the readings on the kit's sweeps
  double weak_slope = 0;
  Errors held_back;
  std::vector<double> delay;  // eracm/kit - 1 at the three bias points
  std::vector<std::string> at_limit;
};
std::vector<StudyRow> study_weak_inversion(const std::vector<Measurement>& measurements,
                                           const std::vector<WeakTerm>& terms, int workers);
std::string study_table(const std::vector<StudyRow>& rows);

// EXTRACTION DATA
// The extraction as a parameter file carries it, in rows named extracted_*, beside the model's core (is, n, vt0
// and the other card parameters). The reader recomputes the V_P line from the V_P rows, so a changed or lost row
// that the line rows no longer match is an error.
struct PinchPoint {
  double vg = 0;  // V
  double vp = 0;  // V_P(V_G), V
};

struct ExtractionData {
  double is = 0;                   // A
  double spread = 0;               // max/min of I_S(V_G)
  double n_ratio = 0;              // g_ms/g_mg
  double n_slope = 0;              // from the V_P line
  double vt0 = 0;                  // V, from the V_P line
  double vp_worst_residual = 0;    // V
  double ideality = 1;             // m of the crossings
  double ideality_read = 1;        // median of the readings
  double ideality_readings = 0;    // count of the readings
  std::vector<PinchPoint> pinch;   // one a crossing, in rising V_G
  std::vector<double> left_out;    // V_G without a crossing
  double departure_gate = 0;       // V
  std::vector<Departure> departures;  // level and ratio only
};

// The V_P line of the extraction at V_G.
double pinch_line(const ExtractionData& data, double vg);

struct ParameterFile {
  model::Parameters core;
  ExtractionData extracted;
};

// FILES
// models/<corner>/<flavour>_<polarity>.param, e.g. R_n.param for nmos_rvt, and back.
std::string parameter_file_name(const std::string& card);
std::string card_of_parameter_file(const std::filesystem::path& file);

std::string parameter_text(const Result& result, const std::string& command);
void write_parameter_file(const std::filesystem::path& file, const Result& result, const std::string& command);
// Every parameter of model::parameter_names() exactly once, with its unit, and every extracted_* row; `#` lines
// are comments. A garbled, unknown, repeated or missing row is an error that names the source and the line.
ParameterFile parse_parameter_file(const std::string& text, const std::string& source);
model::Parameters parse_parameters(const std::string& text, const std::string& source);
model::Parameters read_parameter_file(const std::filesystem::path& file);
ExtractionData read_extraction_data(const std::filesystem::path& file);
ParameterFile read_whole_parameter_file(const std::filesystem::path& file);

// eracm_<corner>.lib, the card library of a corner's parameter files
std::string card_library_name(const std::string& corner);
std::string card_library_name(const kit::Corner& corner);  // eracm_tt.lib, eracm_sg13g2_typ.lib
// The card library from parameter files, one .model card each.
std::string model_cards_text(const std::vector<std::filesystem::path>& parameter_files, const std::string& command);
void write_model_cards(const std::filesystem::path& library, const std::vector<std::filesystem::path>& parameter_files,
                       const std::string& command);

// The cards of such a library by card name (eracm_nmos_rvt), read back as ngspice reads them: every parameter of
// model::parameter_names() exactly once a card. A card of another model, an unknown, repeated or missing
// parameter, a value that is not a plain finite number and a library without a card are errors that name the line.
std::map<std::string, model::Parameters> parse_model_cards(const std::string& text, const std::string& source);
std::map<std::string, model::Parameters> read_model_cards(const std::filesystem::path& library);

// reports/<corner>/extraction.md, of the results of one corner
std::string extraction_report_text(const std::vector<Result>& results, const std::string& command);
// The sections given are appended after the runs.
void write_extraction_report(const std::filesystem::path& report, const std::vector<Result>& results,
                             const std::string& command, const std::string& sections = "");

}  // namespace eracm::fit
