#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "cell/capacitance.h"
#include "paths/paths.h"

namespace eracm::paths {

// PIN CAPACITANCE STUDY
// Each definition of capacitance.h is written into every cell of the configuration at each corner, the flavour
// libraries are built from those files, the designs are mapped onto those of TT and their paths timed at each corner
// by OpenSTA against ngspice with BSIM-CMG. The delay tables are the same in every definition; only the pin
// capacitance differs.
struct StudyInputs {
  std::vector<std::string> cells;
  std::vector<std::string> corners = {"tt", "ff", "ss"};  // tt among them: the designs are mapped at TT
  std::filesystem::path cell_runs = "build";       // run folders and cache of the cell decks (the main job's)
  std::filesystem::path folder = "build/study";    // <definition>/liberty and <definition>/paths
  std::filesystem::path sources = "tests/cases/designs";
  std::filesystem::path map_script = "sta/map.tcl";
  std::filesystem::path read_script = "sta/read_library.tcl";
  std::vector<kit::Flavour> flavours = {kit::Flavour::R, kit::Flavour::L, kit::Flavour::SL};
  PathsInputs paths;  // designs, path lists, models, osdi and the runs of the path decks
};

using CellCapacitance = std::map<std::string, std::map<std::string, cell::PinCapacitance>>;  // by cell and pin

struct DefinitionPaths {
  cell::Definition definition = cell::Definition::whole_worst;
  std::map<std::string, CellCapacitance> capacitance;  // by corner
  std::vector<FlavourPaths> flavours;                  // each flavour at each corner, corner by corner
};

std::vector<DefinitionPaths> run_study(const StudyInputs& inputs, const kit::Paths& paths, const std::string& command);

// CHOICE
// Over every timed path and input edge of every design, flavour and corner: the count beyond the bound on whole
// paths, the error of greatest magnitude and the most negative error.
struct DefinitionFigures {
  cell::Definition definition = cell::Definition::whole_worst;
  int misses = 0;
  double worst = 0;       // signed, of greatest magnitude
  double optimistic = 0;  // the least (most negative) error
  bool eligible() const;  // no path optimistic by more than the bound on whole paths
};
DefinitionFigures definition_figures(const DefinitionPaths& result);

// The eligible definition with the fewest paths beyond the bound, then the smallest worst magnitude, then the first
// in the list. An empty list, an error that is not finite, a negative count, or a list in which no definition is
// eligible throws.
cell::Definition choose_definition(const std::vector<DefinitionFigures>& figures);

// REPORT
// written: the definition that the Liberty files carry.
std::string study_report(const std::vector<DefinitionPaths>& results, cell::Definition written,
                         const std::string& command);

}  // namespace eracm::paths
