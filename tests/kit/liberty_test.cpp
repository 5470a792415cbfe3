#include "support.h"

#include <zlib.h>

namespace {

using eracm::kit::Flavour;
using kit_test::error_of;
using kit_test::expect_names;

const std::vector<double> kit_slews = {5, 10, 20, 40, 80, 160, 320};

std::filesystem::path variant(const std::string& test, const std::string& from, const std::string& to) {
  std::string text = kit_test::file_text(kit_test::cases / "small.lib");
  const auto place = text.find(from);
  EXPECT_NE(place, std::string::npos) << from;
  text.replace(place, from.size(), to);
  const auto path = kit_test::scratch(test) / "small.lib";
  kit_test::write_text(path, text);
  return path;
}

void write_gzip(const std::filesystem::path& path, const std::string& text) {
  gzFile file = gzopen(path.c_str(), "wb");
  ASSERT_NE(file, nullptr);
  ASSERT_EQ(gzwrite(file, text.data(), static_cast<unsigned>(text.size())), static_cast<int>(text.size()));
  ASSERT_EQ(gzclose(file), Z_OK);
}

// READ TEXT
TEST(ReadText, PlainAndGzipGiveTheSameText) {
  const auto folder = kit_test::scratch("read_text");
  const std::string text = kit_test::file_text(kit_test::cases / "small.lib");
  write_gzip(folder / "small.lib.gz", text);
  EXPECT_EQ(eracm::kit::read_text(kit_test::cases / "small.lib"), text);
  EXPECT_EQ(eracm::kit::read_text(folder / "small.lib.gz"), text);
}

TEST(ReadText, TruncatedGzipFails) {
  const auto folder = kit_test::scratch("read_truncated");
  const std::string text = kit_test::file_text(kit_test::cases / "small.lib");
  write_gzip(folder / "whole.lib.gz", text);
  const std::string packed = kit_test::file_text(folder / "whole.lib.gz");
  kit_test::write_text(folder / "half.lib.gz", packed.substr(0, packed.size() / 2));
  expect_names(error_of([&] { eracm::kit::read_text(folder / "half.lib.gz"); }), {"half.lib.gz"});
}

TEST(ReadText, MissingFileFails) {
  expect_names(error_of([] { eracm::kit::read_text(kit_test::cases / "nokit.lib"); }), {"nokit.lib"});
}

// HEADER
TEST(Header, KitSimpleRvtTt) {
  const auto file = kit_test::kit().nldm_for_cell("NAND3xp33_ASAP7_75t_R", "tt");
  const auto header = eracm::kit::read_header(file);
  EXPECT_EQ(header.library_name, "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120");
  EXPECT_EQ(header.time_unit, "1ps");
  EXPECT_EQ(header.capacitive_load_unit, "1,ff");
  EXPECT_EQ(header.voltage_unit, "1V");
  EXPECT_EQ(header.current_unit, "1mA");
  EXPECT_EQ(header.leakage_power_unit, "1pW");
  EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
  EXPECT_DOUBLE_EQ(header.nom_voltage, 0.7);
  EXPECT_DOUBLE_EQ(header.nom_temperature, 25);
  EXPECT_DOUBLE_EQ(header.nom_process, 1);
  EXPECT_DOUBLE_EQ(header.slew_lower_rise, 10);
  EXPECT_DOUBLE_EQ(header.slew_lower_fall, 10);
  EXPECT_DOUBLE_EQ(header.slew_upper_rise, 90);
  EXPECT_DOUBLE_EQ(header.slew_upper_fall, 90);
  EXPECT_DOUBLE_EQ(header.input_threshold_rise, 50);
  EXPECT_DOUBLE_EQ(header.input_threshold_fall, 50);
  EXPECT_DOUBLE_EQ(header.output_threshold_rise, 50);
  EXPECT_DOUBLE_EQ(header.output_threshold_fall, 50);
  EXPECT_DOUBLE_EQ(header.slew_derate, 1);
  ASSERT_EQ(header.voltage_map.size(), 3u);
  EXPECT_DOUBLE_EQ(header.voltage_map.at("VDD"), 0.7);
  EXPECT_DOUBLE_EQ(header.voltage_map.at("VSS"), 0);
  EXPECT_DOUBLE_EQ(header.voltage_map.at("GND"), 0);
  EXPECT_EQ(header.operating_conditions, "PVT_0P7V_25C");
  EXPECT_DOUBLE_EQ(header.seconds_per_time_unit, 1e-12);
  EXPECT_DOUBLE_EQ(header.farads_per_load_unit, 1e-15);
}

// Every entry of the small case differs from its partner, so a swapped rise and fall shows
TEST(Header, SmallCaseKeepsRiseAndFallApart) {
  const auto header = eracm::kit::read_header(kit_test::cases / "small.lib");
  EXPECT_DOUBLE_EQ(header.slew_lower_rise, 10);
  EXPECT_DOUBLE_EQ(header.slew_lower_fall, 20);
  EXPECT_DOUBLE_EQ(header.slew_upper_rise, 90);
  EXPECT_DOUBLE_EQ(header.slew_upper_fall, 80);
  EXPECT_DOUBLE_EQ(header.input_threshold_rise, 55);
  EXPECT_DOUBLE_EQ(header.input_threshold_fall, 45);
  EXPECT_DOUBLE_EQ(header.output_threshold_rise, 60);
  EXPECT_DOUBLE_EQ(header.output_threshold_fall, 40);
  EXPECT_DOUBLE_EQ(header.slew_derate, 0.5);
  EXPECT_EQ(header.voltage_map.size(), 2u);
}

TEST(Header, OtherUnits) {
  const auto nanoseconds = eracm::kit::read_header(variant("unit_ns", "\"1ps\"", "\"1ns\""));
  EXPECT_DOUBLE_EQ(nanoseconds.seconds_per_time_unit, 1e-9);
  const auto picofarads = eracm::kit::read_header(variant("unit_pf", "(1,ff)", "(1,pf)"));
  EXPECT_DOUBLE_EQ(picofarads.farads_per_load_unit, 1e-12);
  EXPECT_EQ(picofarads.capacitive_load_unit, "1,pf");
}

TEST(Header, MissingEntryFails) {
  const auto path = variant("missing_entry", "nom_voltage : 0.7;", "");
  expect_names(error_of([&] { eracm::kit::read_header(path); }), {"nom_voltage", path.string()});
  const auto no_map = variant("missing_load_unit", "capacitive_load_unit (1,ff);", "");
  expect_names(error_of([&] { eracm::kit::read_header(no_map); }), {"capacitive_load_unit", no_map.string()});
  const auto no_conditions = variant("missing_conditions", "operating_conditions (PVT_0P7V_25C)", "other_group (X)");
  expect_names(error_of([&] { eracm::kit::read_header(no_conditions); }), {"operating_conditions", "missing"});
  const auto no_default = variant("undefined_default", "default_operating_conditions : PVT_0P7V_25C",
                                  "default_operating_conditions : PVT_nokit");
  expect_names(error_of([&] { eracm::kit::read_header(no_default); }), {"default_operating_conditions", "PVT_nokit"});
}

TEST(Header, UnparsableEntryFails) {
  const auto path = variant("bad_number", "nom_voltage : 0.7;", "nom_voltage : 0.7V;");
  expect_names(error_of([&] { eracm::kit::read_header(path); }), {"nom_voltage", "0.7V", path.string()});
  const auto unit = variant("bad_unit", "\"1ps\"", "\"1xs\"");
  expect_names(error_of([&] { eracm::kit::read_header(unit); }), {"time_unit", "1xs"});
  const auto load = variant("bad_load_unit", "(1,ff)", "(1,fF,x)");
  expect_names(error_of([&] { eracm::kit::read_header(load); }), {"capacitive_load_unit"});
}

TEST(Header, RepeatedEntryFails) {
  const auto path = variant("repeated_entry", "nom_voltage : 0.7;", "nom_voltage : 0.7;\n  nom_voltage : 0.8;");
  expect_names(error_of([&] { eracm::kit::read_header(path); }), {"nom_voltage", "twice"});
}

TEST(Header, GarbledFileFails) {
  const auto path = variant("garbled", "  cell (NORISE_ASAP7_75t_R) {", "  cell (NORISE_ASAP7_75t_R) { {");
  expect_names(error_of([&] { eracm::kit::read_header(path); }), {path.string()});
}

// CELL INDEX
TEST(CellIndex, KitNand3) {
  const auto file = kit_test::kit().nldm_for_cell("NAND3xp33_ASAP7_75t_R", "tt");
  const auto index = eracm::kit::read_cell_index(file, "NAND3xp33_ASAP7_75t_R");
  EXPECT_EQ(index.slew, kit_slews);
  EXPECT_EQ(index.load, (std::vector<double>{0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04}));
}

TEST(CellIndex, KitBufx4) {
  const auto file = kit_test::kit().nldm_for_cell("BUFx4_ASAP7_75t_R", "tt");
  const auto index = eracm::kit::read_cell_index(file, "BUFx4_ASAP7_75t_R");
  EXPECT_EQ(index.slew, kit_slews);
  EXPECT_EQ(index.load, (std::vector<double>{2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32}));
}

// The library template of this file holds the x1 axis, so reading the template instead of the cell shows here
TEST(CellIndex, KitInvx1AndTemplateDiffer) {
  const auto file = kit_test::kit().nldm_for_cell("INVx1_ASAP7_75t_R", "tt");
  const auto index = eracm::kit::read_cell_index(file, "INVx1_ASAP7_75t_R");
  EXPECT_EQ(index.load, (std::vector<double>{0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08}));
  const auto nand = eracm::kit::read_cell_index(kit_test::kit().nldm_for_cell("NAND3xp33_ASAP7_75t_R", "tt"),
                                                "NAND3xp33_ASAP7_75t_R");
  EXPECT_NE(nand.load, index.load);
}

TEST(CellIndex, FirstCellRiseGroupOfTheCell) {
  const auto index = eracm::kit::read_cell_index(kit_test::cases / "small.lib", "OWNAXES_ASAP7_75t_R");
  EXPECT_EQ(index.slew, (std::vector<double>{3, 6, 12}));
  EXPECT_EQ(index.load, (std::vector<double>{0.25, 0.75}));
}

TEST(CellIndex, TemplateGivesMissingAxes) {
  const auto whole = eracm::kit::read_cell_index(kit_test::cases / "small.lib", "TEMPLATE_ASAP7_75t_R");
  EXPECT_EQ(whole.slew, (std::vector<double>{1, 2, 4}));
  EXPECT_EQ(whole.load, (std::vector<double>{0.5, 1, 2}));
  const auto half = eracm::kit::read_cell_index(kit_test::cases / "small.lib", "HALF_ASAP7_75t_R");
  EXPECT_EQ(half.slew, (std::vector<double>{1, 2, 4}));
  EXPECT_EQ(half.load, (std::vector<double>{0.1, 0.3}));
}

TEST(CellIndex, GzipCopyReadsTheSame) {
  const auto folder = kit_test::scratch("index_gzip");
  write_gzip(folder / "small.lib.gz", kit_test::file_text(kit_test::cases / "small.lib"));
  const auto index = eracm::kit::read_cell_index(folder / "small.lib.gz", "OWNAXES_ASAP7_75t_R");
  EXPECT_EQ(index.slew, (std::vector<double>{3, 6, 12}));
}

TEST(CellIndex, FailuresNameCellAndFile) {
  const auto small = kit_test::cases / "small.lib";
  const std::string file = small.string();
  expect_names(error_of([&] { eracm::kit::read_cell_index(small, "NAND3xp33_ASAP7_75t_nokit"); }),
               {"NAND3xp33_ASAP7_75t_nokit", file});
  expect_names(error_of([&] { eracm::kit::read_cell_index(small, "NORISE_ASAP7_75t_R"); }),
               {"NORISE_ASAP7_75t_R", "cell_rise", file});
  expect_names(error_of([&] { eracm::kit::read_cell_index(small, "NOTEMPLATE_ASAP7_75t_R"); }),
               {"NOTEMPLATE_ASAP7_75t_R", "delay_missing", file});
  expect_names(error_of([&] { eracm::kit::read_cell_index(small, "FALLING_ASAP7_75t_R"); }),
               {"FALLING_ASAP7_75t_R", "index_1", "do not rise"});
  expect_names(error_of([&] { eracm::kit::read_cell_index(small, "FLAT_ASAP7_75t_R"); }),
               {"FLAT_ASAP7_75t_R", "index_1", "do not rise"});
  expect_names(error_of([&] { eracm::kit::read_cell_index(small, "GARBLED_ASAP7_75t_R"); }),
               {"GARBLED_ASAP7_75t_R", "index_1", "2x"});
}

TEST(CellIndex, KitCellThatDoesNotExistFails) {
  const auto file = kit_test::kit().nldm_for_cell("NAND3xp33_ASAP7_75t_R", "tt");
  expect_names(error_of([&] { eracm::kit::read_cell_index(file, "NAND9xp33_ASAP7_75t_R"); }),
               {"NAND9xp33_ASAP7_75t_R", file.string()});
}

}  // namespace
