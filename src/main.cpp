#include <algorithm>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cell/characterise.h"
#include "fit/fit.h"
#include "kit/kit.h"
#include "liberty/liberty.h"
#include "report/median.h"
#include "report/pending.h"
#include "run/run.h"

namespace fs = std::filesystem;
using namespace eracm;

namespace {

// CELL SETS
// The CI sample stays fixed so that CI stays within its time.
const std::vector<std::string> ci_sample = {"NAND3xp33_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"};

struct Arguments {
  std::string command;
  int jobs = 0;
  fs::path build = "build";
  fs::path models = "models";
  fs::path reports = "reports";
  fs::path liberty = "liberty/tt";
  fs::path osdi = fs::path(ERACM_BINARY_DIR) / "eracm.osdi";
  fs::path limits = "signoff/eracm.limits.toml";
  std::vector<std::string> cells;
  std::vector<std::string> positional;
  bool reference = false;
  std::string line;  // the command as given, for generated files
};

std::vector<std::string> words(const std::string& text) {
  std::istringstream stream(text);
  std::vector<std::string> found;
  std::string word;
  while (stream >> word) found.push_back(word);
  return found;
}

[[noreturn]] void usage(const std::string& complaint) {
  std::cerr << "eracm: " << complaint << "\n"
            << "usage: eracm all|fit|characterise [-j N] [--cells \"CELL ...\" | --sample ci] [--models DIR]\n"
            << "                 [--reports DIR] [--liberty DIR] [--build DIR] [--osdi FILE] [--reference]\n"
            << "       eracm jobs [same options]\n"
            << "       eracm pending FILE\n"
            << "       eracm kit-median CSV --cells \"CELL ...\" [--limits FILE]\n";
  std::exit(2);
}

Arguments parse(int count, char** values) {
  Arguments arguments;
  if (count < 2) usage("no command given");
  arguments.command = values[1];
  // The job count is left out of the recorded command, since it changes no result.
  arguments.line = "eracm";
  for (int at = 1; at < count; ++at) {
    if (std::string(values[at]) == "-j" && at + 1 < count) {
      ++at;
      continue;
    }
    arguments.line += std::string(" ") + values[at];
  }

  for (int at = 2; at < count; ++at) {
    const std::string word = values[at];
    auto next = [&]() -> std::string {
      if (at + 1 >= count) usage(word + " needs a value");
      return values[++at];
    };
    if (word == "-j") {
      arguments.jobs = std::stoi(next());
    } else if (word == "--cells") {
      for (const auto& cell : words(next())) arguments.cells.push_back(cell);
    } else if (word == "--sample") {
      if (next() != "ci") usage("the only sample is ci");
      arguments.cells = ci_sample;
    } else if (word == "--models") {
      arguments.models = next();
    } else if (word == "--reports") {
      arguments.reports = next();
    } else if (word == "--liberty") {
      arguments.liberty = next();
    } else if (word == "--build") {
      arguments.build = next();
    } else if (word == "--osdi") {
      arguments.osdi = next();
    } else if (word == "--limits") {
      arguments.limits = next();
    } else if (word == "--reference") {
      arguments.reference = true;
    } else if (!word.empty() && word[0] == '-') {
      usage("unknown option " + word);
    } else {
      arguments.positional.push_back(word);
    }
  }

  // ngspice runs in the workers' folders, so every file that a deck loads is named by its absolute path.
  arguments.models = fs::absolute(arguments.models);
  arguments.osdi = fs::absolute(arguments.osdi);
  return arguments;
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

double nominal_voltage(const kit::Paths& paths, const std::vector<std::string>& cells) {
  return kit::read_header(paths.nldm_for_cell(cells.front(), "tt")).nom_voltage;
}

// FIT
std::vector<fs::path> fit_models(run::Pool& pool, const kit::Paths& paths, const Arguments& arguments) {
  const auto cards = cards_of(arguments.cells);
  const double nom_voltage = nominal_voltage(paths, arguments.cells);
  const auto results = fit::fit_cards(pool, paths, cards, nom_voltage);

  fs::create_directories(arguments.models);
  fs::create_directories(arguments.reports);
  std::vector<fs::path> files;
  for (const auto& result : results) {
    files.push_back(arguments.models / fit::parameter_file_name(result.card));
    fit::write_parameter_file(files.back(), result, arguments.line);
  }
  fit::write_model_cards(arguments.models / "eracm_tt.lib", files, arguments.line);
  fit::write_extraction_report(arguments.reports / "extraction.md", results, arguments.line);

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
    const auto files = arguments.reference ? cell::reference_files(paths)
                                           : cell::eracm_files(arguments.models / "eracm_tt.lib", arguments.osdi);
    tables.push_back(cell::characterise(pool, paths, name, cards, files));
    const auto& counts = tables.back().counts;
    std::cout << name << ": " << counts.decks << " decks, " << counts.cached << " cached, " << counts.transients
              << " transients, " << counts.retries << " retried\n";
  }
  return tables;
}

void write_liberty(const std::vector<cell::Tables>& tables, const Arguments& arguments) {
  fs::create_directories(arguments.liberty);
  std::map<std::string, std::vector<const cell::Tables*>> by_flavour;
  for (const auto& table : tables) {
    liberty::write_cell(arguments.liberty / (table.cell + ".lib"), table, arguments.line);
    by_flavour[kit::suffix(kit::flavour_of_cell(table.cell))].push_back(&table);
  }

  // The flavour libraries are for Yosys and OpenSTA only, and are never committed.
  const fs::path folder = arguments.build / "liberty";
  fs::create_directories(folder);
  for (const auto& [suffix, cells] : by_flavour) {
    const auto name = liberty::flavour_library_name(kit::parse_flavour(suffix));
    liberty::write_library(folder / (name + ".lib"), name, cells, arguments.line);
  }
}

// JOBS
int list_jobs(run::Pool& pool, const kit::Paths& paths, const Arguments& arguments) {
  const auto cards = cards_of(arguments.cells);
  const double nom_voltage = nominal_voltage(paths, arguments.cells);
  std::vector<run::Job> jobs;
  for (const auto& card : cards) {
    jobs.push_back(fit::sweep_job(paths, card, nom_voltage, nom_voltage, fit::gate_voltages(nom_voltage)));
    jobs.push_back(fit::iv_job(paths, card, nom_voltage));
    jobs.push_back(fit::cv_job(paths, card, nom_voltage));
  }

  // Cell decks name the fitted cards, so they can be listed only once the cards exist.
  const fs::path cards_file = arguments.models / "eracm_tt.lib";
  if (arguments.reference || fs::is_regular_file(cards_file)) {
    for (const auto& name : arguments.cells) {
      const auto flavour = kit::flavour_of_cell(name);
      const auto map = arguments.reference ? cell::reference_cards(flavour) : cell::eracm_cards(flavour);
      const auto files =
          arguments.reference ? cell::reference_files(paths) : cell::eracm_files(cards_file, arguments.osdi);
      for (const auto& deck : cell::plan_decks(cell::prepare(paths, name, map), files)) jobs.push_back(deck.job);
    }
  } else {
    std::cerr << "eracm: " << cards_file.string() << " does not exist yet, so no cell deck is listed\n";
  }
  for (const auto& line : pool.pending(jobs)) std::cout << line << "\n";
  return 0;
}

// CHECKS
int check_pending(const Arguments& arguments) {
  if (arguments.positional.size() != 1) usage("pending needs the list's file");
  const auto rows = report::read_pending(arguments.positional.front());
  std::cout << "Open items in " << arguments.positional.front() << ": " << rows.size() << "\n";
  int accuracy = 0;
  for (const auto& row : rows) {
    const bool gate = report::names_accuracy_check(row, "eracm");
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
  const Arguments arguments = parse(count, values);
  try {
    if (arguments.command == "pending") return check_pending(arguments);
    if (arguments.command == "kit-median") {
      if (arguments.positional.size() != 1 || arguments.cells.empty()) usage("kit-median needs the CSV and --cells");
      return report::run_kit_median(arguments.positional.front(), arguments.limits, arguments.cells, std::cout);
    }

    if (arguments.cells.empty()) usage(arguments.command + " needs --cells or --sample ci");
    const auto paths = kit::Paths::from_environment();
    run::Pool pool(arguments.build, arguments.jobs);

    if (arguments.command == "jobs") return list_jobs(pool, paths, arguments);
    if (arguments.command == "fit") {
      fit_models(pool, paths, arguments);
    } else if (arguments.command == "characterise") {
      write_liberty(characterise_cells(pool, paths, arguments), arguments);
    } else if (arguments.command == "all") {
      if (!arguments.reference) fit_models(pool, paths, arguments);
      write_liberty(characterise_cells(pool, paths, arguments), arguments);
    } else {
      usage("unknown command " + arguments.command);
    }
    std::cout << "eracm: " << pool.simulations() << " ngspice runs, " << pool.retries() << " retried\n";
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "eracm: " << error.what() << "\n";
    return 1;
  }
}
