#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>
#include <set>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>

#include "cell/capacitance.h"
#include "cell/characterise.h"
#include "fit/fit.h"
#include "drive/drive.h"
#include "gmid/gmid.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "liberty/merge.h"
#include "paths/mapping.h"
#include "paths/paths.h"
#include "paths/study.h"
#include "report/histograms.h"
#include "report/median.h"
#include "report/pending.h"
#include "run/run.h"

namespace fs = std::filesystem;
using namespace eracm;

namespace {

// CELL SETS
// The CI sample stays fixed so that CI stays within its time. At TT, INVx1 and NAND2xp5 in every flavour fit all six
// cards, so a flavour map that gives one flavour another's cards fails the rebuilt check. At FF and SS the two R
// cells fit the R cards of the corner, so cards of another corner fail it.
// The specification's bound on the drain current at the delay bias points, percent.
const std::string drive_limit_pct = "5";

std::vector<std::string> ci_sample(const std::string& corner) {
  if (corner != "tt") return {"INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"};
  return {"INVx1_ASAP7_75t_R",    "INVx1_ASAP7_75t_L",     "INVx1_ASAP7_75t_SL",    "NAND2xp5_ASAP7_75t_R",
          "NAND2xp5_ASAP7_75t_L", "NAND2xp5_ASAP7_75t_SL", "NAND3xp33_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"};
}

// The OpenVAF build of the model lies beside the program in its build folder. The path is found at run time, so
// that the program's object compiles alike in every copy of the tree and the compiler cache serves them all.
fs::path compiled_model() {
  std::error_code error;
  const fs::path program = fs::read_symlink("/proc/self/exe", error);
  if (error) throw std::runtime_error("cannot find the program's own folder: " + error.message());
  return program.parent_path() / "eracm.osdi";
}

struct Arguments {
  std::string command;
  int jobs = 0;
  fs::path build = "build";
  fs::path models = "models";    // <corner>/ holds the parameter files and eracm_<corner>.lib
  fs::path reports = "reports";  // <corner>/ holds the extraction report and the gm/I_D tables
  fs::path liberty = "liberty";  // <corner>/ holds one Liberty file a cell
  std::string kit_name = "asap7";
  std::string corner_name;       // the kit's first corner when not given
  kit::Corner corner;            // read from the kit's headers once the command runs ngspice
  fs::path osdi = compiled_model();
  fs::path limits = "signoff/eracm.limits.toml";
  std::vector<std::string> cells;
  std::vector<std::string> positional;
  bool reference = false;
  std::string line;  // the command as given, for generated files

  kit::Kit kit() const { return kit::parse_kit(kit_name); }
  kit::Corner named_corner() const {
    kit::Corner named;
    named.kit = kit();
    named.name = kit::corner_name(named.kit, corner_name);
    return named;
  }
  fs::path model_folder() const { return models / kit::corner_folder(named_corner()); }
  fs::path card_library() const { return model_folder() / fit::card_library_name(named_corner()); }
  fs::path report_folder() const { return reports / kit::corner_folder(named_corner()); }
  fs::path liberty_folder() const { return liberty / corner_name; }
};

std::vector<std::string> words(const std::string& text) {
  std::istringstream stream(text);
  std::vector<std::string> found;
  std::string word;
  while (stream >> word) found.push_back(word);
  return found;
}

// The job count is left out of the recorded command, and so are the folders of the runs and of the files that the
// commands which fit and characterise write, since they change no result, so that a file rebuilt elsewhere equals the
// committed one. A word with spaces, such as a list of designs, is quoted so that the line runs again as written.
std::string recorded_command(int count, char** values) {
  const std::map<std::string, std::vector<std::string>> outputs = {
      {"all", {"--build", "--models", "--reports", "--liberty"}},
      {"fit", {"--build", "--models", "--reports"}},
      {"characterise", {"--build", "--liberty"}},
      {"gmid-tables", {"--build", "--reports"}}};
  std::vector<std::string> unrecorded = {"-j", "--jobs"};
  const auto written = count > 1 ? outputs.find(values[1]) : outputs.end();
  if (written != outputs.end()) unrecorded.insert(unrecorded.end(), written->second.begin(), written->second.end());
  std::string line = "eracm";
  for (int at = 1; at < count; ++at) {
    const std::string word = values[at];
    if (std::find(unrecorded.begin(), unrecorded.end(), word) != unrecorded.end() && at + 1 < count) {
      ++at;
      continue;
    }
    const auto joined = [&](const std::string& option) { return word.rfind(option + "=", 0) == 0; };
    if (std::any_of(unrecorded.begin(), unrecorded.end(), joined)) continue;
    if (word.size() > 2 && word.rfind("-j", 0) == 0) continue;
    line += " " + (word.find_first_of(" \t") == std::string::npos ? word : "\"" + word + "\"");
  }
  return line;
}

// COMMAND LINE
// The kit and its corner: tt, ff or ss of ASAP7, typ of SG13G2, whose folders are sg13g2/typ.
std::vector<std::string> all_corner_names() {
  auto names = kit::corner_names(kit::Kit::asap7);
  for (const auto& name : kit::corner_names(kit::Kit::sg13g2)) names.push_back(name);
  return names;
}

void add_kit_options(CLI::App& command, Arguments& arguments) {
  command.add_option("--kit", arguments.kit_name, "asap7, or sg13g2 for the fit and gm/I_D tables of its devices")
      ->check(CLI::IsMember({"asap7", "sg13g2"}))
      ->capture_default_str();
  command.add_option("--corner", arguments.corner_name, "kit corner: tt, ff or ss; typ on sg13g2 (default: the first)")
      ->check(CLI::IsMember(all_corner_names()));
}

// Options shared by the commands that run ngspice. --cells takes one quoted list, as the Makefile passes it.
void add_run_options(CLI::App& command, Arguments& arguments, std::string& cells, std::string& sample) {
  command.add_option("-j,--jobs", arguments.jobs, "workers, each running one ngspice at a time (default: every core)")
      ->check(CLI::NonNegativeNumber);
  auto* cells_option = command.add_option("--cells", cells, "cells by full name, in one quoted list");
  command.add_option("--sample", sample, "the fixed CI sample")->check(CLI::IsMember({"ci"}))->excludes(cells_option);
  add_kit_options(command, arguments);
  command.add_option("--models", arguments.models, "its <corner> folder holds the parameter files and the cards")
      ->capture_default_str();
  command.add_option("--reports", arguments.reports, "its <corner> folder holds the reports")->capture_default_str();
  command.add_option("--liberty", arguments.liberty, "its <corner> folder holds the Liberty files")->capture_default_str();
  command.add_option("--build", arguments.build, "folder of the run folders and the cache")->capture_default_str();
  command.add_option("--osdi", arguments.osdi, "compiled Verilog-A model")->capture_default_str();
  command.add_flag("--reference", arguments.reference, "characterise with the kit's BSIM-CMG cards");
}

// The kit cards that the flavour map chooses for the cells, n-type first.
std::vector<std::string> cards_of(const std::vector<std::string>& cells) {
  std::vector<std::string> cards;
  for (const auto& cell : cells) {
    const auto pair = kit::fitted_cards(kit::flavour_of_cell(cell));
    for (const auto& card : {pair.nmos, pair.pmos})
      if (std::find(cards.begin(), cards.end(), card) == cards.end()) cards.push_back(card);
  }
  return cards;
}

// GM/ID TABLES
struct GmidInputs {
  std::string card;
  double level = 0;
  double gm_over_id = 0;
  double vds = 0;
  std::string corner;            // the kit's first corner when not given
  std::string kit = "asap7";     // of the playback
  fs::path reports = "reports";  // <corner folder>/gmid holds the tables
};

// The tables of the parameter files, with the extracted values that each file holds.
void write_gmid_tables(run::Pool& pool, const kit::Paths& paths, const std::vector<fs::path>& files,
                       const kit::Corner& corner, const fs::path& folder, const std::string& line) {
  std::vector<gmid::Card> cards;
  for (const auto& file : files) {
    cards.push_back({file, fit::read_extraction_data(file)});
  }
  gmid::write_tables(pool, paths, cards, folder, corner, line);
  for (const auto& file : files) {
    std::cout << "gm/I_D table " << (folder / gmid::table_file_name(fit::card_of_parameter_file(file))).string()
              << "\n";
  }
}

int gmid_tables(const Arguments& arguments) {
  const auto paths = kit::Paths::from_environment();
  run::Pool pool(arguments.build, arguments.jobs);
  std::vector<fs::path> files;
  for (const auto& card : kit::table_cards(arguments.kit())) {
    files.push_back(arguments.model_folder() / fit::parameter_file_name(card));
  }
  write_gmid_tables(pool, paths, files, kit::read_corner(paths, arguments.kit(), arguments.corner_name),
                    arguments.report_folder() / "gmid", arguments.line);
  std::cout << "eracm: " << pool.simulations() << " ngspice runs, " << pool.retries() << " retried\n";
  return 0;
}

int gmid_look_up(const GmidInputs& inputs, bool inverse) {
  const std::string card = fit::card_of_parameter_file(inputs.card + ".param");
  kit::Corner corner;
  corner.kit = kit::kit_of_card(card);
  corner.name = kit::corner_name(corner.kit, inputs.corner.empty() ? kit::corner_names(corner.kit).front() : inputs.corner);
  const fs::path file = inputs.reports / kit::corner_folder(corner) / "gmid" / gmid::table_file_name(card);
  const auto table = gmid::read_table(file);
  const auto row =
      inverse ? gmid::inverse(table, inputs.gm_over_id, inputs.vds) : gmid::look_up(table, inputs.level, inputs.vds);
  const std::string tag = kit::device_model_tag(table.kit);
  std::cout << inputs.card << " (" << card << ") from " << file.string() << "\n"
            << "if = " << row.level << "\n"
            << "vds = " << row.vds << " V\n"
            << "vg = " << row.vg << " V\n"
            << "gmid_" << tag << " = " << row.gmid_kit << " 1/V\n"
            << "gmid_eracm = " << row.gmid_eracm << " 1/V\n"
            << "gmid_universal = " << row.gmid_universal << " 1/V\n"
            << "id_" << tag << " = " << row.id_kit << " A\n"
            << "id_eracm = " << row.id_eracm << " A\n"
            << "id_universal = " << row.id_universal << " A\n";
  return 0;
}

// WEAK-INVERSION STUDY
int study_weak_inversion(const Arguments& arguments, const fs::path& report) {
  const auto paths = kit::Paths::from_environment();
  run::Pool pool(arguments.build, arguments.jobs);
  auto measurements = fit::measure_cards(pool, paths, kit::table_cards(kit::Kit::sg13g2),
                                         kit::read_corner(paths, kit::Kit::sg13g2, "typ"));
  for (auto& measurement : fit::measure_cards(pool, paths, kit::device_cards(kit::Kit::asap7),
                                              kit::read_corner(paths, "tt"))) {
    measurements.push_back(std::move(measurement));
  }
  const auto rows = fit::study_weak_inversion(
      measurements, {fit::WeakTerm::none, fit::WeakTerm::ideality, fit::WeakTerm::gate_slope}, pool.workers());

  std::ostringstream text;
  text << "Generated by `" << arguments.line << "` from ngspice runs of the kit's models. Do not edit.\n\n"
       << "# Weak-inversion study\n\n"
       << "Each card is fitted with each weak-inversion term and otherwise with its kit's own rules: the SG13G2 core "
          "devices at typ (1.2 V, 25 C) with vdibl and gain free, and the ASAP7 cards at TT (0.7 V, 25 C) with both "
          "at 0. The term none is the paper's model, ideality reads m from the V_S sweeps and takes the crossings at "
          "1.5 m, and gate slope keeps m = 1 and fits weak_slope, the slope factor of V_P(V_G) far below threshold "
          "in the C++ copy. m read is the median of the readings of each card's V_S sweeps, and m of the card the value that "
          "the core takes so that the extraction on the model reads it, which sigma lowers. The held-back errors are "
          "those of the I-V grid. The three bias points are the test "
          "device's points of the I-V grid, as eracm over the kit's model minus 1.\n\n"
       << fit::study_table(rows);
  fs::create_directories(report.parent_path().empty() ? fs::path(".") : report.parent_path());
  std::ofstream stream(report);
  stream << text.str();
  if (!stream.flush()) throw std::runtime_error("cannot write " + report.string());
  std::cout << "eracm: " << report.string() << ", " << pool.simulations() << " ngspice runs\n";
  return 0;
}

// FIT
std::vector<fs::path> fit_models(run::Pool& pool, const kit::Paths& paths, const Arguments& arguments) {
  const auto cards = arguments.kit() == kit::Kit::asap7 ? cards_of(arguments.cells) : kit::device_cards(arguments.kit());
  const auto results = fit::fit_cards(pool, paths, cards, arguments.corner);

  fs::create_directories(arguments.model_folder());
  fs::create_directories(arguments.report_folder());
  std::vector<fs::path> files;
  for (const auto& result : results) {
    files.push_back(arguments.model_folder() / fit::parameter_file_name(result.card));
    fit::write_parameter_file(files.back(), result, arguments.line);
  }
  fit::write_model_cards(arguments.card_library(), files, arguments.line);

  // DRIVE AT THE DELAY BIAS POINTS
  // Every device geometry of the SG13G2 cells, in the kit's model and in the cards just written.
  std::string drive_table;
  if (arguments.corner.kit == kit::Kit::sg13g2) {
    if (!fs::is_regular_file(arguments.osdi)) {
      throw std::runtime_error(arguments.osdi.string() + ": the compiled model is missing (build the target osdi)");
    }
    const auto test_card = kit::table_cards(kit::Kit::sg13g2).front();
    const auto models = kit::device_deck(paths, arguments.corner, kit::test_device(paths, test_card)).models;
    const auto playbacks =
        drive::play_back(pool, paths, arguments.corner, drive::geometries(paths, drive::sg13g2_cells()), models,
                         fs::absolute(arguments.card_library()), arguments.osdi);
    drive_table = "\n## Drive at the delay bias points\n\nEvery device geometry (name: device, total width w in nm, "
                  "length l in nm, fingers ng) of the cells in the Cells column, run in " +
                  kit::device_model(arguments.corner.kit) + " and with its eracm card through the compiled model, at " +
                  "type-normalised biases with the source and body at 0 V. Each entry is the kit model's drain "
                  "current and the card's error against it. The drive row of signoff/sg13g2.toml holds them to " +
                  drive_limit_pct + " percent.\n\n" + drive::table_text(playbacks, std::stod(drive_limit_pct));
    const auto junctions =
        drive::play_back_junctions(pool, paths, arguments.corner, drive::geometries(paths, drive::sg13g2_cells()),
                                   models, fs::absolute(arguments.card_library()), arguments.osdi);
    drive_table += "\n## Drain junctions of the cells' geometries\n\nThe drain junction of every device geometry, "
                   "with the ad and pd of its device lines, run as the fit runs its junctions (drain, gate and source "
                   "at the rail, the body swept) in " + kit::device_model(arguments.corner.kit) +
                   " and with its eracm card through the compiled model. Each entry is the kit model's capacitance at "
                   "0 V and at the rail, and the charge from 0 V to the rail, with the card's error against it. The "
                   "junction row of signoff/sg13g2.toml holds them to " + drive_limit_pct + " percent.\n\n" +
                   drive::junction_table_text(junctions, std::stod(drive_limit_pct));
  }
  fit::write_extraction_report(arguments.report_folder() / "extraction.md", results, arguments.line, drive_table);
  std::vector<fs::path> table_files;
  for (const auto& card : kit::table_cards(arguments.corner.kit)) {
    for (const auto& file : files) {
      if (fit::card_of_parameter_file(file) == card) table_files.push_back(file);
    }
  }
  write_gmid_tables(pool, paths, table_files, arguments.corner, arguments.report_folder() / "gmid", arguments.line);

  for (const auto& result : results) {
    std::cout << result.card << ": I_S " << result.measured.is << " A, n " << result.measured.n_ratio << " and "
              << result.measured.n_slope << ", V_T0 " << result.measured.vt0 << " V, held-back I-V error worst "
              << 100 * result.held_back.worst << " %, median " << 100 * result.held_back.median << " %\n";
  }
  return files;
}

// CELLS
std::vector<cell::Tables> characterise_cells(run::Pool& pool, const kit::Paths& paths, const Arguments& arguments) {
  if (!arguments.reference && !fs::is_regular_file(arguments.osdi)) {
    throw std::runtime_error(arguments.osdi.string() + ": the compiled model is missing (build the target osdi)");
  }
  std::vector<cell::Tables> tables;
  for (const auto& name : arguments.cells) {
    const auto flavour = kit::flavour_of_cell(name);
    const auto cards = arguments.reference ? cell::reference_cards(flavour) : cell::eracm_cards(flavour);
    const auto files = arguments.reference ? cell::reference_files(paths, arguments.corner_name)
                                           : cell::eracm_files(arguments.card_library(), arguments.osdi);
    tables.push_back(cell::characterise(pool, paths, name, cards, files, arguments.corner_name));
    const auto& counts = tables.back().counts;
    std::cout << name << ": " << counts.decks << " decks, " << counts.cached << " cached, " << counts.transients
              << " transients, " << counts.retries << " retried\n";
  }
  return tables;
}

void write_liberty(const std::vector<cell::Tables>& tables, const Arguments& arguments) {
  fs::create_directories(arguments.liberty_folder());
  for (const auto& table : tables) {
    liberty::write_cell(arguments.liberty_folder() / (table.cell + ".lib"), table, arguments.line);
  }
}

// FLAVOUR LIBRARIES
// Every committed file of a flavour goes into one library, which OpenSTA must read with no warning.
struct LibraryInputs {
  fs::path committed = "liberty";  // <corner>/<cell>.lib
  fs::path output = "build/liberty";
  fs::path script = "sta/read_library.tcl";
  std::string corners = "tt ff ss";
};

int flavour_libraries(const LibraryInputs& inputs, const std::string& line) {
  std::vector<fs::path> written;
  for (const auto& word : words(inputs.corners)) {
    const std::string corner = kit::corner_name(word);
    const auto files = liberty::write_flavour_libraries(inputs.committed / corner, inputs.output, line, corner);
    written.insert(written.end(), files.begin(), files.end());
  }
  for (const auto& file : written) {
    const auto library = liberty::read_library(file);
    const int read = liberty::opensta_read_cells(file, inputs.script, inputs.output / ("opensta_" + library.name));
    if (read != static_cast<int>(library.cells.size())) {
      throw std::runtime_error(file.string() + ": OpenSTA reads " + std::to_string(read) + " cells of " +
                               std::to_string(library.cells.size()));
    }
    std::cout << file.string() << ": " << read << " cells, read by OpenSTA with no warning\n";
  }
  return 0;
}

// MAPPING
// The designs that the paths time, each with a reference function and a path list.
const std::string mapped_designs =
    "adder4 c17 mux4 fo4 fo4_nand3_a fo4_nand3_b fo4_nand3_c fo4_oai21_a1 fo4_oai21_b fo4_maji_a fo4_nand2_a";

struct MapInputs {
  fs::path sources = "tests/cases/designs";  // <top>.v
  std::string designs = mapped_designs;
  fs::path libraries = "build/liberty";
  fs::path output = "build/paths";
  fs::path script = "sta/map.tcl";
  std::string flavours = "R L SL";
};

int map_designs(const MapInputs& inputs) {
  int failures = 0;
  for (const auto& word : words(inputs.flavours)) {
    const auto flavour = kit::parse_flavour(word);
    const fs::path library = inputs.libraries / (liberty::flavour_library_name(flavour) + ".lib");
    std::map<std::string, paths::LibraryCell> cells;
    try {
      cells = paths::library_cells(liberty::read_library(library));
      const auto essentials = paths::check_library(cells, library.string());
      std::cout << word << ": the library has " << essentials.inverter << " and " << essentials.two_input << "\n";
    } catch (const std::exception& error) {
      std::cerr << "eracm map: " << word << ": " << error.what() << "\n";
      ++failures;
      continue;
    }

    for (const auto& top : words(inputs.designs)) {
      try {
        const auto& function = paths::reference(top);  // a top without a reference function stops before Yosys runs
        const auto mapped = paths::run_yosys(inputs.script, inputs.sources / (top + ".v"), top, library,
                                             inputs.output / word,
                                             function.netlist ? paths::kit_cell_pairs(cells, library.string()) : "");
        const auto design = paths::read_design(mapped.json, top);
        paths::check_mapping(design, cells, library.string());
        const int vectors = paths::check_function(design, cells);

        std::map<std::string, int> counts;
        for (const auto& instance : design.instances) ++counts[instance.cell];
        std::cout << word << " " << top << ": " << design.instances.size() << " instances (";
        bool first = true;
        for (const auto& [name, count] : counts) {
          std::cout << (first ? "" : ", ") << count << " " << name;
          first = false;
        }
        std::cout << "), area " << paths::figure(mapped.area) << " um2, every one of " << vectors
                  << " vectors agrees with the reference function; netlist " << mapped.netlist.string() << "\n";
      } catch (const std::exception& error) {
        std::cerr << "eracm map: " << word << " " << top << ": " << error.what() << "\n";
        ++failures;
      }
    }
  }
  return failures ? 1 : 0;
}

// TIMED PATHS
// In the sign-off's bench the runs go to its folder, BSIM-CMG comes from its model header, and the report is
// written beside them; the designs it times are the gated ones. Elsewhere the report reads them from the bench's
// command in the configuration.
struct PathsOptions {
  std::string designs = mapped_designs;
  std::string flavours = "R L SL";
  std::string corners = "tt ff ss";
  bool bench = false;
  bool misses = false;
  fs::path report;
  fs::path configuration = "signoff/eracm.toml";
  fs::path pending = "signoff/pending";
};

int time_paths(paths::PathsInputs inputs, const PathsOptions& options, const std::string& line) {
  fs::path report = options.report;
  inputs.designs = words(options.designs);
  std::vector<std::string> corners;
  if (options.bench) {
    const char* folder = std::getenv("SIGNOFF_DIR");
    const char* header = std::getenv("SIGNOFF_HEADER");
    try {
      corners = {kit::signoff_corner(kit::Paths::from_environment()).name};
    } catch (const std::exception& error) {
      std::cerr << "eracm paths: " << error.what() << "\n";
      return 1;
    }
    if (!folder || !header || !*folder || !*header) {
      std::cerr << "eracm paths: SIGNOFF_DIR and SIGNOFF_HEADER must be set for --bench\n";
      return 1;
    }
    inputs.runs = folder;
    inputs.header = header;
    report = fs::path(folder) / "paths.md";
  } else {
    try {
      for (const auto& word : words(options.corners)) corners.push_back(kit::corner_name(word));
    } catch (const std::exception& error) {
      std::cerr << "eracm paths: " << error.what() << "\n";
      return 1;
    }
  }
  inputs.runs = fs::absolute(inputs.runs);
  inputs.models = fs::absolute(inputs.models);
  inputs.osdi = fs::absolute(inputs.osdi);

  const auto paths = kit::Paths::from_environment();
  std::vector<paths::FlavourPaths> results;
  int failures = 0;
  // Outside the bench the exit status follows the gated designs among those timed.
  std::vector<std::string> gated, held_here;
  std::set<std::string> listed;
  try {
    gated = options.bench ? inputs.designs : paths::read_bench_designs(options.configuration);
    listed = paths::read_pending_path_keys(options.pending);
  } catch (const std::exception& error) {
    std::cerr << "eracm paths: " << error.what() << "\n";
    return 1;
  }
  for (const auto& top : gated) {
    if (std::find(inputs.designs.begin(), inputs.designs.end(), top) != inputs.designs.end()) held_here.push_back(top);
  }
  if (held_here.empty()) std::cerr << "eracm paths: no gated design is timed here, so no miss fails the command\n";
  for (const auto& corner : corners) {
    inputs.corner = corner;
    for (const auto& word : words(options.flavours)) {
      try {
        results.push_back(paths::time_flavour(inputs, paths, kit::parse_flavour(word)));
        paths::print_figures(results.back(), std::cout, listed);
        for (const auto& design : results.back().designs) {
          const auto& worst = paths::worst_sta(design.timed);
          std::cerr << "eracm paths: " << corner << " " << word << " " << design.top << " worst " << worst.path
                    << " (" << worst.vector << ") " << cell::edge_name(worst.input_edge) << " input: STA " << paths::figure(worst.sta)
                    << " ps, BSIM-CMG " << paths::figure(worst.bsimcmg) << " ps\n";
        }
        for (const auto& design : results.back().designs) {
          const bool held = std::find(gated.begin(), gated.end(), design.top) != gated.end();
          if (held || paths::within_bound(paths::worst_sta(design.timed).sta_error())) continue;
          std::cerr << "eracm paths: " << corner << " " << word << " " << design.top << " misses the bound of "
                    << paths::figure(100 * paths::path_bound) << " percent, and the gate does not hold it\n";
        }
        for (const auto& message : paths::stale_listed_paths(results.back(), listed)) {
          std::cerr << "eracm paths: " << message << "\n";
          ++failures;
        }
        if (held_here.empty()) continue;
        const auto held = paths::gated_paths(results.back(), held_here, listed);
        const auto& worst = paths::worst_sta(held);
        if (!paths::within_bound(worst.sta_error())) {
          std::cerr << "eracm paths: " << corner << " " << word << " misses the bound of "
                    << paths::figure(100 * paths::path_bound) << " percent on the gated designs less the listed misses, worst "
                    << worst.design << " " << worst.path << "\n";
          ++failures;
        }
      } catch (const std::exception& error) {
        std::cerr << "eracm paths: " << corner << " " << word << ": " << error.what() << "\n";
        ++failures;
      }
    }
  }
  if (options.misses) std::cout << paths::miss_rows(results, line);
  if (!report.empty() && !results.empty()) {
    try {
      liberty::write_text(report, paths::report_text(results, gated, line, listed));
      std::cerr << "eracm paths: report " << report.string() << "\n";
    } catch (const std::exception& error) {
      std::cerr << "eracm paths: " << error.what() << "\n";
      ++failures;
    }
  }
  return failures ? 1 : 0;
}

// PIN CAPACITANCE STUDY
// Every definition of pin capacitance on the timed paths of the designs. The command fails when the definition that
// the study chooses is not the one that the Liberty files carry.
struct StudyOptions {
  std::string cells;
  std::string corners = "tt ff ss";
  std::string designs = mapped_designs;
  std::string flavours = "R L SL";
  fs::path report = "reports/pin_capacitance.md";
};

int study_capacitance(paths::StudyInputs inputs, const StudyOptions& options, const std::string& line) {
  inputs.cells = words(options.cells);
  inputs.corners = words(options.corners);
  inputs.paths.designs = words(options.designs);
  inputs.flavours.clear();
  for (const auto& word : words(options.flavours)) inputs.flavours.push_back(kit::parse_flavour(word));
  inputs.paths.runs = fs::absolute(inputs.paths.runs);
  inputs.paths.models = fs::absolute(inputs.paths.models);
  inputs.paths.osdi = fs::absolute(inputs.paths.osdi);

  const auto paths = kit::Paths::from_environment();
  const auto results = paths::run_study(inputs, paths, line);
  std::vector<paths::DefinitionFigures> figures;
  for (const auto& result : results) {
    figures.push_back(paths::definition_figures(result));
    std::cout << "definition " << cell::definition_name(result.definition) << ": worst "
              << paths::figure(100 * figures.back().worst) << " %, most optimistic "
              << paths::figure(100 * figures.back().optimistic) << " %\n";
  }
  const auto chosen = paths::choose_definition(figures);
  liberty::write_text(options.report, paths::study_report(results, cell::liberty_definition, line));
  std::cout << "eracm capacitance-study: definition " << cell::definition_name(chosen) << " is chosen; report "
            << options.report.string() << "\n";
  if (chosen != cell::liberty_definition) {
    std::cerr << "eracm capacitance-study: the Liberty files carry definition "
              << cell::definition_name(cell::liberty_definition) << ", and the study chooses "
              << cell::definition_name(chosen) << "\n";
    return 1;
  }
  return 0;
}

// PIN CAPACITANCE CHECK
// The Table I figures of every pin, side state and edge of each cell against the charge drawn from the pin's source
// in a second transient with the same cards, held to second_simulation_bound.
std::string percent(double error) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%+.3f %%", 100 * error);
  return buffer;
}

int check_pin_capacitance(run::Pool& pool, const kit::Paths& paths, const Arguments& arguments) {
  if (!fs::is_regular_file(arguments.osdi)) {
    throw std::runtime_error(arguments.osdi.string() + ": the compiled model is missing (build the target osdi)");
  }
  int failures = 0;
  for (const auto& name : arguments.cells) {
    const auto flavour = kit::flavour_of_cell(name);
    const auto files = cell::eracm_files(arguments.card_library(), arguments.osdi);
    const auto setup = cell::prepare(paths, name, cell::eracm_cards(flavour), arguments.corner_name);

    const auto computed_decks = cell::plan_pin_decks(setup, files, cell::Measurement::charges);
    const auto drawn_decks = cell::plan_pin_decks(setup, files, cell::Measurement::source);
    std::vector<run::Job> jobs;
    for (const auto& deck : computed_decks) jobs.push_back(deck.job);
    const auto computed_results = pool.run(jobs);
    jobs.clear();
    for (const auto& deck : drawn_decks) jobs.push_back(deck.job);
    const auto drawn_results = pool.run(jobs);

    const auto computed =
        cell::assemble_states(setup, cell::cell_cards(setup, files), computed_decks, computed_results);
    const auto drawn = cell::assemble_states(setup, {}, drawn_decks, drawn_results);
    const auto differences = cell::compare_states(computed, drawn, setup.function);

    std::cout << name << ": Table I against the charge drawn from the pin's source, fF\n";
    int misses = 0;
    for (const auto& entry : differences) {
      const bool miss = !cell::within_bound(entry);
      misses += miss;
      std::cout << "  " << entry.state << " " << cell::edge_name(entry.input_edge) << " " << entry.charge << ": "
                << entry.computed << " against " << entry.drawn << ", " << percent(entry.error())
                << (miss ? "  MISS" : "") << "\n";
    }
    for (const auto definition : cell::definitions()) {
      std::cout << "  definition " << cell::definition_name(definition) << " (" << cell::definition_about(definition)
                << "), rise and fall:";
      for (const auto& [pin, value] : cell::pin_capacitances(setup.function, computed, definition)) {
        std::cout << " " << pin << " " << value.rise << " " << value.fall;
      }
      std::cout << "\n";
    }
    const auto& worst = cell::worst_difference(differences);
    std::cout << name << ": worst " << worst.state << " " << cell::edge_name(worst.input_edge) << " " << worst.charge
              << " " << percent(worst.error()) << " over " << differences.size() << " figures\n";
    if (misses) {
      std::cerr << "eracm pin-check: " << name << ": " << misses << " figures miss the second simulation by more than "
                << 100 * cell::second_simulation_bound << " percent\n";
      ++failures;
    }
  }
  return failures ? 1 : 0;
}

// JOBS
int list_jobs(run::Pool& pool, const kit::Paths& paths, const Arguments& arguments) {
  const auto cards = cards_of(arguments.cells);
  const auto& corner = arguments.corner;
  std::vector<run::Job> jobs;
  for (const auto& card : cards) {
    jobs.push_back(fit::sweep_job(paths, card, corner, corner.nom_voltage, fit::gate_voltages(corner.nom_voltage)));
    jobs.push_back(fit::iv_job(paths, card, corner));
    jobs.push_back(fit::cv_job(paths, card, corner));
  }

  // The gm/I_D decks follow the extraction of each parameter file, so they too wait for the fit.
  for (const auto& card : cards) {
    const fs::path file = arguments.model_folder() / fit::parameter_file_name(card);
    if (!fs::is_regular_file(file)) {
      std::cerr << "eracm: " << file.string() << " does not exist yet, so the gm/I_D deck of " << card
                << " is not listed\n";
      continue;
    }
    jobs.push_back(gmid::points_job(paths, card, corner, gmid::table_plan(fit::read_extraction_data(file), corner)));
  }

  // Cell decks name the fitted cards, so they can be listed only once the cards exist.
  const fs::path cards_file = arguments.card_library();
  if (arguments.reference || fs::is_regular_file(cards_file)) {
    for (const auto& name : arguments.cells) {
      const auto flavour = kit::flavour_of_cell(name);
      const auto map = arguments.reference ? cell::reference_cards(flavour) : cell::eracm_cards(flavour);
      const auto files = arguments.reference ? cell::reference_files(paths, arguments.corner_name)
                                             : cell::eracm_files(cards_file, arguments.osdi);
      const auto setup = cell::prepare(paths, name, map, arguments.corner_name);
      for (const auto& deck : cell::plan_decks(setup, files)) jobs.push_back(deck.job);
      const auto measurement = arguments.reference ? cell::Measurement::source : cell::Measurement::charges;
      for (const auto& deck : cell::plan_pin_decks(setup, files, measurement)) jobs.push_back(deck.job);
    }
  } else {
    std::cerr << "eracm: " << cards_file.string() << " does not exist yet, so no cell deck is listed\n";
  }
  for (const auto& line : pool.pending(jobs)) std::cout << line << "\n";
  return 0;
}

// CHECKS
int check_pending(const Arguments& arguments) {
  const auto rows = report::read_pending(arguments.positional.front());
  std::cout << "Open items in " << arguments.positional.front() << ": " << rows.size() << "\n";
  int accuracy = 0;
  for (const auto& row : rows) {
    const bool gate = report::names_accuracy_check(row, "eracm") || report::names_accuracy_check(row, "sg13g2");
    accuracy += gate;
    std::cout << (gate ? "  ACCURACY " : "  ") << row.key << "  " << row.reason << "\n";
  }
  if (accuracy) {
    std::cerr << "eracm: " << accuracy << " rows name an accuracy check, which may never stand on the list\n";
    return 1;
  }
  return 0;
}

}  // namespace

int main(int count, char** values) {
  Arguments arguments;
  arguments.line = recorded_command(count, values);
  std::string cells, sample;

  CLI::App app{"eracm fits the current-based MOS model to the kit's BSIM-CMG cards and writes Liberty from it"};
  app.require_subcommand(1);
  std::map<std::string, CLI::App*> commands;
  for (const auto& [name, about] : std::vector<std::pair<std::string, std::string>>{
           {"all", "sweeps, extraction, fit, cards and the Liberty files of the cells"},
           {"fit", "sweeps, extraction, fit, parameter files, cards and the extraction report"},
           {"characterise", "the Liberty files of the cells with the fitted cards, or the kit's with --reference"},
           {"jobs", "the simulations that are not cached yet, one shell line each"},
           {"pin-check", "the Table I pin capacitance of the cells against the charge drawn in a second simulation"}}) {
    commands[name] = app.add_subcommand(name, about);
    add_run_options(*commands[name], arguments, cells, sample);
  }

  auto* pending = app.add_subcommand("pending", "prints the pending list and fails when a row names an accuracy check");
  pending->add_option("file", arguments.positional, "the pending list")->required()->expected(1);
  commands["pending"] = pending;

  std::string median_corner;
  auto* median = app.add_subcommand("kit-median", "median error of each cell and flavour against the kit's tables");
  median->add_option("csv", arguments.positional, "the sign-off's models/reference.<corner>.csv")
      ->required()
      ->expected(1);
  median->add_option("--cells", cells, "cells by full name, in one quoted list")->required();
  median->add_option("--limits", arguments.limits, "the sign-off's limits file")->capture_default_str();
  median->add_option("--corner", median_corner, "the corner, where the file's name does not give it");
  commands["kit-median"] = median;

  report::ReportInputs report_inputs;
  auto* report = app.add_subcommand("report", "error histograms of the Liberty tables and the fits at each corner, "
                                              "with PNG plots");
  report->add_option("-j,--jobs", report_inputs.jobs, "workers for the device runs (default: every core)")
      ->check(CLI::NonNegativeNumber);
  report->add_option("--corners", report_inputs.corners, "corners, in one quoted list")->capture_default_str();
  report->add_option("--liberty", report_inputs.liberty, "its <corner> folders hold our Liberty files")
      ->capture_default_str();
  report->add_option("--reference-liberty", report_inputs.reference_liberty,
                     "its <corner> folders hold the Liberty files of eracm characterise --reference")
      ->capture_default_str();
  report->add_option("--kit-csv", report_inputs.kit_comparisons, "folder of the sign-off's reference.<corner>.csv")
      ->capture_default_str();
  report->add_option("--signoff-report", report_inputs.signoff_report, "the sign-off's report.json")
      ->capture_default_str();
  report->add_option("--models", report_inputs.models, "its <corner> folders hold the parameter files")
      ->capture_default_str();
  report->add_option("--output", report_inputs.report, "the Markdown report to write")->capture_default_str();
  report->add_option("--plots", report_inputs.plots, "its <corner> folders take the PNG plots")->capture_default_str();
  report->add_option("--build", report_inputs.build, "folder of the run folders and the cache")->capture_default_str();
  commands["report"] = report;

  GmidInputs gmid_inputs;
  auto* tables = app.add_subcommand("gmid-tables", "the gm/I_D tables of the kit's parameter files");
  tables->add_option("-j,--jobs", arguments.jobs, "workers, each running one ngspice at a time (default: every core)")
      ->check(CLI::NonNegativeNumber);
  add_kit_options(*tables, arguments);
  tables->add_option("--models", arguments.models, "its <corner> folder holds the parameter files")->capture_default_str();
  tables->add_option("--reports", arguments.reports, "the tables go to its <corner>/gmid folder")->capture_default_str();
  tables->add_option("--build", arguments.build, "folder of the run folders and the cache")->capture_default_str();
  commands["gmid-tables"] = tables;

  auto* look_up = app.add_subcommand("gmid", "interpolated gm/I_D, I_D at the test device and V_G at i_f and V_DS, "
                                             "or the i_f of the kit's gm/I_D");
  look_up->add_option("card", gmid_inputs.card, "R_n, R_p, L_n, L_p, SL_n or SL_p; lv_n or lv_p of SG13G2")
      ->required()
      ->check(CLI::IsMember({"R_n", "R_p", "L_n", "L_p", "SL_n", "SL_p", "lv_n", "lv_p"}));
  auto* level_option = look_up->add_option("--if", gmid_inputs.level, "forward inversion level i_f");
  auto* target_option = look_up->add_option("--gm-id", gmid_inputs.gm_over_id, "target gm/I_D of the kit's model, 1/V");
  level_option->excludes(target_option);
  look_up->add_option("--vds", gmid_inputs.vds, "V_DS in type-normalised volts")->required();
  look_up->add_option("--corner", gmid_inputs.corner, "kit corner: tt, ff or ss; typ for lv_n and lv_p (default: the first)")
      ->check(CLI::IsMember(all_corner_names()));
  look_up->add_option("--reports", gmid_inputs.reports, "its <corner>/gmid folder holds the tables")
      ->capture_default_str();
  commands["gmid"] = look_up;

  auto* playback = app.add_subcommand("gmid-playback", "the sign-off bench: interpolated gm/I_D and I_D against fresh "
                                                       "operating points of the kit's model");
  playback->add_option("--reports", gmid_inputs.reports, "its <corner folder>/gmid folder holds the tables of the "
                                                        "corner that SIGNOFF_CORNER names")
      ->capture_default_str();
  playback->add_option("--kit", gmid_inputs.kit, "asap7 or sg13g2")
      ->check(CLI::IsMember({"asap7", "sg13g2"}))
      ->capture_default_str();
  commands["gmid-playback"] = playback;

  fs::path study_report = "reports/weak_inversion_study.md";
  auto* weak_study = app.add_subcommand("weak-inversion-study", "each weak-inversion term on the SG13G2 core devices "
                                                                "and the ASAP7 cards at TT");
  weak_study->add_option("--report", study_report, "the study's report")->capture_default_str();
  weak_study->add_option("-j,--jobs", arguments.jobs, "parallel ngspice runs and fits, 0 for the core count");
  weak_study->add_option("--build", arguments.build, "run folders and cache")->capture_default_str();
  commands["weak-inversion-study"] = weak_study;

  fs::path drive_models = "models";
  std::string drive_held;
  auto* drive_playback = app.add_subcommand("drive-playback", "the sign-off bench: the drain current of every SG13G2 "
                                                               "cell geometry at the delay bias points, and its drain "
                                                               "junction, against the kit's model");
  drive_playback->add_option("--models", drive_models, "its sg13g2/<corner> folder holds the card library")
      ->capture_default_str();
  drive_playback->add_option("--held", drive_held, "the geometries that worst_pct covers, in one quoted list")
      ->required();
  std::string drive_held_junctions;
  drive_playback->add_option("--held-junctions", drive_held_junctions,
                             "the geometries that junction_worst_pct covers, in one quoted list")
      ->required();
  commands["drive-playback"] = drive_playback;

  LibraryInputs library_inputs;
  auto* libraries = app.add_subcommand("flavour-libraries", "one library a flavour from the committed Liberty files, "
                                                            "read by OpenSTA");
  libraries->add_option("--liberty", library_inputs.committed, "its <corner> folders hold the committed files")
      ->capture_default_str();
  libraries->add_option("--corners", library_inputs.corners, "corners, in one quoted list")->capture_default_str();
  libraries->add_option("--output", library_inputs.output, "folder of the flavour libraries")->capture_default_str();
  libraries->add_option("--script", library_inputs.script, "OpenSTA script that reads one library")
      ->capture_default_str();
  commands["flavour-libraries"] = libraries;

  MapInputs map_inputs;
  auto* map = app.add_subcommand("map", "Yosys maps the designs onto each flavour library, and each netlist is "
                                        "checked against its reference function");
  map->add_option("--designs", map_inputs.designs, "top modules, in one quoted list")->capture_default_str();
  map->add_option("--sources", map_inputs.sources, "folder of the Verilog, <top>.v")->capture_default_str();
  map->add_option("--libraries", map_inputs.libraries, "folder of the flavour libraries")->capture_default_str();
  map->add_option("--output", map_inputs.output, "the netlists go to its <flavour> folders")->capture_default_str();
  map->add_option("--script", map_inputs.script, "Yosys Tcl script")->capture_default_str();
  map->add_option("--flavours", map_inputs.flavours, "flavours, in one quoted list")->capture_default_str();
  commands["map"] = map;

  paths::PathsInputs path_inputs;
  path_inputs.osdi = compiled_model();
  path_inputs.runs = "build/paths/runs";
  PathsOptions path_options;
  auto* timed = app.add_subcommand("paths", "OpenSTA against ngspice on the sensitised paths of the mapped designs");
  timed->add_option("-j,--jobs", path_inputs.jobs, "workers, each running one ngspice at a time (default: every core)")
      ->check(CLI::NonNegativeNumber);
  timed->add_option("--designs", path_options.designs, "top modules, in one quoted list")->capture_default_str();
  timed->add_option("--mapped", path_inputs.mapped, "folder of eracm map")->capture_default_str();
  timed->add_option("--libraries", path_inputs.libraries, "folder of the flavour libraries")->capture_default_str();
  timed->add_option("--lists", path_inputs.lists, "folder of the path lists, <top>_paths.txt")->capture_default_str();
  timed->add_option("--script", path_inputs.sta_script, "OpenSTA Tcl script")->capture_default_str();
  timed->add_option("--models", path_inputs.models, "its <corner> folders hold the cards")->capture_default_str();
  timed->add_option("--corners", path_options.corners, "corners, in one quoted list (the bench takes SIGNOFF_CORNER)")
      ->capture_default_str();
  timed->add_option("--osdi", path_inputs.osdi, "compiled Verilog-A model")->capture_default_str();
  timed->add_option("--runs", path_inputs.runs, "folder of the run folders and the cache")->capture_default_str();
  timed->add_option("--flavours", path_options.flavours, "flavours, in one quoted list")->capture_default_str();
  timed->add_option("--report", path_options.report, "Markdown report to write");
  timed->add_option("--configuration", path_options.configuration,
                    "sign-off configuration whose bench paths names the gated designs, for the report")
      ->capture_default_str();
  timed->add_option("--pending", path_options.pending,
                    "pending list whose rows eracm-tests:paths:... are listed misses, left out of the gate")
      ->capture_default_str();
  timed->add_flag("--bench", path_options.bench, "run as the sign-off's bench, in SIGNOFF_DIR with SIGNOFF_HEADER");
  timed->add_flag("--misses", path_options.misses,
                  "print each path and input edge beyond the bound as a row of the pending list");
  commands["paths"] = timed;

  paths::StudyInputs study_inputs;
  study_inputs.paths.osdi = path_inputs.osdi;
  study_inputs.paths.runs = path_inputs.runs;
  StudyOptions study_options;
  auto* study = app.add_subcommand("capacitance-study", "each definition of pin capacitance on the timed paths of "
                                                        "the designs, and the one that the Liberty files must carry");
  study->add_option("-j,--jobs", study_inputs.paths.jobs, "workers, each running one ngspice at a time (default: every core)")
      ->check(CLI::NonNegativeNumber);
  study->add_option("--cells", study_options.cells, "cells by full name, in one quoted list")->required();
  study->add_option("--corners", study_options.corners, "corners, in one quoted list with tt among them")
      ->capture_default_str();
  study->add_option("--designs", study_options.designs, "top modules, in one quoted list")->capture_default_str();
  study->add_option("--flavours", study_options.flavours, "flavours, in one quoted list")->capture_default_str();
  study->add_option("--build", study_inputs.cell_runs, "run folders and cache of the cell decks")->capture_default_str();
  study->add_option("--study", study_inputs.folder, "folder of each definition's libraries and netlists")
      ->capture_default_str();
  study->add_option("--runs", study_inputs.paths.runs, "run folders and cache of the path decks")->capture_default_str();
  study->add_option("--models", study_inputs.paths.models, "its folder of each corner holds the corner's card library")
      ->capture_default_str();
  study->add_option("--osdi", study_inputs.paths.osdi, "compiled Verilog-A model")->capture_default_str();
  study->add_option("--report", study_options.report, "Markdown report to write")->capture_default_str();
  commands["capacitance-study"] = study;

  try {
    app.parse(count, values);
  } catch (const CLI::CallForHelp& help) {
    return app.exit(help);
  } catch (const CLI::CallForAllHelp& help) {
    return app.exit(help);
  } catch (const CLI::ParseError& error) {
    app.exit(error);
    return 2;
  }
  for (const auto& [name, command] : commands) {
    if (command->parsed()) arguments.command = name;
  }
  if (arguments.corner_name.empty()) arguments.corner_name = kit::corner_names(arguments.kit()).front();
  arguments.cells = words(cells);
  if (sample == "ci") arguments.cells = ci_sample(arguments.corner_name);
  // ngspice runs in the workers' folders, so every file that a deck loads is named by its absolute path.
  arguments.models = fs::absolute(arguments.models);
  arguments.osdi = fs::absolute(arguments.osdi);

  try {
    if (arguments.command == "pending") return check_pending(arguments);
    if (arguments.command == "kit-median") {
      if (arguments.cells.empty()) throw std::runtime_error("kit-median: --cells names no cell");
      return report::run_kit_median(arguments.positional.front(), arguments.limits, arguments.cells, median_corner,
                                    std::cout);
    }
    if (arguments.command == "flavour-libraries") return flavour_libraries(library_inputs, arguments.line);
    if (arguments.command == "map") return map_designs(map_inputs);
    if (arguments.command == "paths") return time_paths(path_inputs, path_options, arguments.line);
    if (arguments.command == "capacitance-study") return study_capacitance(study_inputs, study_options, arguments.line);
    if (arguments.command == "gmid-tables") return gmid_tables(arguments);
    if (arguments.command == "gmid-playback") {
      return gmid::run_playback(gmid_inputs.reports, kit::parse_kit(gmid_inputs.kit), std::cout, std::cerr);
    }
    if (arguments.command == "weak-inversion-study") return study_weak_inversion(arguments, study_report);
    if (arguments.command == "drive-playback") {
      kit::Corner corner;
      corner.kit = kit::Kit::sg13g2;
      corner.name = std::getenv("SIGNOFF_CORNER") ? std::getenv("SIGNOFF_CORNER") : "";
      const fs::path cards = drive_models / kit::corner_folder(corner) / fit::card_library_name(corner);
      return drive::run_bench(cards, compiled_model(), words(drive_held), words(drive_held_junctions), std::cout,
                              std::cerr);
    }
    if (arguments.command == "gmid") {
      if (level_option->count() + target_option->count() != 1) {
        std::cerr << "eracm: gmid needs --if or --gm-id\n";
        return 2;
      }
      return gmid_look_up(gmid_inputs, target_option->count() == 1);
    }
    if (arguments.command == "report") {
      report_inputs.command = arguments.line;
      report::write_report(report_inputs, std::cout);
      return 0;
    }

    // SG13G2 DEVICES
    // The kit's two core devices are fitted without cells, which follow in a later release.
    if (arguments.kit() == kit::Kit::sg13g2) {
      if (arguments.command != "fit" || !arguments.cells.empty() || arguments.reference) {
        std::cerr << "eracm: on sg13g2 only fit runs, on the kit's devices and without --cells, --sample or "
                     "--reference\n";
        return 2;
      }
      const auto paths = kit::Paths::from_environment();
      arguments.corner = kit::read_corner(paths, arguments.kit(), arguments.corner_name);
      run::Pool pool(arguments.build, arguments.jobs);
      fit_models(pool, paths, arguments);
      std::cout << "eracm: " << pool.simulations() << " ngspice runs, " << pool.retries() << " retried\n";
      return 0;
    }

    if (arguments.cells.empty()) {
      std::cerr << "eracm: " << arguments.command << " needs --cells or --sample ci\n";
      return 2;
    }
    kit::corner_name(arguments.corner_name);
    const auto paths = kit::Paths::from_environment();
    arguments.corner = kit::read_corner(paths, arguments.corner_name, arguments.cells);
    run::Pool pool(arguments.build, arguments.jobs);

    if (arguments.command == "jobs") return list_jobs(pool, paths, arguments);
    if (arguments.command == "pin-check") return check_pin_capacitance(pool, paths, arguments);
    if (arguments.command == "fit") {
      fit_models(pool, paths, arguments);
    } else if (arguments.command == "characterise") {
      write_liberty(characterise_cells(pool, paths, arguments), arguments);
    } else if (arguments.command == "all") {
      if (!arguments.reference) fit_models(pool, paths, arguments);
      write_liberty(characterise_cells(pool, paths, arguments), arguments);
    }
    std::cout << "eracm: " << pool.simulations() << " ngspice runs, " << pool.retries() << " retried\n";
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "eracm: " << error.what() << "\n";
    return 1;
  }
}
