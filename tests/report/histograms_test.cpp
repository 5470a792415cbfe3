#include "report/histograms.h"

#include <gtest/gtest.h>

#include <algorithm>

#include <cctype>
#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>

#include "liberty/liberty.h"

using namespace eracm::report;
using eracm::kit::Flavour;

namespace {

const std::filesystem::path source = ERACM_SOURCE_DIR;
const std::filesystem::path cases = source / "tests" / "cases";
const std::filesystem::path scratch = std::filesystem::path(ERACM_BINARY_DIR) / "scratch" / "histograms";

std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const std::exception& error) {
    return error.what();
  }
  return "no error";
}

std::string read(const std::filesystem::path& file) {
  std::ifstream stream(file, std::ios::binary);
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

GridEntry entry(const std::string& cell, const std::string& table, double ours, double reference) {
  GridEntry result;
  result.file = cell + ".lib";
  result.cell = cell;
  result.pin = "Y";
  result.related_pin = "A";
  result.table = table;
  result.row = 3;
  result.column = 4;
  result.slew = 20;
  result.load = 1.44;
  result.ours = ours;
  result.reference = reference;
  result.error = (ours - reference) / reference;
  return result;
}

// READ LIBRARIES
eracm::liberty::ReadTable table(const std::string& name, double base) {
  eracm::liberty::ReadTable result;
  result.name = name;
  result.index_1 = {5, 10};
  result.index_2 = {0.36, 0.72, 1.44};
  result.values = {{base, base + 1, base + 2}, {base + 10, base + 11, base + 12.5}};
  return result;
}

eracm::liberty::ReadLibrary library(const std::string& name, double base) {
  eracm::liberty::ReadArc arc;
  arc.related_pin = "A";
  arc.timing_sense = "negative_unate";
  arc.timing_type = "combinational";
  for (const auto& table_name : eracm::liberty::table_names()) {
    arc.tables.push_back(table(table_name, base));
    base += 100;
  }
  eracm::liberty::ReadLibrary result;
  result.source = name;
  eracm::liberty::ReadPin input, output;
  input.name = "A";
  input.direction = "input";
  output.name = "Y";
  output.direction = "output";
  output.arcs = {arc};
  result.cells.push_back({"INVx1_ASAP7_75t_R", 1, {input, output}});
  return result;
}

// WRITTEN LIBRARIES
// The majority cell of tests/cases/cell on a 2 x 2 grid, under the name of a kit cell so that its flavour is known.
eracm::cell::Tables majority_tables(const std::string& cell, double scale, const std::vector<std::string>& cards,
                                    const std::string& card_source) {
  eracm::cell::Tables tables;
  tables.cell = cell;
  tables.header.time_unit = "1ps";
  tables.header.capacitive_load_unit = "1,ff";
  tables.header.voltage_map = {{"VDD", 0.7}, {"VSS", 0}};
  tables.header.operating_conditions = "PVT_0P7V_25C";
  tables.header.nom_voltage = 0.7;
  tables.header.nom_temperature = 25;
  tables.function = eracm::cell::cell_function(eracm::kit::Netlist::read(cases / "cell" / "cells.sp"), "TESTMAJI");
  tables.function.cell = cell;
  tables.grid = {{5, 10}, {0.36, 0.72}};
  double base = 10;
  for (const eracm::cell::Arc& arc : eracm::cell::find_arcs(tables.function)) {
    auto matrix = [&](double offset) {
      return eracm::cell::Matrix{{scale * (base + offset), scale * (base + offset + 1)},
                                 {scale * (base + offset + 3), scale * (base + offset + 7)}};
    };
    tables.arcs.push_back({arc, matrix(0), matrix(20), matrix(40), matrix(60)});
    base += 2;
  }
  for (const auto& input : tables.function.inputs) tables.capacitance[input] = {0.5, 0.6};
  tables.cards = cards;
  tables.card_source = card_source;
  return tables;
}

void write_pair(const std::filesystem::path& folder, const std::string& cell, double scale) {
  std::filesystem::remove_all(folder);
  eracm::liberty::write_cell(folder / "ours" / (cell + ".lib"),
                             majority_tables(cell, scale, {"eracm_nmos_rvt", "eracm_pmos_rvt"}, "eracm_tt.lib"),
                             "eracm liberty --cells " + cell);
  eracm::liberty::write_cell(folder / "reference" / (cell + ".lib"),
                             majority_tables(cell, 1, {"nmos_rvt", "pmos_rvt"}, "7nm_TT.pm"),
                             "eracm characterise --reference --cells " + cell);
}

// The corner of the files that write_pair writes.
LibraryCorner typical() {
  LibraryCorner corner;
  corner.name = "tt";
  corner.nom_voltage = 0.7;
  corner.nom_temperature = 25;
  corner.card_source = "eracm_tt.lib";
  corner.reference_source = "7nm_TT.pm";
  return corner;
}

ArcsItem arcs_item(const std::string& cell, const std::string& kind, double table_ps, double greatest_ps,
                   const std::string& corner = "tt") {
  ArcsItem item;
  item.cell = cell;
  item.kind = kind;
  item.name = cell + "/" + corner + "/" + kind + "/A-Y/rise";
  item.corner = corner;
  item.arc = "A-Y";
  item.edge = "rise";
  item.point = "grid";
  item.passed = true;
  item.table_ps = table_ps;
  item.ngspice_min_ps = greatest_ps - 1;
  item.ngspice_max_ps = greatest_ps;
  return item;
}

// MODEL
eracm::model::Parameters test_parameters() {
  eracm::model::Parameters parameters;
  parameters.type = 1;
  parameters.is = 5e-7;
  parameters.n = 1.02;
  parameters.vt0 = 0.34;
  parameters.cox = 4.4e-17;
  parameters.sigma = 0.01;
  parameters.zeta = 0.03;
  parameters.theta = 0.14;
  parameters.lambda = 0.25;
  parameters.cgso = 1.1e-17;
  parameters.cgdo = 1.1e-17;
  return parameters;
}

eracm::kit::Corner kit_corner(const std::string& name, double voltage, double temperature) {
  eracm::kit::Corner corner;
  corner.name = name;
  corner.nom_voltage = voltage;
  corner.nom_temperature = temperature;
  std::string tag = name;
  for (auto& letter : tag) letter = static_cast<char>(std::toupper(static_cast<unsigned char>(letter)));
  corner.header = "asap7sc7p5t_INVBUF_RVT_" + tag + "_nldm_220122.lib";
  return corner;
}

CornerReport small_corner() {
  CornerReport data;
  data.corner = kit_corner("tt", 0.7, 25);
  data.liberty = "liberty/tt";
  data.reference_liberty = "build/reference/liberty/tt";
  data.models = "models/tt";
  data.card_file = "7nm_TT.pm";
  data.grid = summarise_grid({entry("INVx1_ASAP7_75t_R", "cell_rise", 103, 100),
                              entry("INVx1_ASAP7_75t_R", "rise_transition", 80, 100),
                              entry("INVx1_ASAP7_75t_L", "cell_fall", 21.5, 20)});
  data.grid.files = {"INVx1_ASAP7_75t_L.lib", "INVx1_ASAP7_75t_R.lib"};
  data.grid.commands = {"eracm all --cells INVx1_ASAP7_75t_R INVx1_ASAP7_75t_L"};
  data.grid.reference_commands = {"eracm characterise --reference --cells INVx1_ASAP7_75t_R INVx1_ASAP7_75t_L"};
  data.kit = read_kit_comparison(cases / "report" / "kit_entries.csv");
  data.kit.source = "tests/cases/report/kit_entries.csv";
  data.arcs = compare_arcs({arcs_item("INVx1_ASAP7_75t_R", "delay", 50.5, 50)}, "report.json", "tt");

  CardErrors errors;
  errors.card = "nmos_rvt";
  errors.iv_fit = {{0.02, "V_G = 0.5 V, V_D = 0.7 V"}, {-0.09, "V_G = 0.15 V, V_D = 0.7 V"}};
  errors.iv_held_back = {{0.01, "V_G = 0.475 V, V_D = 0.7 V"}};
  errors.cv = {{0.2344, "cgd at V_G = 0.7 V, V_D = 0.2 V"}, {0.01, "cgg at V_G = 0.7 V, V_D = 0.2 V"}};
  data.cards.push_back(card_section(errors, "models/tt/R_n.param"));

  DepartureCurve curve;
  curve.card = "nmos_rvt";
  curve.is = 3.83e-7;
  curve.gate = 0.7;
  for (const double level : table_levels()) curve.table.push_back({level, 1, 1, 1 + level / 10});
  curve.curve = curve.table;
  data.departures.push_back(curve);
  data.simulator = "ngspice-45";
  data.iv_step = 0.025;
  data.cv_step = 0.1;
  data.device_runs = 3;
  data.plots = "build/reports/tt";
  return data;
}

ReportData small_report() {
  ReportData data;
  data.command = "eracm report --corners tt";
  data.signoff_report = "build/signoff/eracm/report.json";
  data.corners.push_back(small_corner());
  data.summary = summarise_corners(data.corners);
  return data;
}

std::vector<std::vector<Plot>> plots_of(const ReportData& data) {
  std::vector<std::vector<Plot>> plots;
  for (const auto& corner : data.corners) plots.push_back(plan_plots(corner));
  return plots;
}

}  // namespace

// HISTOGRAM
TEST(Histogram, ValueOnAnEdgeGoesToTheUpperBin) {
  EXPECT_EQ(bin_of(0.5, 0.5), 1);
  EXPECT_EQ(bin_of(0.4999, 0.5), 0);
  EXPECT_EQ(bin_of(0.5001, 0.5), 1);
  EXPECT_EQ(bin_of(0, 0.5), 0);
  EXPECT_EQ(bin_of(-0.5, 0.5), -1);
  EXPECT_EQ(bin_of(-0.5001, 0.5), -2);
  EXPECT_EQ(bin_of(-0.4999, 0.5), -1);
  EXPECT_EQ(bin_of(1.5, 0.5), 3);

  const Histogram histogram = histogram_of({1.0, 0.9999, 1.0001, -1.0}, 0.5, "case");
  EXPECT_EQ(histogram.first(), -2);
  EXPECT_EQ(histogram.last(), 2);
  EXPECT_EQ(histogram.count(-2), 1u);
  EXPECT_EQ(histogram.count(-1), 0u);
  EXPECT_EQ(histogram.count(1), 1u);
  EXPECT_EQ(histogram.count(2), 2u);
  EXPECT_EQ(histogram.count(7), 0u);
  EXPECT_EQ(histogram.entries, 4u);

  // One far value keeps one bin.
  const Histogram far = histogram_of({0.1, 3e7}, 0.5, "case");
  EXPECT_EQ(far.counts.size(), 2u);
  EXPECT_EQ(far.last(), 60000000);
}

TEST(Histogram, WorstAndMedianInBothOrders) {
  const Histogram first = histogram_of({-3, 1, 2}, 0.5, "case");
  EXPECT_DOUBLE_EQ(first.worst, -3);
  EXPECT_EQ(first.worst_at, 0u);
  EXPECT_DOUBLE_EQ(first.median, 2);

  const Histogram second = histogram_of({2, 1, -3}, 0.5, "case");
  EXPECT_DOUBLE_EQ(second.worst, -3);
  EXPECT_EQ(second.worst_at, 2u);
  EXPECT_DOUBLE_EQ(second.median, 2);

  EXPECT_DOUBLE_EQ(histogram_of({4, -3.5}, 0.5, "case").worst, 4);
  EXPECT_DOUBLE_EQ(histogram_of({-3.5, 4}, 0.5, "case").worst, 4);
  EXPECT_DOUBLE_EQ(histogram_of({1, -4, 2, -3}, 0.5, "case").median, 2.5);

  // A tie keeps the first.
  EXPECT_DOUBLE_EQ(histogram_of({3, -3}, 0.5, "case").worst, 3);
  EXPECT_DOUBLE_EQ(histogram_of({-3, 3}, 0.5, "case").worst, -3);
}

TEST(Histogram, BadInputFails) {
  EXPECT_NE(message_of([] { histogram_of({}, 0.5, "case"); }).find("case: a histogram of no values"),
            std::string::npos);
  EXPECT_THROW(histogram_of({1}, 0, "case"), ReportError);
  EXPECT_THROW(histogram_of({1}, -0.5, "case"), ReportError);
  EXPECT_THROW(histogram_of({1, std::nan("")}, 0.5, "case"), ReportError);
  EXPECT_THROW(histogram_of({1, INFINITY}, 0.5, "case"), ReportError);
}

// BOUND
TEST(EntryBound, BothLimitsMustBeMissed) {
  // 5 percent is the larger limit at 100 ps.
  EXPECT_FALSE(misses_bound(104.99, 100));
  EXPECT_TRUE(misses_bound(105.01, 100));
  EXPECT_FALSE(misses_bound(95.01, 100));
  EXPECT_TRUE(misses_bound(94.99, 100));
  // 2 ps is the larger limit at 20 ps.
  EXPECT_FALSE(misses_bound(21.99, 20));
  EXPECT_TRUE(misses_bound(22.01, 20));
  EXPECT_FALSE(misses_bound(18.01, 20));
  EXPECT_TRUE(misses_bound(17.99, 20));
  // Past one limit only.
  EXPECT_FALSE(misses_bound(103, 100));
  EXPECT_FALSE(misses_bound(21.5, 20));
}

TEST(EntryBound, KindOfTable) {
  EXPECT_EQ(kind_of_table("cell_rise"), Kind::delay);
  EXPECT_EQ(kind_of_table("cell_fall"), Kind::delay);
  EXPECT_EQ(kind_of_table("rise_transition"), Kind::slew);
  EXPECT_EQ(kind_of_table("fall_transition"), Kind::slew);
  EXPECT_THROW(kind_of_table("rise_constraint"), ReportError);
}

// FULL GRID
TEST(FullGrid, GroupsCellsAndMissesInBothOrders) {
  const std::vector<GridEntry> entries = {
      entry("INVx1_ASAP7_75t_R", "cell_rise", 104.99, 100),   // inside
      entry("INVx1_ASAP7_75t_R", "cell_fall", 94.99, 100),    // outside
      entry("NAND2xp5_ASAP7_75t_R", "cell_fall", 21.5, 20),   // 7.5 percent but 1.5 ps, inside
      entry("NAND2xp5_ASAP7_75t_R", "rise_transition", 22.01, 20),  // outside
      entry("INVx1_ASAP7_75t_L", "fall_transition", 30, 31)};
  const GridComparison first = summarise_grid(entries);
  ASSERT_EQ(first.groups.size(), 3u);
  EXPECT_EQ(first.groups[0].flavour, Flavour::R);
  EXPECT_EQ(first.groups[0].kind, Kind::delay);
  EXPECT_EQ(first.groups[0].cells, 2u);
  EXPECT_EQ(first.groups[0].histogram.entries, 3u);
  EXPECT_NEAR(first.groups[0].histogram.worst, 7.5, 1e-9);
  EXPECT_EQ(first.groups[0].worst.cell, "NAND2xp5_ASAP7_75t_R");
  EXPECT_NEAR(first.groups[0].histogram.median, 5.01, 1e-9);
  EXPECT_EQ(first.groups[1].kind, Kind::slew);
  EXPECT_EQ(first.groups[2].flavour, Flavour::L);

  ASSERT_EQ(first.misses.size(), 2u);
  EXPECT_EQ(first.misses[0].table, "cell_fall");
  EXPECT_EQ(first.misses[0].cell, "INVx1_ASAP7_75t_R");
  EXPECT_EQ(first.misses[1].table, "rise_transition");

  ASSERT_EQ(first.cells.size(), 3u);
  EXPECT_EQ(first.cells[1].cell, "INVx1_ASAP7_75t_R");
  EXPECT_EQ(first.cells[1].worst_delay.table, "cell_fall");

  const GridComparison second = summarise_grid({entries[4], entries[3], entries[2], entries[1], entries[0]});
  EXPECT_NEAR(second.groups[0].histogram.worst, 7.5, 1e-9);
  EXPECT_EQ(second.groups[0].worst.cell, "NAND2xp5_ASAP7_75t_R");
  EXPECT_EQ(second.cells[1].worst_delay.table, "cell_fall");
  ASSERT_EQ(second.misses.size(), 2u);
  EXPECT_EQ(second.misses[0].table, "rise_transition");
}

TEST(FullGrid, UnknownFlavourFails) {
  EXPECT_NE(message_of([] { summarise_grid({entry("TESTINV", "cell_rise", 1, 1)}); }).find("TESTINV"),
            std::string::npos);
  EXPECT_THROW(summarise_grid({}), ReportError);
}

TEST(FullGrid, LibrariesCompareEntryByEntry) {
  const auto ours = library("ours.lib", 10);
  auto reference = library("reference.lib", 10);
  reference.cells[0].pins[1].arcs[0].tables[2].values[1][2] = 230.5;  // cell_fall, ours 222.5
  const auto entries = compare_libraries(ours, reference);
  ASSERT_EQ(entries.size(), 24u);
  const GridEntry& changed = entries[2 * 6 + 5];
  EXPECT_EQ(changed.table, "cell_fall");
  EXPECT_EQ(changed.row, 1u);
  EXPECT_EQ(changed.column, 2u);
  EXPECT_DOUBLE_EQ(changed.slew, 10);
  EXPECT_DOUBLE_EQ(changed.load, 1.44);
  EXPECT_DOUBLE_EQ(changed.ours, 222.5);
  EXPECT_NEAR(changed.error, -8.0 / 230.5, 1e-12);
  EXPECT_EQ(changed.arc(), "A to Y");
  EXPECT_DOUBLE_EQ(entries[0].error, 0);
}

TEST(FullGrid, MismatchedArcsFail) {
  const auto ours = library("ours.lib", 10);
  auto expect_mismatch = [&](const std::function<void(eracm::liberty::ReadLibrary&)>& change) {
    auto reference = library("reference.lib", 10);
    change(reference);
    const std::string message = message_of([&] { compare_libraries(ours, reference); });
    EXPECT_NE(message.find("ours.lib against reference.lib"), std::string::npos) << message;
  };
  expect_mismatch([](auto& reference) { reference.cells[0].pins[1].arcs[0].when = "B"; });
  expect_mismatch([](auto& reference) { reference.cells[0].pins[1].arcs[0].related_pin = "B"; });
  expect_mismatch([](auto& reference) { reference.cells[0].pins[1].arcs.push_back(reference.cells[0].pins[1].arcs[0]); });
  expect_mismatch([](auto& reference) { reference.cells[0].pins[1].arcs[0].tables[1].index_2[2] = 1.5; });
  expect_mismatch([](auto& reference) { reference.cells[0].pins[1].arcs[0].tables[3].index_1 = {5, 10, 20}; });
  expect_mismatch([](auto& reference) { reference.cells[0].name = "INVx2_ASAP7_75t_R"; });
  expect_mismatch([](auto& reference) { reference.cells[0].pins[1].name = "Z"; });
}

TEST(FullGrid, FoldersOfWrittenFiles) {
  const auto folder = scratch / "folders";
  write_pair(folder, "MAJIxp5_ASAP7_75t_R", 1.01);
  eracm::liberty::write_cell(folder / "reference" / "MAJIxp5_ASAP7_75t_L.lib",
                             majority_tables("MAJIxp5_ASAP7_75t_L", 1, {"nmos_lvt", "pmos_lvt"}, "7nm_TT.pm"),
                             "eracm characterise --reference --cells MAJIxp5_ASAP7_75t_L");
  const GridComparison comparison = compare_folders(folder / "ours", folder / "reference", typical());
  EXPECT_EQ(comparison.files, std::vector<std::string>{"MAJIxp5_ASAP7_75t_R.lib"});
  EXPECT_EQ(comparison.reference_only, std::vector<std::string>{"MAJIxp5_ASAP7_75t_L.lib"});
  EXPECT_EQ(comparison.commands, std::vector<std::string>{"eracm liberty --cells MAJIxp5_ASAP7_75t_R"});
  ASSERT_EQ(comparison.groups.size(), 2u);
  // Every entry of ours is 1 percent above the reference.
  for (const auto& entry : comparison.entries) EXPECT_NEAR(entry.error, 0.01, 1e-5);
  EXPECT_NEAR(comparison.groups[0].histogram.median, 1, 1e-3);
  EXPECT_TRUE(comparison.misses.empty());
  const auto timing = eracm::cell::timing_groups(majority_tables("MAJIxp5_ASAP7_75t_R", 1, {"c"}, "f"));
  EXPECT_EQ(comparison.entries.size(), timing.size() * 4 * 4);
}

TEST(FullGrid, FolderFailures) {
  const auto folder = scratch / "failures";
  write_pair(folder, "MAJIxp5_ASAP7_75t_R", 1.01);

  // Swapped folders.
  EXPECT_NE(message_of([&] { compare_folders(folder / "reference", folder / "ours", typical()); }).find("not eracm cards"),
            std::string::npos);

  // A file of ours without its reference.
  write_pair(folder, "MAJIxp5_ASAP7_75t_R", 1.01);
  eracm::liberty::write_cell(folder / "ours" / "MAJIxp5_ASAP7_75t_L.lib",
                             majority_tables("MAJIxp5_ASAP7_75t_L", 1, {"eracm_nmos_lvt"}, "eracm_tt.lib"));
  const std::string missing = message_of([&] { compare_folders(folder / "ours", folder / "reference", typical()); });
  EXPECT_NE(missing.find("MAJIxp5_ASAP7_75t_L.lib: no reference file"), std::string::npos) << missing;

  // A reference with other arcs: the XNOR2 function gives other related pins.
  write_pair(folder, "MAJIxp5_ASAP7_75t_R", 1.01);
  auto other = majority_tables("MAJIxp5_ASAP7_75t_R", 1, {"nmos_rvt"}, "7nm_TT.pm");
  other.function = eracm::cell::cell_function(eracm::kit::Netlist::read(cases / "cell" / "cells.sp"), "TESTXNOR2");
  other.function.cell = other.cell;
  other.arcs.resize(eracm::cell::find_arcs(other.function).size(), other.arcs.front());
  const auto arcs = eracm::cell::find_arcs(other.function);
  for (std::size_t a = 0; a < arcs.size(); ++a) other.arcs[a].arc = arcs[a];
  other.capacitance.erase("C");
  eracm::liberty::write_cell(folder / "reference" / "MAJIxp5_ASAP7_75t_R.lib", other, "eracm characterise --reference");
  const std::string mismatch = message_of([&] { compare_folders(folder / "ours", folder / "reference", typical()); });
  EXPECT_NE(mismatch.find("ours/MAJIxp5_ASAP7_75t_R.lib against"), std::string::npos) << mismatch;

  // A garbled file names its line.
  write_pair(folder, "MAJIxp5_ASAP7_75t_R", 1.01);
  std::string text = read(folder / "ours" / "MAJIxp5_ASAP7_75t_R.lib");
  text.replace(text.find("values ("), 8, "values [");
  std::ofstream(folder / "ours" / "MAJIxp5_ASAP7_75t_R.lib", std::ios::binary) << text;
  const std::string garbled = message_of([&] { compare_folders(folder / "ours", folder / "reference", typical()); });
  EXPECT_NE(garbled.find("MAJIxp5_ASAP7_75t_R.lib:"), std::string::npos) << garbled;

  // Empty and missing folders.
  std::filesystem::create_directories(folder / "empty");
  EXPECT_NE(message_of([&] { compare_folders(folder / "empty", folder / "reference", typical()); }).find("no .lib file"),
            std::string::npos);
  EXPECT_NE(message_of([&] { compare_folders(folder / "nokit", folder / "reference", typical()); }).find("does not exist"),
            std::string::npos);
}

// KIT
// R delay +10, -5 and -4 percent: worst +10 on line 2, median 5. R slew +2 and -30: worst -30 on line 8, median
// 16. L delay +20. The constraint row on line 5 stays out.
TEST(KitEntries, HandCalculationOfTheCaseFile) {
  const KitComparison comparison = read_kit_comparison(cases / "report" / "kit_entries.csv");
  EXPECT_EQ(comparison.entries.size(), 6u);
  EXPECT_EQ(comparison.medians.constraints, 1u);
  ASSERT_EQ(comparison.groups.size(), 3u);

  const auto& delay = comparison.groups[0];
  EXPECT_EQ(delay.flavour, Flavour::R);
  EXPECT_EQ(delay.kind, Kind::delay);
  EXPECT_EQ(delay.cells, 2u);
  EXPECT_NEAR(delay.histogram.worst, 10, 1e-9);
  EXPECT_EQ(delay.worst.line, 2u);
  EXPECT_NEAR(delay.histogram.median, 5, 1e-9);
  EXPECT_EQ(delay.histogram.count(bin_of(-5, 0.5)), 1u);  // -5 exactly, in the bin from -5 to -4.5

  const auto& slew = comparison.groups[1];
  EXPECT_EQ(slew.kind, Kind::slew);
  EXPECT_NEAR(slew.histogram.worst, -30, 1e-9);
  EXPECT_EQ(slew.worst.line, 8u);
  EXPECT_EQ(slew.worst.table, "fall_transition");
  EXPECT_NEAR(slew.histogram.median, 16, 1e-9);

  EXPECT_EQ(comparison.groups[2].flavour, Flavour::L);
  EXPECT_NEAR(comparison.groups[2].histogram.median, 20, 1e-9);
}

TEST(KitEntries, GarbledOrMissingCsvFails) {
  const auto garbled = cases / "report" / "kit_garbled.csv";
  const std::string message = message_of([&] { read_kit_comparison(garbled); });
  EXPECT_NE(message.find(garbled.string() + ":3:"), std::string::npos) << message;

  const auto missing = cases / "report" / "nokit.csv";
  EXPECT_NE(message_of([&] { read_kit_comparison(missing); }).find(missing.string() + ": cannot read"),
            std::string::npos);
}

// ARCS ITEMS
TEST(ArcsItems, WorstAndMedianAgainstTheGreatestTimeInBothOrders) {
  ArcsItem capacitance;
  capacitance.cell = "INVx1_ASAP7_75t_R";
  capacitance.corner = "tt";
  capacitance.kind = "capacitance";
  std::vector<ArcsItem> items = {arcs_item("INVx1_ASAP7_75t_R", "delay", 52, 50),   // +4 percent
                                 arcs_item("NAND2xp5_ASAP7_75t_R", "delay", 47, 50),  // -6 percent
                                 arcs_item("INVx1_ASAP7_75t_R", "delay", 50.5, 50),   // +1 percent
                                 arcs_item("INVx1_ASAP7_75t_SL", "slew", 30, 30), capacitance};
  items[1].passed = false;
  const ArcsComparison first = compare_arcs(items, "report.json", "tt");
  EXPECT_EQ(first.items, 5u);
  EXPECT_EQ(first.timed, 4u);
  ASSERT_EQ(first.groups.size(), 2u);
  EXPECT_EQ(first.groups[0].histogram.entries, 3u);
  EXPECT_EQ(first.groups[0].passed, 2u);
  EXPECT_NEAR(first.groups[0].histogram.worst, -6, 1e-9);
  EXPECT_EQ(first.groups[0].worst.cell, "NAND2xp5_ASAP7_75t_R");
  EXPECT_NEAR(first.groups[0].histogram.median, 4, 1e-9);
  EXPECT_EQ(first.groups[1].flavour, Flavour::SL);
  EXPECT_EQ(first.groups[1].kind, Kind::slew);

  const ArcsComparison second = compare_arcs({items[2], items[1], items[0]}, "report.json", "tt");
  EXPECT_NEAR(second.groups[0].histogram.worst, -6, 1e-9);
  EXPECT_EQ(second.groups[0].worst.cell, "NAND2xp5_ASAP7_75t_R");
}

TEST(ArcsItems, NoTimedItemOrNoFlavourFails) {
  ArcsItem capacitance;
  capacitance.cell = "INVx1_ASAP7_75t_R";
  capacitance.corner = "tt";
  capacitance.kind = "capacitance";
  EXPECT_NE(message_of([&] { compare_arcs({capacitance}, "report.json", "tt"); })
                .find("report.json: the arcs check holds no delay or slew item of corner tt"),
            std::string::npos);
  EXPECT_NE(message_of([] { compare_arcs({arcs_item("TESTINV", "delay", 1, 1)}, "report.json", "tt"); }).find("TESTINV"),
            std::string::npos);
}

// FIT ERRORS
TEST(FitErrors, PointErrorsAgainstTheModel) {
  const auto parameters = test_parameters();
  const eracm::kit::Corner corner{"tt", 0.7, 25, {}};
  auto current = [&](double vd, double vg, double vs) {
    return eracm::fit::normalised_current(parameters, corner, vd, vg, vs);
  };
  eracm::fit::Measurement measurement;
  measurement.card = "nmos_rvt";
  measurement.corner = corner;
  measurement.iv = {{0.5, 0.7, 0, current(0.7, 0.5, 0) / 1.25, false},
                    {0.45, 0.3, 0, current(0.3, 0.45, 0) / 0.9, false},
                    {0.0, 0.05, 0, 1e-12, false},  // below the relative floor
                    {0.475, 0.7, 0, current(0.7, 0.475, 0), true},
                    {0.5, 0, 0.3, current(0, 0.5, 0.3) / 1.05, true}};
  const auto terminals = eracm::fit::terminals_of(1, 0.7, 0.2, 0.7, 0);
  const auto model = eracm::model::capacitances(parameters, eracm::model::Instance{}, terminals);
  measurement.cv = {{0.7, 0.2, model.cgg / 0.8, model.cgs, model.cgd / 1.1}};

  const CardErrors errors = card_errors(parameters, measurement);
  ASSERT_EQ(errors.iv_fit.size(), 2u);
  EXPECT_NEAR(errors.iv_fit[0].error, 0.25, 1e-12);
  EXPECT_EQ(errors.iv_fit[0].where, "V_G = 0.5 V, V_D = 0.7 V");
  EXPECT_NEAR(errors.iv_fit[1].error, -0.1, 1e-12);
  ASSERT_EQ(errors.iv_held_back.size(), 2u);
  EXPECT_NEAR(errors.iv_held_back[0].error, 0, 1e-12);
  EXPECT_NEAR(errors.iv_held_back[1].error, 0.05, 1e-12);
  EXPECT_EQ(errors.iv_held_back[1].where, "V_G = 0.5 V, V_S = 0.3 V (exchanged)");
  ASSERT_EQ(errors.cv.size(), 3u);
  EXPECT_NEAR(errors.cv[0].error, -0.2, 1e-12);
  EXPECT_NEAR(errors.cv[1].error, 0, 1e-12);
  EXPECT_NEAR(errors.cv[2].error, 0.1, 1e-12);
  EXPECT_EQ(errors.cv[2].where, "cgd at V_G = 0.7 V, V_D = 0.2 V");

  const CardSection section = card_section(errors, "models/tt/R_n.param");
  EXPECT_EQ(errors.iv_fit[section.iv_fit.worst_at].where, "V_G = 0.5 V, V_D = 0.7 V");
  EXPECT_NEAR(section.cv.worst, -20, 1e-9);
  EXPECT_NEAR(section.cv.median, 10, 1e-9);

  std::swap(measurement.iv[0], measurement.iv[1]);
  const CardSection swapped = card_section(card_errors(parameters, measurement), "models/tt/R_n.param");
  EXPECT_EQ(swapped.errors.iv_fit[swapped.iv_fit.worst_at].where, "V_G = 0.5 V, V_D = 0.7 V");
  EXPECT_NEAR(swapped.iv_fit.worst, 25, 1e-9);

  measurement.iv.resize(3);
  EXPECT_NE(message_of([&] { card_errors(parameters, measurement); }).find("card nmos_rvt"), std::string::npos);
}

// DEPARTURE
// i_f = 4, 2, 1 at ratios I_F/(phi_t g_ms) of 2.0, 1.6 and 1.2. At i_f = 3, halfway between the first two points,
// the ratio is 1.8 and the universal value (1 + sqrt(4))/2 = 1.5, so the departure is 1.2.
TEST(DepartureCurve, ComputedOnAShortSweep) {
  const double phit = eracm::model::thermal_voltage(25);
  eracm::fit::Sweep sweep;
  sweep.vg = 0.7;
  sweep.vs = {0, 0.01, 0.02};
  sweep.id = {4e-6, 2e-6, 1e-6};
  const std::vector<double> ratios = {2.0, 1.6, 1.2};
  for (std::size_t i = 0; i < 3; ++i) sweep.gms.push_back(sweep.id[i] / (phit * ratios[i]));
  sweep.gmg = {1e-5, 1e-5, 1e-5};
  sweep.gmd = {1e-7, 1e-7, 1e-7};

  const auto departures = departures_along(sweep, 1e-6, {3, 1.5}, phit);
  ASSERT_EQ(departures.size(), 2u);
  EXPECT_NEAR(departures[0].measured, 1.8, 1e-12);
  EXPECT_NEAR(departures[0].universal, 1.5, 1e-12);
  EXPECT_NEAR(departures[0].ratio, 1.2, 1e-12);
  // i_f = 1.5, halfway between 2 and 1: ratio 1.4 over (1 + sqrt(2.5))/2.
  EXPECT_NEAR(departures[1].ratio, 1.4 / ((1 + std::sqrt(2.5)) / 2), 1e-12);

  EXPECT_THROW(departures_along(sweep, 1e-6, {4.01}, phit), eracm::fit::FitError);
  EXPECT_THROW(departures_along(sweep, 1e-6, {0.99}, phit), eracm::fit::FitError);
}

TEST(DepartureCurve, LevelsOfTheCurve) {
  const auto& levels = curve_levels();
  ASSERT_EQ(levels.size(), 51u);
  EXPECT_NEAR(levels.front(), 1e-3, 1e-15);
  EXPECT_NEAR(levels[10], 1e-2, 1e-14);
  EXPECT_NEAR(levels.back(), 100, 1e-12);
}

TEST(DepartureCurve, ParameterFileMustAgree) {
  DepartureCurve curve;
  curve.card = "nmos_rvt";
  curve.gate = 0.7;
  const std::vector<double> ratios = {0.9992, 1.0027468, 0.99443999, 1.0971306, 2.4918443};
  for (std::size_t i = 0; i < ratios.size(); ++i) curve.table.push_back({table_levels()[i], 1, 1, ratios[i]});

  eracm::fit::ExtractionData extracted;
  extracted.departure_gate = 0.7;
  for (std::size_t i = 1; i < ratios.size(); ++i) extracted.departures.push_back({table_levels()[i], 0, 0, ratios[i]});
  EXPECT_NO_THROW(check_departures(curve, extracted, "R_n.param"));

  // A ratio 2e-9 relative off passes no more than a different one does, at either end of the table.
  for (const std::size_t row : {0u, 3u}) {
    auto off = extracted;
    off.departures[row].ratio *= 1 + 2e-9;
    EXPECT_NE(message_of([&] { check_departures(curve, off, "R_n.param"); }).find("R_n.param: the departure of nmos_rvt"),
              std::string::npos);
  }
  auto close = extracted;
  close.departures[3].ratio *= 1 + 5e-10;
  EXPECT_NO_THROW(check_departures(curve, close, "R_n.param"));

  auto gate = extracted;
  gate.departure_gate = 0.675;
  EXPECT_NE(message_of([&] { check_departures(curve, gate, "R_n.param"); }).find("V_G = 0.675 V there"),
            std::string::npos);
  auto level = extracted;
  level.departures[0].level = 0.2;
  EXPECT_NE(message_of([&] { check_departures(curve, level, "R_n.param"); }).find("i_f = 0.2"), std::string::npos);
}

// MARKDOWN
TEST(HistogramReport, TextNamesItsRunsAndMisses) {
  const ReportData data = small_report();
  const std::string text = report_text(data, plots_of(data));
  EXPECT_EQ(text.rfind("Generated by `eracm report --corners tt` for the corners tt from, at each corner, our Liberty "
                       "files",
                       0),
            0u)
      << text;
  EXPECT_NE(text.find("Do not edit.\n"), std::string::npos);
  EXPECT_NE(text.find("## Corner tt, 0.7 V, 25 C\n"), std::string::npos);
  EXPECT_NE(text.find("of the 2 files in liberty/tt, against the file of the same name in build/reference/liberty/tt"),
            std::string::npos);
  EXPECT_NE(text.find("The plots of this corner are in build/reports/tt."), std::string::npos);
  EXPECT_NE(text.find("- Our files: `eracm all --cells INVx1_ASAP7_75t_R INVx1_ASAP7_75t_L`"), std::string::npos);
  EXPECT_NE(text.find("- Reference files: `eracm characterise --reference"), std::string::npos);
  EXPECT_NE(text.find("tests/cases/report/kit_entries.csv"), std::string::npos);
  EXPECT_NE(text.find("(nfin = 1, l = 20 nm, 7nm_TT.pm at 25 C, type-normalised voltages up to 0.7 V, ngspice-45)"),
            std::string::npos);
  EXPECT_NE(text.find(" nA of the 25 mV grid of the runs, source and drain exchanged included. The fit points lie on "
                      "every other grid line in both voltages, and the held-back points are the rest."),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("cgd on the 100 mV grid."), std::string::npos);
  EXPECT_NE(text.find("| nmos_rvt | models/tt/R_n.param | 2 points, 5.50 % / -9.00 % | V_G = 0.15 V, V_D = 0.7 V |"),
            std::string::npos);

  // Only the slew entry of 20 ps below 100 ps misses both limits.
  EXPECT_NE(text.find("1 of the 3 entries do."), std::string::npos);
  EXPECT_NE(text.find("| INVx1_ASAP7_75t_R | rise_transition | A to Y | 20.0000 | 1.44000 | 80.0000 | 100.0000 | -20.00 % |"),
            std::string::npos);
  EXPECT_EQ(text.find("| INVx1_ASAP7_75t_L | cell_fall | A to Y |"), std::string::npos);
  EXPECT_NE(text.find("| R | delay | 1 | 1 | 3.00 % | +3.00 % |"), std::string::npos);
  EXPECT_NE(text.find("| 0.01 | 1.001 |"), std::string::npos);
  EXPECT_NE(text.find("| 2.5 to 3 | 0 | 0 | 0 |"), std::string::npos);  // +3 is on the edge of the next bin
  EXPECT_NE(text.find("| 3 to 3.5 | 1 | 0 | 0 |"), std::string::npos);
  EXPECT_NE(text.find("| below -10 | 0 | 1 | 0 |"), std::string::npos);
  EXPECT_NE(text.find("| INVx1_ASAP7_75t_L | 1 | 7.50 % | +7.50 % | - | - |"), std::string::npos);
  EXPECT_NE(text.find("| R | delay | 1 | 1 | 1.00 % | +1.00 % | INVx1_ASAP7_75t_R/tt/delay/A-Y/rise, table 50.5 ps, "
                      "ngspice 50 ps |"),
            std::string::npos);
  EXPECT_NE(text.find("8 plots were drawn."), std::string::npos);
}

TEST(HistogramReport, NoMissIsSaid) {
  ReportData data = small_report();
  data.corners[0].grid = summarise_grid({entry("INVx1_ASAP7_75t_R", "cell_rise", 101, 100),
                                         entry("INVx1_ASAP7_75t_L", "cell_fall", 20.2, 20)});
  data.summary = summarise_corners(data.corners);
  const std::string text = report_text(data, plots_of(data));
  EXPECT_NE(text.find("None of the 2 entries does."), std::string::npos);
}

// PLOTS
TEST(HistogramPlots, DrawnWithGnuplot) {
  const ReportData data = small_report();
  const auto plots = plan_plots(data.corners[0]);
  ASSERT_EQ(plots.size(), 3u + 3u + 1u + 1u);
  EXPECT_NE(plots[0].title.find("R delay at tt: liberty/tt against BSIM-CMG"), std::string::npos) << plots[0].title;
  const auto folder = scratch / "plots";
  std::filesystem::remove_all(folder);
  draw_plots(plots, folder, "gnuplot");
  for (const auto& plot : plots) {
    EXPECT_GT(std::filesystem::file_size(folder / (plot.name + ".png")), 0u) << plot.name;
  }
}

// The R slew entry of the small report is 80 ps against 100 ps, -20 percent, so the plot draws it in the bar
// just below -10 percent (centre -10.25) and its range starts one bin further out.
TEST(HistogramPlots, BinsBeyondTheSpanFoldIntoOneBar) {
  const auto plots = plan_plots(small_corner());
  const auto slew = std::find_if(plots.begin(), plots.end(), [](const Plot& plot) { return plot.name == "grid_R_slew"; });
  ASSERT_NE(slew, plots.end());
  EXPECT_NE(slew->data.find("\n-10.25 1\n"), std::string::npos) << slew->data;
  EXPECT_EQ(slew->data.find("-19.75"), std::string::npos) << slew->data;
  EXPECT_NE(slew->script.find("set xrange [-11:"), std::string::npos) << slew->script;

  // The R delay entry, +3 percent, stays in its own bin.
  const auto delay = std::find_if(plots.begin(), plots.end(), [](const Plot& plot) { return plot.name == "grid_R_delay"; });
  ASSERT_NE(delay, plots.end());
  EXPECT_NE(delay->data.find("\n3.25 1\n"), std::string::npos) << delay->data;
}

TEST(HistogramPlots, MissingGnuplotOrFailedPlotFails) {
  auto plots = plan_plots(small_corner());
  const auto folder = scratch / "failed_plots";
  EXPECT_NE(message_of([&] { draw_plots(plots, folder, "nokit-gnuplot"); }).find("is not installed or did not start"),
            std::string::npos);

  plots.resize(1);
  plots[0].script += "plot 'nokit.dat' using 1:2\n";
  const std::string message = message_of([&] { draw_plots(plots, folder, "gnuplot"); });
  EXPECT_NE(message.find(plots[0].name + ": gnuplot"), std::string::npos) << message;
}

// CORNERS
TEST(Corners, ListInItsOrder) {
  EXPECT_EQ(parse_corners("tt ff ss"), (std::vector<std::string>{"tt", "ff", "ss"}));
  EXPECT_EQ(parse_corners("  ss\ttt "), (std::vector<std::string>{"ss", "tt"}));
}

TEST(Corners, GarbledRepeatedOrEmptyListFails) {
  const std::string garbled = message_of([] { parse_corners("tt nokit"); });
  EXPECT_NE(garbled.find("unknown corner \"nokit\""), std::string::npos) << garbled;
  EXPECT_NE(message_of([] { parse_corners("tt,ff"); }).find("\"tt,ff\""), std::string::npos);
  EXPECT_NE(message_of([] { parse_corners("ff tt ff"); }).find("corner ff is named twice"), std::string::npos);
  EXPECT_NE(message_of([] { parse_corners(" "); }).find("names no corner"), std::string::npos);
}

// A tree with every input of tt and ff, as empty files, since the check only asks that they exist.
ReportInputs corner_tree(const std::filesystem::path& root) {
  std::filesystem::remove_all(root);
  ReportInputs inputs;
  inputs.corners = "tt ff";
  inputs.liberty = root / "liberty";
  inputs.reference_liberty = root / "reference";
  inputs.kit_comparisons = root / "signoff";
  inputs.signoff_report = root / "signoff" / "report.json";
  inputs.models = root / "models";
  inputs.report = root / "histograms.md";
  inputs.plots = root / "plots";
  inputs.build = root / "build";
  for (const std::string corner : {"tt", "ff"}) {
    const CornerInputs files = corner_inputs(inputs, corner);
    std::filesystem::create_directories(files.liberty);
    std::filesystem::create_directories(files.reference_liberty);
    std::filesystem::create_directories(files.models);
    std::filesystem::create_directories(files.kit_comparison.parent_path());
    std::ofstream(files.kit_comparison) << "";
    for (const auto& file : files.parameter_files) std::ofstream(file) << "";
  }
  return inputs;
}

TEST(Corners, InputsOfACornerLieInItsFolders) {
  ReportInputs inputs;
  const CornerInputs ff = corner_inputs(inputs, "ff");
  EXPECT_EQ(ff.liberty, std::filesystem::path("liberty/ff"));
  EXPECT_EQ(ff.reference_liberty, std::filesystem::path("build/reference/liberty/ff"));
  EXPECT_EQ(ff.kit_comparison, std::filesystem::path("build/signoff/eracm/models/reference.ff.csv"));
  EXPECT_EQ(ff.models, std::filesystem::path("models/ff"));
  EXPECT_EQ(ff.plots, std::filesystem::path("build/reports/ff"));
  ASSERT_EQ(ff.parameter_files.size(), 6u);
  EXPECT_EQ(ff.parameter_files.front(), std::filesystem::path("models/ff/R_n.param"));
  EXPECT_EQ(ff.parameter_files.back(), std::filesystem::path("models/ff/SL_p.param"));
}

TEST(Corners, MissingInputOfACornerFailsNamingIt) {
  const auto root = scratch / "corner_inputs";
  const ReportInputs inputs = corner_tree(root);
  EXPECT_NO_THROW(check_corner_inputs(corner_inputs(inputs, "tt")));
  EXPECT_NO_THROW(check_corner_inputs(corner_inputs(inputs, "ff")));

  auto fails_naming = [&](const std::filesystem::path& removed) {
    corner_tree(root);
    std::filesystem::remove_all(removed);
    const std::string message = message_of([&] { check_corner_inputs(corner_inputs(inputs, "ff")); });
    EXPECT_NE(message.find("corner ff: " + removed.string() + " does not exist"), std::string::npos) << message;
    EXPECT_NO_THROW(check_corner_inputs(corner_inputs(inputs, "tt")));
  };
  fails_naming(root / "liberty" / "ff");
  fails_naming(root / "reference" / "ff");
  fails_naming(root / "signoff" / "reference.ff.csv");
  fails_naming(root / "models" / "ff");
  fails_naming(root / "models" / "ff" / "L_p.param");
}

// The whole command stops on the missing input before it reads the kit or runs a deck, and writes no report.
TEST(Corners, ReportStopsOnAMissingCornerInput) {
  const auto root = scratch / "corner_report";
  ReportInputs inputs = corner_tree(root);
  std::filesystem::remove(root / "signoff" / "reference.ff.csv");
  const std::string message = message_of([&] { write_report(inputs, std::cerr); });
  EXPECT_NE(message.find("corner ff: " + (root / "signoff" / "reference.ff.csv").string() + " does not exist"),
            std::string::npos)
      << message;
  EXPECT_FALSE(std::filesystem::exists(inputs.report));

  inputs = corner_tree(root);
  inputs.corners = "tt nokit";
  EXPECT_NE(message_of([&] { write_report(inputs, std::cerr); }).find("unknown corner \"nokit\""), std::string::npos);
  EXPECT_FALSE(std::filesystem::exists(inputs.report));
}

// DEVICE DECKS
TEST(Corners, DeviceDeckRunsTheCornersCardsAndTemperature) {
  const auto fast = kit_corner("ff", 0.77, 0);
  const std::filesystem::path cards = "/kit/asap7/models/ngspice/7nm_FF.pm";
  const std::string deck = "eracm V_S sweeps of nmos_rvt at fixed V_G\n.include /kit/asap7/models/ngspice/7nm_FF.pm\n"
                           ".temp 0\n\nvrail rail 0 0\n.end\n";
  EXPECT_NO_THROW(check_device_deck(deck, "sweep_nmos_rvt", fast, cards));

  auto fails = [&](const std::string& text, const std::string& expected) {
    const std::string message = message_of([&] { check_device_deck(text, "sweep_nmos_rvt", fast, cards); });
    EXPECT_NE(message.find("deck sweep_nmos_rvt of corner ff: " + expected), std::string::npos) << message;
  };
  std::string typical_cards = deck;
  typical_cards.replace(typical_cards.find("7nm_FF"), 6, "7nm_TT");
  fails(typical_cards, "includes /kit/asap7/models/ngspice/7nm_TT.pm, not the corner's card file");
  std::string typical_temperature = deck;
  typical_temperature.replace(typical_temperature.find(".temp 0"), 7, ".temp 25");
  fails(typical_temperature, "runs at .temp 25, where the corner is at 0 C");
  std::string written_otherwise = deck;
  written_otherwise.replace(written_otherwise.find(".temp 0"), 7, ".TEMP 0.0");
  EXPECT_NO_THROW(check_device_deck(written_otherwise, "sweep_nmos_rvt", fast, cards));
  std::string just_off = deck;
  just_off.replace(just_off.find(".temp 0"), 7, ".temp 1e-6");
  fails(just_off, "runs at .temp 1e-6, where the corner is at 0 C");
  std::string no_temperature = deck;
  no_temperature.erase(no_temperature.find(".temp 0"), 8);
  fails(no_temperature, "has no .temp line");
  fails(deck + ".temp 0\n", "has 2 .temp lines");
  std::string garbled = deck;
  garbled.replace(garbled.find(".temp 0"), 7, ".temp {{temperature}}");
  fails(garbled, ".temp '{{temperature}}' is not a number");
  std::string no_cards = deck;
  no_cards.erase(no_cards.find(".include"), no_cards.find(".temp") - no_cards.find(".include"));
  fails(no_cards, "includes no card file");
}

TEST(Corners, GridStepOfTheRuns) {
  EXPECT_NEAR(grid_step({0.7, 0, 0.35, 0.7, 0.025, 0.05}, "case"), 0.025, 1e-15);
  EXPECT_NEAR(grid_step({0.1, 0.3, 0.2}, "case"), 0.1, 1e-15);
  EXPECT_NE(message_of([] { grid_step({0.7, 0.7}, "the C-V points"); }).find("the C-V points: fewer than two"),
            std::string::npos);
  EXPECT_THROW(grid_step({}, "case"), ReportError);
}

// SUMMARY OVER CORNERS
TEST(WorstCorner, GreatestMagnitudeInBothOrders) {
  EXPECT_EQ(worst_corners({{"tt", 1.5}, {"ff", 2.5}}, "case"), std::vector<std::string>{"ff"});
  EXPECT_EQ(worst_corners({{"ff", 2.5}, {"tt", 1.5}}, "case"), std::vector<std::string>{"ff"});

  // a signed worst counts by its magnitude
  EXPECT_EQ(worst_corners({{"tt", 4}, {"ss", -6}, {"ff", 5}}, "case"), std::vector<std::string>{"ss"});
  EXPECT_EQ(worst_corners({{"ff", 5}, {"ss", -6}, {"tt", 4}}, "case"), std::vector<std::string>{"ss"});

  // figures just apart do not tie
  EXPECT_EQ(worst_corners({{"tt", 2}, {"ff", std::nextafter(2.0, 3.0)}}, "case"), std::vector<std::string>{"ff"});
  EXPECT_EQ(worst_corners({{"ff", std::nextafter(2.0, 3.0)}, {"tt", 2}}, "case"), std::vector<std::string>{"ff"});
}

TEST(WorstCorner, TiedCornersAreAllNamedInTheOrderGiven) {
  EXPECT_EQ(worst_corners({{"tt", 1}, {"ff", 3}, {"ss", -3}}, "case"), (std::vector<std::string>{"ff", "ss"}));
  EXPECT_EQ(worst_corners({{"ss", -3}, {"tt", 1}, {"ff", 3}}, "case"), (std::vector<std::string>{"ss", "ff"}));
  EXPECT_EQ(worst_corners({{"tt", 0}, {"ff", 0}}, "case"), (std::vector<std::string>{"tt", "ff"}));
  EXPECT_EQ(worst_corners({{"tt", 2}}, "case"), std::vector<std::string>{"tt"});
}

TEST(WorstCorner, NoFigureOrOneNotFiniteFails) {
  EXPECT_NE(message_of([] { worst_corners({}, "R kit median"); }).find("R kit median: no corner"), std::string::npos);
  EXPECT_NE(message_of([] { worst_corners({{"tt", 1}, {"ff", std::nan("")}}, "R kit median"); })
                .find("R kit median: the figure of corner ff is not finite"),
            std::string::npos);
}

// Corner ff: R delay +6 and slew -4 against BSIM-CMG, so its pooled median is 5 and its worst +6, above tt's 5.5 and
// +3 (tt's entries +3, -20 and L +7.5 of small_corner, R pooled +3 and -20). The kit medians come from one file.
CornerReport fast_corner() {
  CornerReport data = small_corner();
  data.corner = kit_corner("ff", 0.77, 0);
  data.liberty = "liberty/ff";
  data.grid = summarise_grid({entry("INVx1_ASAP7_75t_R", "cell_rise", 106, 100),
                              entry("INVx1_ASAP7_75t_R", "rise_transition", 96, 100),
                              entry("INVx1_ASAP7_75t_L", "cell_fall", 20.2, 20)});
  data.grid.files = {"INVx1_ASAP7_75t_L.lib", "INVx1_ASAP7_75t_R.lib"};
  data.arcs = compare_arcs({arcs_item("INVx1_ASAP7_75t_R", "delay", 50.5, 50, "ff")}, "report.json", "ff");
  return data;
}

TEST(Summary, FiguresAndWorstCornerOfEachFlavourInBothOrders) {
  const auto check = [](const std::vector<CornerReport>& corners) {
    const auto rows = summarise_corners(corners);
    ASSERT_EQ(rows.size(), 6u);  // R and L, each with three figures
    EXPECT_EQ(rows[0].flavour, Flavour::R);
    EXPECT_EQ(rows[0].figure, "full grid median");
    EXPECT_EQ(rows[0].worst, std::vector<std::string>{"tt"});  // tt (3 + 20)/2 = 11.5 against ff 5
    EXPECT_EQ(rows[1].figure, "full grid worst");
    EXPECT_EQ(rows[1].worst, std::vector<std::string>{"tt"});  // -20 against +6
    EXPECT_EQ(rows[2].figure, "kit median");
    EXPECT_EQ(rows[2].worst, (std::vector<std::string>{corners[0].corner.name, corners[1].corner.name}));
    EXPECT_EQ(rows[3].flavour, Flavour::L);
    EXPECT_EQ(rows[3].worst, std::vector<std::string>{"tt"});  // 7.5 against 1
    for (const auto& figure : rows[0].figures) {
      EXPECT_NEAR(figure.value, figure.corner == "tt" ? 11.5 : 5, 1e-9) << figure.corner;
    }
    for (const auto& figure : rows[1].figures) {
      EXPECT_NEAR(figure.value, figure.corner == "tt" ? -20 : 6, 1e-9) << figure.corner;
    }
  };
  check({small_corner(), fast_corner()});
  check({fast_corner(), small_corner()});

  // ff worse on the R figures once tt's slew entry is within 1 percent
  CornerReport typical = small_corner();
  typical.grid = summarise_grid({entry("INVx1_ASAP7_75t_R", "cell_rise", 103, 100),
                                 entry("INVx1_ASAP7_75t_R", "rise_transition", 99, 100),
                                 entry("INVx1_ASAP7_75t_L", "cell_fall", 21.5, 20)});
  for (const auto& order : {std::vector<CornerReport>{typical, fast_corner()}, {fast_corner(), typical}}) {
    const auto rows = summarise_corners(order);
    EXPECT_EQ(rows[0].worst, std::vector<std::string>{"ff"});  // 5 against 2
    EXPECT_EQ(rows[1].worst, std::vector<std::string>{"ff"});  // +6 against +3
  }
}

// A corner whose files hold no L cell shows no L figure, says so, and leaves the worst corner to the others.
TEST(Summary, FlavourMissingAtOneCornerIsShownAndNamed) {
  CornerReport fast = fast_corner();
  fast.grid = summarise_grid({entry("INVx1_ASAP7_75t_R", "cell_rise", 106, 100)});
  fast.grid.files = {"INVx1_ASAP7_75t_R.lib"};
  ReportData data = small_report();
  data.corners.push_back(fast);
  data.summary = summarise_corners(data.corners);
  ASSERT_EQ(data.summary.size(), 6u);
  const SummaryRow& low = data.summary[3];
  EXPECT_EQ(low.flavour, Flavour::L);
  EXPECT_EQ(low.figure, "full grid median");
  EXPECT_EQ(low.absent, std::vector<std::string>{"ff"});
  EXPECT_EQ(low.worst, std::vector<std::string>{"tt"});
  EXPECT_TRUE(data.summary[5].absent.empty());  // the kit comparison of ff holds L

  const std::string text = report_text(data, plots_of(data));
  EXPECT_NE(text.find("| L | full grid median | 7.50 % | - | tt |\n"), std::string::npos) << text;
  EXPECT_NE(text.find("- L full grid median at ff: liberty/ff holds no entry of the flavour, so the worst corner of "
                      "the row is of the others.\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("- liberty/ff lacks INVx1_ASAP7_75t_L.lib, which another corner has.\n"), std::string::npos)
      << text;
  EXPECT_NE(text.find("| ff | 0.77 V | 0 C | 1 | 3 | asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib |"), std::string::npos)
      << text;

  EXPECT_NE(message_of([] { summarise_corners({}); }).find("no corner"), std::string::npos);
}

TEST(Summary, TextHasTheTableAndASectionACorner) {
  ReportData data = small_report();
  data.command = "eracm report --corners \"tt ff\"";
  data.corners.push_back(fast_corner());
  data.summary = summarise_corners(data.corners);
  const std::string text = report_text(data, plots_of(data));
  EXPECT_NE(text.find("for the corners tt and ff from"), std::string::npos);
  EXPECT_NE(text.find("| tt | 0.7 V | 25 C | 2 | 3 | asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib |\n"
                      "| ff | 0.77 V | 0 C | 2 | 3 | asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib |\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("| Flavour | Figure | tt | ff | Worst corner |\n| --- | --- | ---: | ---: | --- |\n"
                      "| R | full grid median | 11.50 % | 5.00 % | tt |\n"
                      "| R | full grid worst | -20.00 % | +6.00 % | tt |\n"
                      "| R | kit median | "),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("| L | full grid median | 7.50 % | 1.00 % | tt |\n"), std::string::npos) << text;
  EXPECT_NE(text.find("| L | kit median | 20.00 % | 20.00 % | tt and ff |\n"), std::string::npos) << text;

  const auto typical = text.find("## Corner tt, 0.7 V, 25 C\n");
  const auto fast = text.find("## Corner ff, 0.77 V, 0 C\n");
  const auto closing = text.find("## Not read or not run");
  ASSERT_NE(typical, std::string::npos);
  ASSERT_NE(fast, std::string::npos);
  EXPECT_LT(typical, fast);
  EXPECT_LT(fast, closing);
  EXPECT_NE(text.find("of the 2 files in liberty/ff, against"), std::string::npos);
  EXPECT_NE(text.find("INVx1_ASAP7_75t_R/ff/delay/A-Y/rise"), std::string::npos);
  EXPECT_NE(text.find("16 plots were drawn."), std::string::npos);
  EXPECT_EQ(text.find(" lacks "), std::string::npos);
  EXPECT_EQ(text.find("holds no entry of the flavour"), std::string::npos);
  EXPECT_NE(message_of([&] { report_text(data, {plan_plots(data.corners[0])}); }).find("do not match"),
            std::string::npos);
}

// ARCS ITEMS OF A CORNER
TEST(ArcsItems, OnlyTheCornersItemsAreRead) {
  const std::vector<ArcsItem> items = {arcs_item("INVx1_ASAP7_75t_R", "delay", 52, 50, "tt"),
                                       arcs_item("INVx1_ASAP7_75t_R", "delay", 47, 50, "ff"),
                                       arcs_item("INVx1_ASAP7_75t_L", "slew", 30, 30, "ff")};
  const ArcsComparison fast = compare_arcs(items, "report.json", "ff");
  EXPECT_EQ(fast.corner, "ff");
  EXPECT_EQ(fast.items, 2u);
  EXPECT_EQ(fast.timed, 2u);
  ASSERT_EQ(fast.groups.size(), 2u);
  EXPECT_NEAR(fast.groups[0].histogram.worst, -6, 1e-9);
  EXPECT_EQ(compare_arcs(items, "report.json", "tt").timed, 1u);

  const std::string none = message_of([&] { compare_arcs(items, "report.json", "ss"); });
  EXPECT_NE(none.find("report.json: the arcs check holds no delay or slew item of corner ss"), std::string::npos) << none;

  auto garbled = items;
  garbled.push_back(arcs_item("INVx1_ASAP7_75t_R", "delay", 50, 50, "nokit"));
  const std::string message = message_of([&] { compare_arcs(garbled, "report.json", "tt"); });
  EXPECT_NE(message.find("INVx1_ASAP7_75t_R/nokit/delay/A-Y/rise names the corner 'nokit'"), std::string::npos)
      << message;
}

// LIBERTY FILES OF ANOTHER CORNER
TEST(FullGrid, FilesOfAnotherCornerFail) {
  const auto folder = scratch / "other_corner";
  write_pair(folder, "MAJIxp5_ASAP7_75t_R", 1.01);
  EXPECT_NO_THROW(compare_folders(folder / "ours", folder / "reference", typical()));

  LibraryCorner fast = typical();
  fast.name = "ff";
  fast.card_source = "eracm_ff.lib";
  fast.reference_source = "7nm_FF.pm";
  const std::string cards = message_of([&] { compare_folders(folder / "ours", folder / "reference", fast); });
  EXPECT_NE(cards.find("names the card source 'eracm_tt.lib', not eracm_ff.lib of corner ff"), std::string::npos)
      << cards;

  LibraryCorner voltage = typical();
  voltage.nom_voltage = 0.77;
  const std::string supply = message_of([&] { compare_folders(folder / "ours", folder / "reference", voltage); });
  EXPECT_NE(supply.find("nom_voltage 0.7 V and nom_temperature 25 C, where corner tt has 0.77 V and 25 C"),
            std::string::npos)
      << supply;

  LibraryCorner temperature = typical();
  temperature.nom_temperature = 0;
  EXPECT_NE(message_of([&] { compare_folders(folder / "ours", folder / "reference", temperature); })
                .find("where corner tt has 0.7 V and 0 C"),
            std::string::npos);

  // a reference file run with another corner's cards
  LibraryCorner reference = typical();
  reference.reference_source = "7nm_SS.pm";
  EXPECT_NE(message_of([&] { compare_folders(folder / "ours", folder / "reference", reference); })
                .find("names the card source '7nm_TT.pm', not 7nm_SS.pm of corner tt"),
            std::string::npos);
}

TEST(FullGrid, NominalFiguresOfTheHeader) {
  const std::string head = "library (x) {\n  nom_temperature : 0;\n  nom_voltage : 0.77;\n}\n";
  const NominalFigures figures = nominal_figures(head, "case.lib");
  EXPECT_DOUBLE_EQ(figures.nom_voltage, 0.77);
  EXPECT_DOUBLE_EQ(figures.nom_temperature, 0);

  EXPECT_NE(message_of([] { nominal_figures("library (x) {\n  nom_voltage : 0.77;\n}\n", "case.lib"); })
                .find("case.lib: the library group has no nom_temperature"),
            std::string::npos);
  EXPECT_NE(message_of([] {
              nominal_figures("library (x) {\n  nom_temperature : 0;\n  nom_voltage : 0.77;\n  nom_voltage : 0.7;\n}\n",
                              "case.lib");
            }).find("case.lib:4: nom_voltage is repeated"),
            std::string::npos);
  EXPECT_NE(message_of([] {
              nominal_figures("library (x) {\n  nom_temperature : cold;\n  nom_voltage : 0.77;\n}\n", "case.lib");
            }).find("case.lib:2: nom_temperature 'cold' is not a number"),
            std::string::npos);
}
