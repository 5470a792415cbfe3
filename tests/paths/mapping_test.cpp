#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/merge.h"
#include "liberty/reader.h"
#include "paths/design.h"
#include "paths/mapping.h"
#include "support.h"

namespace {

namespace fs = std::filesystem;
using paths_test::message_of;
using paths_test::read;
using paths_test::replaced;
using eracm::paths::Design;
using eracm::paths::LibraryCell;
using eracm::paths::PathsError;

const fs::path source = ERACM_SOURCE_DIR;
const fs::path cases = source / "tests" / "cases" / "paths";
const fs::path scratch = fs::path(ERACM_BINARY_DIR) / "scratch" / "paths_mapping";
const fs::path script = source / "sta" / "map.tcl";
const fs::path adder = source / "tests" / "cases" / "designs" / "adder4.v";

// Each test has a folder of its own, since ctest runs the tests of one binary at once.
fs::path fresh(const std::string& name) {
  const fs::path folder = scratch / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

fs::path test_folder() { return fresh(::testing::UnitTest::GetInstance()->current_test_info()->name()); }

// R LIBRARY AND MAPPING
// The committed files make the R library and Yosys maps the adder onto it, once a process, in a folder named after
// the first test that asks.
struct Mapping {
  fs::path library;
  std::map<std::string, LibraryCell> cells;
  eracm::paths::Mapped mapped;
  Design design;
};

const Mapping& r_mapping() {
  static std::unique_ptr<Mapping> built;
  if (!built) {
    const fs::path folder =
        fresh(std::string("mapping_") + ::testing::UnitTest::GetInstance()->current_test_info()->name());
    auto mapping = std::make_unique<Mapping>();
    const auto written = eracm::liberty::write_flavour_libraries(source / "liberty" / "tt", folder / "liberty",
                                                                 "eracm flavour-libraries");
    mapping->library = written.at(0);
    mapping->cells = eracm::paths::library_cells(eracm::liberty::read_library(mapping->library));
    mapping->mapped = eracm::paths::run_yosys(script, adder, "adder4", mapping->library, folder / "mapped");
    mapping->design = eracm::paths::read_design(mapping->mapped.json, "adder4");
    built = std::move(mapping);
  }
  return *built;
}

Design small_design(const std::string& text) { return eracm::paths::parse_design(text, "small", "small_design.json"); }

}  // namespace

// LIBRARY
TEST(PathsMapping, RLibraryHasAnInverterAndATwoInputGate) {
  const auto& mapping = r_mapping();
  EXPECT_EQ(mapping.library.filename(), "eracm_R_tt.lib");
  const auto essentials = eracm::paths::check_library(mapping.cells, mapping.library.string());
  EXPECT_EQ(essentials.inverter, "INVx1_ASAP7_75t_R");
  EXPECT_EQ(essentials.two_input, "NAND2xp5_ASAP7_75t_R");
}

TEST(PathsMapping, XnorAndInverterOnlyFails) {
  const auto cells = eracm::paths::library_cells(eracm::liberty::read_library(cases / "xnor_inverter.lib"));
  ASSERT_EQ(cells.size(), 2u);
  const std::string message = message_of([&] { eracm::paths::check_library(cells, "xnor_inverter"); });
  EXPECT_NE(message.find("library xnor_inverter has no two-input gate of the AND class"), std::string::npos)
      << message;
}

// BUFx4 stays, so a one-input cell that does not invert is not taken for an inverter.
TEST(PathsMapping, LibraryWithoutAnInverterFails) {
  auto cells = r_mapping().cells;
  ASSERT_EQ(cells.erase("INVx1_ASAP7_75t_R"), 1u);
  ASSERT_EQ(cells.count("BUFx4_ASAP7_75t_R"), 1u);
  const std::string message = message_of([&] { eracm::paths::check_library(cells, "eracm_R_tt"); });
  EXPECT_NE(message.find("library eracm_R_tt has no inverter"), std::string::npos) << message;
}

// NETLIST
TEST(PathsMapping, SmallDesignPassesTheNetlistCheck) {
  const Design design = eracm::paths::read_design(cases / "small_design.json", "small");
  EXPECT_NO_THROW(eracm::paths::check_mapping(design, r_mapping().cells, "eracm_R_tt"));
}

TEST(PathsMapping, UnmappedAndGateFails) {
  const Design design = eracm::paths::read_design(cases / "unmapped_and.json", "small");
  const std::string message = message_of([&] { eracm::paths::check_mapping(design, r_mapping().cells, "eracm_R_tt"); });
  EXPECT_NE(message.find("instance $auto$simplemap.cc:86:simplemap_bitop$7 is the internal gate $_AND_"),
            std::string::npos)
      << message;
}

TEST(PathsMapping, CellTheLibraryLacksFails) {
  const std::string text = replaced(read(cases / "small_design.json"), "MAJIxp5_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_L");
  const std::string message =
      message_of([&] { eracm::paths::check_mapping(small_design(text), r_mapping().cells, "eracm_R_tt"); });
  EXPECT_NE(message.find("instance majority is a MAJIxp5_ASAP7_75t_L, which library eracm_R_tt does not hold"),
            std::string::npos)
      << message;
}

TEST(PathsMapping, MissingOrExtraPinFails) {
  const std::string text = read(cases / "small_design.json");
  const std::string missing = replaced(text, "\"B\": [ \"1\" ],\n            ", "");
  std::string message =
      message_of([&] { eracm::paths::check_mapping(small_design(missing), r_mapping().cells, "eracm_R_tt"); });
  EXPECT_NE(message.find("instance nand does not connect exactly the pins of NAND2xp5_ASAP7_75t_R"),
            std::string::npos)
      << message;

  const std::string extra = replaced(text, "\"B\": [ \"1\" ],", "\"B\": [ \"1\" ],\n            \"C\": [ 4 ],");
  message = message_of([&] { eracm::paths::check_mapping(small_design(extra), r_mapping().cells, "eracm_R_tt"); });
  EXPECT_NE(message.find("instance nand does not connect exactly the pins of NAND2xp5_ASAP7_75t_R"),
            std::string::npos)
      << message;

  const std::string renamed = replaced(text, "\"B\": [ \"1\" ],", "\"b\": [ \"1\" ],");
  message = message_of([&] { eracm::paths::check_mapping(small_design(renamed), r_mapping().cells, "eracm_R_tt"); });
  EXPECT_NE(message.find("instance nand does not connect exactly the pins"), std::string::npos) << message;
}

TEST(PathsMapping, DesignWithoutInstancesFails) {
  Design design = eracm::paths::read_design(cases / "small_design.json", "small");
  design.instances.clear();
  EXPECT_NE(message_of([&] { eracm::paths::check_mapping(design, r_mapping().cells, "eracm_R_tt"); })
                .find("design small has no instance"),
            std::string::npos);
}

// REFERENCE FUNCTION OF THE ADDER
TEST(PathsMapping, RealMappingAdds) {
  const auto& mapping = r_mapping();
  EXPECT_NO_THROW(eracm::paths::check_mapping(mapping.design, mapping.cells, mapping.library.string()));
  EXPECT_EQ(eracm::paths::check_function(mapping.design, mapping.cells), 512);
  EXPECT_GT(mapping.mapped.area, 0);
  EXPECT_TRUE(fs::is_regular_file(mapping.mapped.netlist));
  RecordProperty("instances", static_cast<int>(mapping.design.instances.size()));
}

// The first XNOR2 of the JSON becomes a NAND2, which agrees with it at a = b = 0 only.
TEST(PathsMapping, ChangedCellFailsNamingAVector) {
  const auto& mapping = r_mapping();
  const std::string text = paths_test::replaced_first(read(mapping.mapped.json), "\"type\": \"XNOR2xp5_ASAP7_75t_R\"",
                                                      "\"type\": \"NAND2xp5_ASAP7_75t_R\"");
  const Design design = eracm::paths::parse_design(text, "adder4", "changed adder4.json");
  EXPECT_NO_THROW(eracm::paths::check_mapping(design, mapping.cells, mapping.library.string()));
  const std::string message = message_of([&] { eracm::paths::check_function(design, mapping.cells); });
  EXPECT_NE(message.find("design adder4 gives "), std::string::npos) << message;
  EXPECT_NE(message.find(" where its reference function gives "), std::string::npos) << message;
  EXPECT_TRUE(std::regex_search(message, std::regex(" at a=[01]{4} b=[01]{4} cin=[01]$"))) << message;
}

// YOSYS LOG
TEST(PathsMapping, CombinationalNoteIsTheOneWarningTakenAsNormal) {
  const std::string note = "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").";
  EXPECT_TRUE(eracm::paths::log_warnings("3.1. Executing ABC pass.\n" + note + "\n" + note + "\nEnd of script.\n")
                  .empty());

  const std::string other = "Warning: Resizing cell port adder4.x from 4 bits to 1 bits.";
  const std::string abc = "ABC: Warning: The network is not combinational.";
  const std::string upper = "ABC: WARNING: library has no buffer";
  const auto warnings = eracm::paths::log_warnings(note + "\n" + other + "\n" + abc + "\n" + upper + "\n" + note);
  EXPECT_EQ(warnings, (std::vector<std::string>{other, abc, upper}));
  EXPECT_EQ(eracm::paths::log_warnings("  " + note + "\n").size(), 1u);
  EXPECT_TRUE(eracm::paths::log_warnings("").empty());
}

TEST(PathsMapping, ChipAreaNeedsExactlyOneLine) {
  const std::string line = "   Chip area for module '\\adder4': 1.632960\n";
  const std::string statistics = "=== adder4 ===\n\n        16    1.633 cells\n\n" + line +
                                 "     of which used for sequential elements: 0.000000 (0.00%)\n";
  EXPECT_DOUBLE_EQ(eracm::paths::chip_area(statistics, "stat.txt"), 1.63296);
  EXPECT_DOUBLE_EQ(eracm::paths::chip_area("   Chip area for module 'adder4': 2.5e-1\n", "stat.txt"), 0.25);

  EXPECT_NE(message_of([] { eracm::paths::chip_area("=== adder4 ===\n", "stat.txt"); })
                .find("stat.txt: 0 chip area lines, one expected"),
            std::string::npos);
  EXPECT_NE(message_of([&] { eracm::paths::chip_area(statistics + line, "stat.txt"); })
                .find("stat.txt: 2 chip area lines, one expected"),
            std::string::npos);
  EXPECT_NE(message_of([] { eracm::paths::chip_area("   Chip area for module '\\adder4': 0.000000\n", "stat.txt"); })
                .find("the chip area is not positive"),
            std::string::npos);
}

// The area of the real mapping is the line of its own stat.txt.
TEST(PathsMapping, RunYosysReadsItsStatistics) {
  const auto& mapping = r_mapping();
  const fs::path statistics = mapping.mapped.json.parent_path() / "adder4_stat.txt";
  EXPECT_EQ(mapping.mapped.statistics, statistics);
  EXPECT_EQ(mapping.mapped.log.filename(), "adder4_yosys.log");
  EXPECT_DOUBLE_EQ(mapping.mapped.area, eracm::paths::chip_area(read(statistics), statistics.string()));
  EXPECT_TRUE(eracm::paths::log_warnings(read(mapping.mapped.log)).empty());
}

TEST(PathsMapping, RunYosysWithAMissingScriptOrDesignFails) {
  const fs::path folder = test_folder();
  const fs::path library = r_mapping().library;
  std::string message =
      message_of([&] { eracm::paths::run_yosys(folder / "absent.tcl", adder, "adder4", library, folder / "a"); });
  EXPECT_NE(message.find("absent.tcl: missing, so Yosys cannot map"), std::string::npos) << message;
  message = message_of([&] { eracm::paths::run_yosys(script, folder / "absent.v", "adder4", library, folder / "b"); });
  EXPECT_NE(message.find("absent.v: missing, so Yosys cannot map"), std::string::npos) << message;
  message = message_of([&] { eracm::paths::run_yosys(script, adder, "adder4", folder / "absent.lib", folder / "c"); });
  EXPECT_NE(message.find("absent.lib: missing, so Yosys cannot map"), std::string::npos) << message;
}

// A top that the design does not hold stops Yosys with a non-zero status.
TEST(PathsMapping, RunYosysWithAnUnknownTopFails) {
  const fs::path folder = test_folder();
  const std::string message =
      message_of([&] { eracm::paths::run_yosys(script, adder, "adder5", r_mapping().library, folder / "mapped"); });
  EXPECT_NE(message.find("yosys stopped with status"), std::string::npos) << message;
}

// KIT CELLS
TEST(PathsMapping, KitCellPairsByKindInOrder) {
  const std::string pairs = eracm::paths::kit_cell_pairs(r_mapping().cells, "R");
  EXPECT_EQ(pairs.rfind("AOI22xp5 AOI22xp5_ASAP7_75t_R BUFx4 BUFx4_ASAP7_75t_R ", 0), 0u) << pairs;
  EXPECT_NE(pairs.find(" INVx1 INVx1_ASAP7_75t_R "), std::string::npos) << pairs;
}

TEST(PathsMapping, KitCellWithoutTheEndingOrTwoOfOneKindFails) {
  auto cells = r_mapping().cells;
  auto other = cells.at("INVx1_ASAP7_75t_R");
  other.name = "INVx1_ASAP7_75t_L";
  cells.emplace(other.name, other);
  EXPECT_NE(message_of([&] { eracm::paths::kit_cell_pairs(cells, "mixed"); })
                .find("library mixed holds two cells of kind INVx1: INVx1_ASAP7_75t_L and INVx1_ASAP7_75t_R"),
            std::string::npos);
  cells = r_mapping().cells;
  other.name = "inverter";
  cells.emplace(other.name, other);
  EXPECT_NE(message_of([&] { eracm::paths::kit_cell_pairs(cells, "odd"); }).find("cell inverter has no kit ending"),
            std::string::npos);
}
