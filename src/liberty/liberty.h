#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "cell/tables.h"
#include "kit/kit.h"

namespace eracm::liberty {

// Every failure names the file, library or cell.
struct LibertyError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// NUMBERS
// Fixed decimals in library units, so a rebuild from equal tables gives equal text.
constexpr int time_decimals = 4;         // ps
constexpr int capacitance_decimals = 5;  // fF
std::string fixed(double value, int decimals);

// TEXT
// Template names carry the ends of both axes (eracm_13x13_s5_320_c0p36_23p04), so cells with different load
// axes can share one library. Two different grids that would share a name are an error.
std::string template_name(const cell::Grid& grid);
std::string cell_group(const cell::Tables& tables);
std::string library_text(const std::string& library, const std::vector<const cell::Tables*>& cells,
                         const std::string& command);

// FILES
// Written to a temporary name beside the target and renamed, so a failed run leaves the previous file.
void write_text(const std::filesystem::path& file, const std::string& text);

// One library with one cell, named after the cell (liberty/tt/<cell>.lib).
void write_cell(const std::filesystem::path& file, const cell::Tables& tables,
                const std::string& command = "eracm liberty");

// The library of one flavour that merge.h builds from the committed files (build/liberty/eracm_R_tt.lib).
std::string flavour_library_name(kit::Flavour flavour, const std::string& corner = "tt");  // eracm_R_tt
// PVT_0P77V_0C for 0.77 V and 0 C, and PVT_1P2V_M40C for 1.2 V and -40 C
std::string operating_conditions_name(double voltage, double temperature);

}  // namespace eracm::liberty
