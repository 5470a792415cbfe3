#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "cell/capacitance.h"
#include "paths/paths.h"

namespace eracm::paths {

// PIN CAPACITANCE STUDY
// Each definition of capacitance.h is written into every cell of the configuration, the flavour libraries are built
// from those files, the designs are mapped onto them and their paths timed by OpenSTA against ngspice with BSIM-CMG.
// The delay tables are the same in every definition; only the pin capacitance differs.
struct StudyInputs {
  std::vector<std::string> cells;
  std::filesystem::path cell_runs = "build";       // run folders and cache of the cell decks (the main job's)
  std::filesystem::path folder = "build/study";    // <definition>/liberty and <definition>/paths
  std::filesystem::path sources = "tests/cases/designs";
  std::filesystem::path map_script = "sta/map.tcl";
  std::filesystem::path read_script = "sta/read_library.tcl";
  std::vector<kit::Flavour> flavours = {kit::Flavour::R, kit::Flavour::L, kit::Flavour::SL};
  PathsInputs paths;  // designs, path lists, models, osdi and the runs of the path decks
};

struct DefinitionPaths {
  cell::Definition definition = cell::Definition::whole_worst;
  std::map<std::string, std::map<std::string, cell::PinCapacitance>> capacitance;  // by cell and pin
  std::vector<FlavourPaths> flavours;
};

std::vector<DefinitionPaths> run_study(const StudyInputs& inputs, const kit::Paths& paths, const std::string& command);

// CHOICE
// Over every timed path of every design and flavour: the error of greatest magnitude and the most negative error.
struct DefinitionFigures {
  cell::Definition definition = cell::Definition::whole_worst;
  double worst = 0;       // signed, of greatest magnitude
  double optimistic = 0;  // the least (most negative) error
  bool eligible() const;  // no path optimistic by more than the bound on whole paths
};
DefinitionFigures definition_figures(const DefinitionPaths& result);

// The eligible definition of the smallest worst magnitude, the first in the list on a tie. An empty list, an error
// that is not finite, or a list in which no definition is eligible throws.
cell::Definition choose_definition(const std::vector<DefinitionFigures>& figures);

// REPORT
// written: the definition that the Liberty files carry.
std::string study_report(const std::vector<DefinitionPaths>& results, cell::Definition written,
                         const std::string& command);

}  // namespace eracm::paths
