#include "paths/study.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <sstream>

#include "fit/fit.h"
#include "liberty/liberty.h"
#include "liberty/merge.h"
#include "liberty/reader.h"
#include "paths/mapping.h"

namespace eracm::paths {

namespace fs = std::filesystem;

namespace {

std::string signed_percent(double error) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%+.2f %%", 100 * error);
  return buffer;
}

double median_of(std::vector<double> values) {
  if (values.empty()) throw PathsError("no pin capacitance to take the median of");
  std::sort(values.begin(), values.end());
  const std::size_t middle = values.size() / 2;
  return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

std::vector<TimedPath> every_path(const DefinitionPaths& result) {
  std::vector<TimedPath> timed;
  for (const auto& flavour : result.flavours) {
    const auto listed = listed_paths(flavour);
    timed.insert(timed.end(), listed.begin(), listed.end());
  }
  return timed;
}

// LIBRARIES AND MAPPING
// The flavour libraries of one definition at each corner, read by OpenSTA, and every design mapped onto those of TT
// and checked against its reference function.
using CornerTables = std::map<std::string, std::vector<cell::Tables>>;  // by corner

void build_definition(const StudyInputs& inputs, const CornerTables& tables, DefinitionPaths& result,
                      const fs::path& folder, const std::string& command) {
  fs::remove_all(folder);
  for (const auto& corner : inputs.corners) {
    const fs::path cells_folder = folder / "liberty" / corner;
    fs::create_directories(cells_folder);
    for (cell::Tables entry : tables.at(corner)) {
      entry.capacitance = cell::pin_capacitances(entry.function, entry.states, result.definition);
      result.capacitance[corner][entry.cell] = entry.capacitance;
      liberty::write_cell(cells_folder / (entry.cell + ".lib"), entry, command);
    }
    const auto libraries = liberty::write_flavour_libraries(cells_folder, folder / "liberty", command, corner);
    for (const auto& library : libraries) {
      const auto read = liberty::read_library(library);
      const fs::path log_folder = folder / "liberty" / ("opensta_" + read.name);
      const int count = liberty::opensta_read_cells(library, inputs.read_script, log_folder);
      if (count != static_cast<int>(read.cells.size())) {
        throw PathsError(library.string() + ": OpenSTA reads " + std::to_string(count) + " cells of " +
                         std::to_string(read.cells.size()));
      }
    }
  }

  for (const auto flavour : inputs.flavours) {
    const fs::path library = folder / "liberty" / (liberty::flavour_library_name(flavour, "tt") + ".lib");
    const auto cells = library_cells(liberty::read_library(library));
    check_library(cells, library.string());
    for (const auto& top : inputs.paths.designs) {
      const auto& function = reference(top);
      const auto mapped = run_yosys(inputs.map_script, inputs.sources / (top + ".v"), top, library,
                                    folder / "paths" / kit::suffix(flavour),
                                    function.netlist ? kit_cell_pairs(cells, library.string()) : "");
      const auto design = read_design(mapped.json, top);
      check_mapping(design, cells, library.string());
      check_function(design, cells);
    }
  }
}

}  // namespace

std::vector<DefinitionPaths> run_study(const StudyInputs& inputs, const kit::Paths& paths, const std::string& command) {
  if (inputs.cells.empty()) throw PathsError("the study names no cell");
  if (std::find(inputs.corners.begin(), inputs.corners.end(), "tt") == inputs.corners.end()) {
    throw PathsError("the study's corners leave out tt, where the designs are mapped");
  }

  // CELLS
  // Every deck is the main job's, so the cache answers them once the main job has run.
  CornerTables tables;
  run::Pool pool(inputs.cell_runs, inputs.paths.jobs);
  for (const auto& corner : inputs.corners) {
    const auto files =
        cell::eracm_files(inputs.paths.models / corner / fit::card_library_name(corner), inputs.paths.osdi);
    for (const auto& name : inputs.cells) {
      tables[corner].push_back(
          cell::characterise(pool, paths, name, cell::eracm_cards(kit::flavour_of_cell(name)), files, corner));
    }
  }
  std::cerr << "eracm capacitance-study: " << inputs.cells.size() << " cells at " << inputs.corners.size()
            << " corners, " << pool.simulations() << " ngspice runs\n";

  // DEFINITIONS
  std::vector<DefinitionPaths> results;
  for (const auto definition : cell::definitions()) {
    const fs::path folder = inputs.folder / cell::definition_name(definition);
    DefinitionPaths result;
    result.definition = definition;
    build_definition(inputs, tables, result, folder, command);

    PathsInputs timing = inputs.paths;
    timing.mapped = folder / "paths";
    timing.libraries = folder / "liberty";
    for (const auto& corner : inputs.corners) {
      timing.corner = corner;
      for (const auto flavour : inputs.flavours) result.flavours.push_back(time_flavour(timing, paths, flavour));
    }
    results.push_back(result);
  }
  return results;
}

// CHOICE
bool DefinitionFigures::eligible() const { return std::isfinite(optimistic) && optimistic >= -path_bound; }

DefinitionFigures definition_figures(const DefinitionPaths& result) {
  const auto timed = every_path(result);
  DefinitionFigures figures;
  figures.definition = result.definition;
  figures.worst = worst_sta(timed).sta_error();
  figures.optimistic = figures.worst;
  for (const auto& entry : timed) {
    figures.optimistic = std::min(figures.optimistic, entry.sta_error());
    if (!within_bound(entry.sta_error())) ++figures.misses;
  }
  return figures;
}

cell::Definition choose_definition(const std::vector<DefinitionFigures>& figures) {
  if (figures.empty()) throw PathsError("no definition of pin capacitance to choose from");
  const DefinitionFigures* chosen = nullptr;
  for (const auto& entry : figures) {
    if (!std::isfinite(entry.worst) || !std::isfinite(entry.optimistic)) {
      throw PathsError("definition " + cell::definition_name(entry.definition) + " has an error that is not finite");
    }
    if (entry.misses < 0) throw PathsError("definition " + cell::definition_name(entry.definition) + " has a negative count");
    if (!entry.eligible()) continue;
    const bool fewer = chosen && entry.misses < chosen->misses;
    const bool as_many_smaller =
        chosen && entry.misses == chosen->misses && std::fabs(entry.worst) < std::fabs(chosen->worst);
    if (!chosen || fewer || as_many_smaller) chosen = &entry;
  }
  if (!chosen) {
    throw PathsError("every definition of pin capacitance makes a path optimistic by more than " +
                     figure(100 * path_bound) + " percent");
  }
  return chosen->definition;
}

// REPORT
std::string study_report(const std::vector<DefinitionPaths>& results, cell::Definition written,
                         const std::string& command) {
  std::vector<DefinitionFigures> figures;
  for (const auto& result : results) figures.push_back(definition_figures(result));
  const cell::Definition chosen = choose_definition(figures);

  std::ostringstream out;
  out << "Generated by `" << command << "` from OpenSTA and ngspice runs of the mapped designs. Do not edit.\n\n";
  out << "# Pin capacitance study\n\n";
  out << "Every cell of the configuration is written once with each definition of pin capacitance, the flavour "
         "libraries of each corner are built from those files, and each design is mapped onto those of TT by Yosys "
         "and timed at each corner by OpenSTA against ngspice with BSIM-CMG, as in the timed paths. The delay and "
         "slew tables are the same in every definition. The charges come from the Table I charges of the eracm cards along a transient of "
      << figure(cell::capacitance_slew)
      << " ps (10 to 90 percent) into the cell's smallest index load, with the other inputs held at every level.\n\n";
  out << "| Definition | Charge |\n| --- | --- |\n";
  for (const auto& result : results) {
    out << "| " << cell::definition_name(result.definition) << " | " << cell::definition_about(result.definition)
        << " |\n";
  }

  out << "\nThe definition with the fewest paths beyond the bound of " << figure(100 * path_bound)
      << " percent is taken, counting each input edge of each path of every design, flavour and corner, and on a "
         "tie the one with the smallest worst error in either sign, unless it makes a path optimistic by more than "
         "the bound.\n\n";
  out << "| Definition | Paths beyond the bound | Worst error | Most optimistic error | Taken |\n"
         "| --- | ---: | ---: | ---: | --- |\n";
  for (const auto& entry : figures) {
    out << "| " << cell::definition_name(entry.definition) << " | " << entry.misses << " | "
        << signed_percent(entry.worst) << " | " << signed_percent(entry.optimistic) << " | "
        << (entry.definition == chosen ? "chosen" : entry.eligible() ? "no" : "no, optimistic past the bound")
        << " |\n";
  }
  out << "\nThe Liberty files carry definition " << cell::definition_name(written) << ".\n";

  // CAPACITANCE
  // Each pin's rise and fall figures over those of definition A, the median over every input of the flavour's cells
  // at the corner.
  const DefinitionPaths* whole = nullptr;
  for (const auto& result : results)
    if (result.definition == cell::Definition::whole_worst) whole = &result;
  if (whole) {
    out << "\n## Pin capacitance against definition A\n\n";
    out << "Median over every input of the flavour's cells of the rise and fall capacitance over that of "
           "definition A at the same corner.\n\n";
    out << "| Corner | Flavour |";
    for (const auto& result : results) out << " " << cell::definition_name(result.definition) << " |";
    out << "\n| --- | --- |";
    for (std::size_t k = 0; k < results.size(); ++k) out << " ---: |";
    out << "\n";
    for (const auto& [corner, reference_cells] : whole->capacitance) {
      for (const auto flavour : {kit::Flavour::R, kit::Flavour::L, kit::Flavour::SL}) {
        std::string row = "| " + corner + " | " + kit::suffix(flavour) + " |";
        bool any = false;
        for (const auto& result : results) {
          std::vector<double> ratios;
          const auto at_corner = result.capacitance.find(corner);
          if (at_corner == result.capacitance.end()) continue;
          for (const auto& [cell_name, pins] : at_corner->second) {
            if (kit::flavour_of_cell(cell_name) != flavour) continue;
            for (const auto& [pin, value] : pins) {
              const auto& reference_value = reference_cells.at(cell_name).at(pin);
              ratios.push_back(value.rise / reference_value.rise);
              ratios.push_back(value.fall / reference_value.fall);
            }
          }
          if (ratios.empty()) continue;
          any = true;
          char buffer[32];
          std::snprintf(buffer, sizeof buffer, "%.3f", median_of(ratios));
          row += std::string(" ") + buffer + " |";
        }
        if (any) out << row << "\n";
      }
    }
  }

  // DESIGNS
  // The worst signed error of each design and corner over the flavours, with the flavour that gives it.
  out << "\n## Worst path error\n\n";
  out << "Worst signed STA error of each design and corner over both input edges of every path in the three "
         "flavours, with the flavour.\n\n";
  out << "| Design | Corner |";
  for (const auto& result : results) out << " " << cell::definition_name(result.definition) << " |";
  out << "\n| --- | --- |";
  for (std::size_t k = 0; k < results.size(); ++k) out << " ---: |";
  out << "\n";
  if (!results.empty() && !results.front().flavours.empty()) {
    const auto& first = results.front().flavours;
    std::vector<std::string> corners;
    for (const auto& flavour : first)
      if (std::find(corners.begin(), corners.end(), flavour.corner) == corners.end()) corners.push_back(flavour.corner);
    for (std::size_t d = 0; d < first.front().designs.size(); ++d) {
      for (const auto& corner : corners) {
        out << "| " << first.front().designs[d].top << " | " << corner << " |";
        for (const auto& result : results) {
          std::vector<TimedPath> timed;
          std::vector<kit::Flavour> flavour_of;
          for (const auto& flavour : result.flavours) {
            if (flavour.corner != corner) continue;
            for (const auto& entry : flavour.designs.at(d).timed) {
              timed.push_back(entry);
              flavour_of.push_back(flavour.flavour);
            }
          }
          const TimedPath& worst = worst_sta(timed);
          const auto index = static_cast<std::size_t>(&worst - timed.data());
          out << " " << signed_percent(worst.sta_error()) << " (" << kit::suffix(flavour_of[index]) << ") |";
        }
        out << "\n";
      }
    }
  }
  return out.str();
}

}  // namespace eracm::paths
