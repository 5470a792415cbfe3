#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>

#include "liberty/liberty.h"

namespace {

using eracm::cell::ArcTables;
using eracm::cell::Matrix;
using eracm::cell::Tables;
using eracm::liberty::LibertyError;

const std::filesystem::path source = ERACM_SOURCE_DIR;
const std::filesystem::path cases = source / "tests" / "cases";
const std::filesystem::path scratch = std::filesystem::path(ERACM_BINARY_DIR) / "scratch" / "liberty";

eracm::kit::Header test_header() {
  eracm::kit::Header header;
  header.library_name = "nokit_header";
  header.time_unit = "1ps";
  header.capacitive_load_unit = "1,ff";
  header.voltage_unit = "1V";
  header.current_unit = "1mA";
  header.leakage_power_unit = "1pW";
  header.pulling_resistance_unit = "1kohm";
  header.nom_voltage = 0.7;
  header.nom_temperature = 25;
  header.nom_process = 1;
  header.slew_lower_rise = header.slew_lower_fall = 10;
  header.slew_upper_rise = header.slew_upper_fall = 90;
  header.input_threshold_rise = header.input_threshold_fall = 50;
  header.output_threshold_rise = header.output_threshold_fall = 50;
  header.slew_derate = 1;
  header.voltage_map = {{"VDD", 0.7}, {"VSS", 0}, {"GND", 0}};
  header.operating_conditions = "PVT_0P7V_25C";
  header.seconds_per_time_unit = 1e-12;
  header.farads_per_load_unit = 1e-15;
  return header;
}

// Every entry differs: base + 10 * slew row + load column / 10.
Matrix distinct(double base, std::size_t rows, std::size_t columns) {
  Matrix matrix(rows, std::vector<double>(columns));
  for (std::size_t i = 0; i < rows; ++i)
    for (std::size_t j = 0; j < columns; ++j) matrix[i][j] = base + 10.0 * i + 0.1 * j;
  return matrix;
}

Tables cell_tables(const std::string& cell, const std::vector<double>& loads) {
  Tables tables;
  tables.cell = cell;
  tables.header = test_header();
  tables.area = 0.08748;
  tables.function = eracm::cell::cell_function(eracm::kit::Netlist::read(cases / "cell" / "cells.sp"), "TESTMAJI");
  tables.function.cell = cell;
  tables.grid.slew = eracm::cell::refine_axis({5, 10, 20}, "slew");
  tables.grid.load = eracm::cell::refine_axis(loads, "load");
  const std::size_t rows = tables.grid.slew.size();
  const std::size_t columns = tables.grid.load.size();
  double base = 3;
  for (const eracm::cell::Arc& arc : eracm::cell::find_arcs(tables.function)) {
    tables.arcs.push_back(ArcTables{arc, distinct(base, rows, columns), distinct(base + 1, rows, columns),
                                    distinct(base + 2, rows, columns), distinct(base + 3, rows, columns)});
    base += 0.5;
  }
  tables.capacitance["A"] = {0.51234, 0.49876};
  tables.capacitance["B"] = {0.6, 0.61};
  tables.capacitance["C"] = {0.7, 0.7};
  tables.cards = {"nmos_rvt", "pmos_rvt"};
  tables.card_source = "7nm_TT.pm";
  return tables;
}

std::string read(const std::filesystem::path& file) {
  std::ifstream stream(file, std::ios::binary);
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

struct ToolRun {
  int status = -1;
  std::string output;
};

ToolRun run(const std::string& command) {
  ToolRun result;
  FILE* pipe = popen((command + " 2>&1").c_str(), "r");
  if (pipe == nullptr) return result;
  std::array<char, 4096> buffer{};
  while (fgets(buffer.data(), buffer.size(), pipe) != nullptr) result.output += buffer.data();
  result.status = pclose(pipe);
  return result;
}

// OpenSTA reads the file; the messages it prints, with the count of cells it loaded.
ToolRun sta_read(const std::filesystem::path& file, const std::string& cell) {
  std::filesystem::create_directories(scratch);
  const std::filesystem::path script = scratch / (file.stem().string() + ".tcl");
  std::ofstream(script) << "read_liberty " << file.string() << "\n"
                        << "puts \"loaded [llength [get_lib_cells */" << cell << "]]\"\n";
  return run("sta -no_init -no_splash -exit " + script.string());
}

void expect_sta_clean(const std::filesystem::path& file, const std::string& cell) {
  const ToolRun result = sta_read(file, cell);
  ASSERT_EQ(result.status, 0) << "sta did not run: " << result.output;
  EXPECT_EQ(result.output.find("Warning"), std::string::npos) << result.output;
  EXPECT_EQ(result.output.find("Error"), std::string::npos) << result.output;
  EXPECT_NE(result.output.find("loaded 1"), std::string::npos) << result.output;
}

void expect_yosys_clean(const std::filesystem::path& file) {
  const ToolRun result = run("yosys -q -p 'read_liberty -lib " + file.string() + "'");
  ASSERT_EQ(result.status, 0) << "yosys failed: " << result.output;
  EXPECT_EQ(result.output.find("ERROR"), std::string::npos) << result.output;
}

// NUMBERS
TEST(Fixed, RoundsToFixedDecimals) {
  EXPECT_EQ(eracm::liberty::fixed(12.345678, 4), "12.3457");
  EXPECT_EQ(eracm::liberty::fixed(0.36, 5), "0.36000");
  EXPECT_EQ(eracm::liberty::fixed(-1.5, 4), "-1.5000");
  EXPECT_EQ(eracm::liberty::fixed(-0.00001, 4), "0.0000");
  EXPECT_THROW(eracm::liberty::fixed(std::numeric_limits<double>::quiet_NaN(), 4), LibertyError);
  EXPECT_THROW(eracm::liberty::fixed(std::numeric_limits<double>::infinity(), 4), LibertyError);
}

TEST(Templates, NameCarriesTheAxisEnds) {
  eracm::cell::Grid grid;
  grid.slew = eracm::cell::refine_axis({5, 10, 20, 40, 80, 160, 320}, "slew");
  grid.load = eracm::cell::refine_axis({0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04}, "load");
  EXPECT_EQ(eracm::liberty::template_name(grid), "eracm_13x13_s5_320_c0p36_23p04");
}

// TEXT
TEST(Library, CellGroupCarriesFunctionArcsAndCapacitance) {
  const Tables tables = cell_tables("TESTMAJI", {0.36, 0.72, 1.44});
  const std::string text = eracm::liberty::library_text("TESTMAJI", {&tables}, "eracm liberty");
  EXPECT_EQ(text.rfind("/* Generated by `eracm liberty`", 0), 0u);
  EXPECT_NE(text.find("Model cards nmos_rvt, pmos_rvt from 7nm_TT.pm"), std::string::npos);
  EXPECT_NE(text.find("library (TESTMAJI) {"), std::string::npos);
  EXPECT_NE(text.find("function : \"(!A & !B) | (!A & !C) | (!B & !C)\";"), std::string::npos);
  EXPECT_NE(text.find("when : \"B & !C\";"), std::string::npos);
  EXPECT_NE(text.find("sdf_cond : \"B & ~C\";"), std::string::npos);
  EXPECT_NE(text.find("capacitance : 0.51234;"), std::string::npos);
  EXPECT_NE(text.find("rise_capacitance : 0.51234;"), std::string::npos);
  EXPECT_NE(text.find("fall_capacitance : 0.49876;"), std::string::npos);
  EXPECT_NE(text.find("capacitance : 0.61000;\n      rise_capacitance : 0.60000;"), std::string::npos);
  EXPECT_NE(text.find("max_capacitance : 1.44000;"), std::string::npos);
  EXPECT_NE(text.find("default_operating_conditions : PVT_0P7V_25C;"), std::string::npos);
  EXPECT_NE(text.find("capacitive_load_unit (1,ff);"), std::string::npos);
  EXPECT_EQ(text.find("normalized_driver_waveform"), std::string::npos);

  // Default arc of A first: worst of its two side states, 3.5 over 3.0 at the first point.
  const std::size_t first_timing = text.find("timing () {");
  const std::size_t first_when = text.find("when :");
  ASSERT_NE(first_timing, std::string::npos);
  EXPECT_LT(first_timing, first_when);
  const std::size_t row = text.find("\"3.5000, 3.6000, 3.7000, 3.8000, 3.9000\"", first_timing);
  EXPECT_LT(row, first_when);
}

TEST(Library, RebuildGivesTheSameText) {
  const Tables tables = cell_tables("TESTMAJI", {0.36, 0.72, 1.44});
  EXPECT_EQ(eracm::liberty::library_text("TESTMAJI", {&tables}, "eracm liberty"),
            eracm::liberty::library_text("TESTMAJI", {&tables}, "eracm liberty"));
}

TEST(Library, CellsWithDifferentLoadAxesShareOneFile) {
  const Tables small = cell_tables("TESTMAJIxp5", {0.36, 0.72, 1.44});
  const Tables large = cell_tables("TESTMAJIx4", {2.88, 5.76, 11.52});
  const std::string text = eracm::liberty::library_text("eracm_R_tt", {&small, &large}, "eracm liberty");
  EXPECT_NE(text.find("lu_table_template (eracm_5x5_s5_20_c0p36_1p44)"), std::string::npos);
  EXPECT_NE(text.find("lu_table_template (eracm_5x5_s5_20_c2p88_11p52)"), std::string::npos);

  const std::filesystem::path file = scratch / "eracm_R_tt.lib";
  eracm::liberty::write_text(file, text);
  const ToolRun result = sta_read(file, "TESTMAJI*");
  ASSERT_EQ(result.status, 0) << result.output;
  EXPECT_EQ(result.output.find("Warning"), std::string::npos) << result.output;
  EXPECT_NE(result.output.find("loaded 2"), std::string::npos) << result.output;
  expect_yosys_clean(file);
}

TEST(Library, TwoGridsUnderOneTemplateNameFail) {
  const Tables first = cell_tables("TESTMAJIa", {0.36, 0.72, 1.44});
  Tables second = cell_tables("TESTMAJIb", {0.36, 0.72, 1.44});
  second.grid.load[1] = 0.5;
  EXPECT_THROW(eracm::liberty::library_text("lib", {&first, &second}, "eracm liberty"), LibertyError);
}

TEST(Library, RepeatedCellOrMismatchedHeaderFails) {
  const Tables first = cell_tables("TESTMAJI", {0.36, 0.72, 1.44});
  EXPECT_THROW(eracm::liberty::library_text("lib", {&first, &first}, "eracm liberty"), LibertyError);

  Tables other = cell_tables("TESTMAJI2", {0.36, 0.72, 1.44});
  other.header.slew_upper_rise = 80;
  EXPECT_THROW(eracm::liberty::library_text("lib", {&first, &other}, "eracm liberty"), LibertyError);
  EXPECT_THROW(eracm::liberty::library_text("lib", {}, "eracm liberty"), LibertyError);

  Tables no_cards = cell_tables("TESTMAJI3", {0.36, 0.72, 1.44});
  no_cards.cards.clear();
  EXPECT_THROW(eracm::liberty::library_text("lib", {&no_cards}, "eracm liberty"), LibertyError);

  Tables no_supply = cell_tables("TESTMAJI4", {0.36, 0.72, 1.44});
  no_supply.header.voltage_map.erase("VDD");
  EXPECT_THROW(eracm::liberty::library_text("lib", {&no_supply}, "eracm liberty"), LibertyError);
}

// FILES
TEST(Files, FailedWriteLeavesThePreviousFile) {
  const std::filesystem::path file = scratch / "kept" / "TESTMAJI.lib";
  const Tables good = cell_tables("TESTMAJI", {0.36, 0.72, 1.44});
  eracm::liberty::write_cell(file, good);
  const std::string before = read(file);
  ASSERT_FALSE(before.empty());

  Tables bad = good;
  bad.arcs[2].cell_fall[1][1] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(eracm::liberty::write_cell(file, bad), std::runtime_error);
  EXPECT_EQ(read(file), before);
  EXPECT_FALSE(std::filesystem::exists(scratch / "kept" / "TESTMAJI.lib.partial"));
}

TEST(Files, FlavourLibraryName) {
  EXPECT_EQ(eracm::liberty::flavour_library_name(eracm::kit::Flavour::R), "eracm_R_tt");
  EXPECT_EQ(eracm::liberty::flavour_library_name(eracm::kit::Flavour::SL, "tt"), "eracm_SL_tt");
  EXPECT_EQ(eracm::liberty::flavour_library_name(eracm::kit::Flavour::L, "ss"), "eracm_L_ss");
}

// The name follows the figures, so the kit's FF_0.77_0 of the RVT FF SIMPLE files becomes PVT_0P77V_0C as in its
// other FF files.
TEST(Files, OperatingConditionsName) {
  EXPECT_EQ(eracm::liberty::operating_conditions_name(0.7, 25), "PVT_0P7V_25C");
  EXPECT_EQ(eracm::liberty::operating_conditions_name(0.77, 0), "PVT_0P77V_0C");
  EXPECT_EQ(eracm::liberty::operating_conditions_name(0.63, 100), "PVT_0P63V_100C");
  EXPECT_EQ(eracm::liberty::operating_conditions_name(1.2, -40), "PVT_1P2V_M40C");
  EXPECT_THROW(eracm::liberty::operating_conditions_name(0, 25), eracm::liberty::LibertyError);
  EXPECT_THROW(eracm::liberty::operating_conditions_name(0.7, std::nan("")), eracm::liberty::LibertyError);
}

// TOOLS
TEST(Tools, OpenStaAndYosysReadACellFile) {
  const std::filesystem::path file = scratch / "TESTMAJI.lib";
  const Tables tables = cell_tables("TESTMAJI", {0.36, 0.72, 1.44});
  eracm::liberty::write_cell(file, tables);
  expect_sta_clean(file, "TESTMAJI");
  expect_yosys_clean(file);
}

TEST(Tools, HeaderReadFromTheKitIsAccepted) {
  const eracm::kit::Paths paths = eracm::kit::Paths::from_environment();
  Tables tables = cell_tables("TESTMAJI", {0.36, 0.72, 1.44});
  tables.header = eracm::kit::read_header(paths.nldm_for_cell("NAND3xp33_ASAP7_75t_R", "tt"));
  const std::filesystem::path file = scratch / "kit_header.lib";
  eracm::liberty::write_cell(file, tables);
  expect_sta_clean(file, "TESTMAJI");
  expect_yosys_clean(file);
}

// The reading checks above must be able to fail: a table one value short draws a message from OpenSTA,
// and a missing brace stops Yosys.
TEST(Tools, GarbledLibertyIsReported) {
  const ToolRun sta = sta_read(cases / "liberty" / "short_table.lib", "TESTINV");
  EXPECT_TRUE(sta.status != 0 || sta.output.find("Warning") != std::string::npos ||
              sta.output.find("Error") != std::string::npos)
      << sta.output;

  const ToolRun yosys = run("yosys -q -p 'read_liberty -lib " + (cases / "liberty" / "open_brace.lib").string() + "'");
  EXPECT_TRUE(yosys.status != 0 || yosys.output.find("ERROR") != std::string::npos) << yosys.output;
}

}  // namespace
