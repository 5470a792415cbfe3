#pragma once

#include <filesystem>
#include <map>
#include <ostream>
#include <set>
#include <string>
#include <vector>

#include "cell/characterise.h"
#include "kit/kit.h"
#include "paths/design.h"
#include "run/run.h"

namespace eracm::paths {

// PATH LIST
// One sensitised path a line: NAME FROM TO and the levels of every other input as PORT=BITS, most significant bit
// first, with x at the input that switches, for example
//   cin_cout  cin  cout  a=1111 b=0000
//   a0_cout   a[0] cout  a=111x b=0000 cin=1
struct PathSpec {
  std::string name;
  std::string from;                // input port bit
  std::string to;                  // output port bit
  std::map<std::string, int> held; // every other input bit
  std::string vector;              // the levels as written, for messages
};
std::vector<PathSpec> parse_path_list(const std::string& text, const std::string& source, const Design& design);
std::vector<PathSpec> read_path_list(const std::filesystem::path& file, const Design& design);

// SENSITISATION
// The output levels with the switching input at 0 and at 1. A path whose output keeps its level throws, naming
// the vector.
struct Levels {
  int low = 0;   // output with the input at 0
  int high = 0;  // output with the input at 1
};
Levels sensitise(const Design& design, const std::map<std::string, LibraryCell>& cells, const PathSpec& path);
cell::Edge output_edge(const Levels& levels, cell::Edge input_edge);

// SETTINGS
// The input transition and output load of every path, in library units: a slew and a load of the kit's grid.
constexpr double path_slew = 20;    // ps
constexpr double path_load = 2.88;  // fF
constexpr double path_window = 500e-12;  // s of simulation after the input ramp
constexpr double path_steps = 500;       // the largest time step is the window over this

struct Conditions {
  kit::Header header;
  double slew = path_slew;
  double load = path_load;
};
// The kit's header of the design's flavour at the corner; throws when the slew or the load is not a point of the
// kit's grid of every cell in the design (the load of the cells that drive an output).
Conditions conditions(const kit::Paths& paths, const Design& design, kit::Flavour flavour,
                      const std::string& corner = "tt");

// OPENSTA
struct StaDelay {
  std::string path;
  cell::Edge input_edge = cell::Edge::rise;
  cell::Edge output_edge = cell::Edge::rise;
  double delay = 0;  // library time unit
};
// The PATHS file of sta/paths.tcl: both input edges of every path.
std::string sta_path_list(const Design& design, const std::map<std::string, LibraryCell>& cells,
                          const std::vector<PathSpec>& paths);
// Exactly one "path NAME EDGE EDGE NUMBER" line for each path and input edge; any other line that starts with
// "path", a missing or repeated line, a warning, an error or a number that is not finite throws.
std::vector<StaDelay> parse_sta(const std::string& log, const std::string& source, const std::vector<PathSpec>& paths,
                                const Design& design, const std::map<std::string, LibraryCell>& cells);
std::vector<StaDelay> run_sta(const std::filesystem::path& script, const std::filesystem::path& library,
                              const std::filesystem::path& netlist, const Design& design,
                              const std::map<std::string, LibraryCell>& cells, const std::vector<PathSpec>& paths,
                              const Conditions& conditions, const std::filesystem::path& folder);

// NGSPICE
// The mapped design as a SPICE netlist of the kit's subcircuits with the card map applied. Two nodes that differ only
// in case, or a node named vdd or vss, throw.
struct SpiceDesign {
  std::string cells;      // .subckt text of every cell used, once each
  std::string instances;  // one x line an instance
};
SpiceDesign spice_design(const Design& design, const kit::Netlist& netlist, const cell::CardMap& cards);

struct Simulation {
  std::string model;  // bsimcmg or eracm, for deck and job names
  cell::ModelFiles files;
  cell::CardMap cards;
};

run::Job levels_job(const Design& design, const SpiceDesign& spice, const PathSpec& path, const Simulation& simulation,
                    const Conditions& conditions, const std::string& flavour);
run::Job delay_job(const Design& design, const SpiceDesign& spice, const PathSpec& path, const Levels& levels,
                   cell::Edge input_edge, const Simulation& simulation, const Conditions& conditions,
                   const std::string& flavour);

// The output of the levels deck, within 10 percent of a rail, must change as the logic says. Throws naming the
// vector when the output does not switch or is not within 10 percent of a rail.
void check_levels(const PathSpec& path, const Levels& expected, double low, double high, double vdd,
                  const std::string& model);
// The delay deck's output must start and end within 10 percent of the rails that the levels give. Returns the delay
// in library time units.
double check_delay(const PathSpec& path, cell::Edge input_edge, const Levels& expected, double delay, double initial,
                   double final, const Conditions& conditions, const std::string& model);

// COMPARISON
struct TimedPath {
  std::string design;  // top
  std::string path;
  std::string vector;
  cell::Edge input_edge = cell::Edge::rise;
  cell::Edge output_edge = cell::Edge::rise;
  double sta = 0;       // ps
  double bsimcmg = 0;   // ps
  double eracm = 0;     // ps
  double sta_error() const { return sta / bsimcmg - 1; }
  double model_error() const { return eracm / bsimcmg - 1; }
};

// The path of greatest error magnitude, the first in list order on a tie. An empty list or an error that is not
// finite throws.
const TimedPath& worst_sta(const std::vector<TimedPath>& timed);
const TimedPath& worst_model(const std::vector<TimedPath>& timed);
double median_magnitude(const std::vector<double>& errors);
std::vector<double> sta_errors(const std::vector<TimedPath>& timed);  // in list order

// The specification's bound on whole timed paths: 10 percent, the worst path and not the median.
constexpr double path_bound = 0.10;
bool within_bound(double error);

// FLOW
struct DesignPaths {
  std::string top;
  std::vector<TimedPath> timed;  // both input edges of each path, in list order
  double area = 0;
  std::size_t instances = 0;
};

struct FlavourPaths {
  std::string corner = "tt";
  kit::Flavour flavour = kit::Flavour::R;
  std::vector<DesignPaths> designs;  // in the order listed
};
// Every timed path of the listed designs, design by design.
std::vector<TimedPath> listed_paths(const FlavourPaths& result);

// LISTED MISSES
// The project's listed misses of timed paths are the rows eracm-tests:paths:<top>/<path>/<input edge>/<flavour>/<corner>
// of the pending list. The keys of those rows, from the pending list's text; a row under eracm-tests:paths: without
// a slash names a test case of the paths tests and is passed over, and a key with a slash but without five parts, an
// edge, a flavour or a corner throws.
std::set<std::string> pending_path_keys(const std::string& pending, const std::string& source);
std::set<std::string> read_pending_path_keys(const std::filesystem::path& pending);
std::string path_key(const TimedPath& entry, const FlavourPaths& result);  // <top>/<path>/<edge>/<flavour>/<corner>

// The timed paths of the gated designs, less the listed misses: the set that the bound holds. A gated design that was
// not timed throws.
std::vector<TimedPath> gated_paths(const FlavourPaths& result, const std::vector<std::string>& gated,
                                   const std::set<std::string>& listed = {});

// The listed misses of the designs, flavour and corner of result that name no timed path, or whose path meets the
// bound: each such row must go from the list. Messages, one a row.
std::vector<std::string> stale_listed_paths(const FlavourPaths& result, const std::set<std::string>& listed);

struct PathsInputs {
  std::filesystem::path mapped = "build/paths";       // <flavour>/<top>.json, .v and _stat.txt from eracm map
  std::filesystem::path libraries = "build/liberty";  // eracm_<flavour>_<corner>.lib
  std::filesystem::path lists = "sta";                // <top>_paths.txt
  std::filesystem::path sta_script = "sta/paths.tcl";
  std::filesystem::path models = "models";            // <corner>/eracm_<corner>.lib
  std::string corner = "tt";                          // the netlists are those mapped at TT
  std::filesystem::path osdi;                         // eracm.osdi
  std::filesystem::path runs;                         // run folders and cache
  std::filesystem::path header;                       // the sign-off's model header; empty: the kit's model file
  std::vector<std::string> designs;                   // tops
  int jobs = 0;
};

// Every listed design of the flavour is read and checked before any tool runs: its mapped netlist against the
// library, its path list with every path sensitised, and the kit's conditions. An empty list, a design listed twice
// or a missing or garbled file throws, naming the design.
struct PreparedDesign {
  Design design;
  std::filesystem::path netlist;  // <top>.v
  std::vector<PathSpec> paths;
  std::vector<Levels> levels;     // of each path
  Conditions conditions;
  double area = 0;
};
struct PreparedFlavour {
  std::filesystem::path library;
  std::map<std::string, LibraryCell> cells;
  std::vector<PreparedDesign> designs;
};
PreparedFlavour prepare_flavour(const PathsInputs& inputs, const kit::Paths& paths, kit::Flavour flavour);

FlavourPaths time_flavour(const PathsInputs& inputs, const kit::Paths& paths, kit::Flavour flavour);

// WORST CORNER
// The corner of greatest magnitude, the first listed on a tie. An empty list or a figure that is not finite throws.
struct CornerFigure {
  std::string corner;
  double error = 0;
};
const CornerFigure& worst_corner(const std::vector<CornerFigure>& figures);

// REPORT
std::string figure(double value);
// The figures of the listed set less the listed misses, the count of those left out, then the worst of each design
// less its listed misses as <top>_worst_<flavour>_pct, all as magnitudes. A design whose every path is a listed miss
// has no line of its own; a set whose every path is one throws.
void print_figures(const FlavourPaths& result, std::ostream& out, const std::set<std::string>& misses = {});
// gated: the designs that the sign-off bench holds to the bound; misses: the listed misses that it leaves out.
std::string report_text(const std::vector<FlavourPaths>& results, const std::vector<std::string>& gated,
                        const std::string& command, const std::set<std::string>& misses = {});

// PENDING ROWS
// One row a timed path and input edge beyond the bound, design by design and path by path with the flavours and
// corners together, keyed eracm-tests:paths:<top>/<path>/<input edge>/<flavour>/<corner>: the project's own listed
// cases.
std::string miss_rows(const std::vector<FlavourPaths>& results, const std::string& command);

// SIGN-OFF BENCH
// The designs that the bench named paths gives with --designs in its command, in a sign-off configuration. A bench
// that is missing or a command without the option throws.
std::vector<std::string> bench_designs(const std::string& configuration, const std::string& source);
std::vector<std::string> read_bench_designs(const std::filesystem::path& configuration);

}  // namespace eracm::paths
