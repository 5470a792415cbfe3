#include <gtest/gtest.h>

#include <filesystem>
#include <map>
#include <memory>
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
namespace paths = eracm::paths;
using paths::Design;
using paths::LibraryCell;

const fs::path source = ERACM_SOURCE_DIR;
const fs::path cases = source / "tests" / "cases" / "paths";
const fs::path verilog = source / "tests" / "cases" / "designs";
const fs::path scratch = fs::path(ERACM_BINARY_DIR) / "scratch" / "paths_designs";

// Each test has a folder of its own, since ctest runs the tests of one binary at once.
fs::path fresh(const std::string& name) {
  const fs::path folder = scratch / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

std::string test_name() { return ::testing::UnitTest::GetInstance()->current_test_info()->name(); }

// The R cells of the hand-built netlists, read from their committed files.
std::map<std::string, LibraryCell> r_cells() {
  std::map<std::string, LibraryCell> cells;
  for (const std::string name : {"INVx1", "NAND2xp5", "XNOR2xp5"}) {
    const auto file = source / "liberty" / "tt" / (name + "_ASAP7_75t_R.lib");
    for (const auto& [cell, entry] : paths::library_cells(eracm::liberty::read_library(file))) cells.emplace(cell, entry);
  }
  return cells;
}

// c17 of its six NAND2, instances named after their outputs, and the multiplexer of three NAND2 selectors.
Design hand_built(const std::string& top) { return paths::read_design(cases / (top + "_nand2.json"), top); }

std::map<std::string, int> c17_inputs(int n1, int n2, int n3, int n6, int n7) {
  return {{"N1", n1}, {"N2", n2}, {"N3", n3}, {"N6", n6}, {"N7", n7}};
}

// d and sel as numbers, bit 0 first.
std::map<std::string, int> mux4_inputs(int d, int sel) {
  std::map<std::string, int> inputs;
  for (int bit = 0; bit < 4; ++bit) inputs["d[" + std::to_string(bit) + "]"] = (d >> bit) & 1;
  for (int bit = 0; bit < 2; ++bit) inputs["sel[" + std::to_string(bit) + "]"] = (sel >> bit) & 1;
  return inputs;
}

// R LIBRARY AND MAPPINGS
// The committed files make the R library and Yosys maps c17 and the multiplexer onto it, once a process, in a folder
// named after the first test that asks.
struct Mappings {
  fs::path library;
  std::map<std::string, LibraryCell> cells;
  std::map<std::string, Design> designs;
  fs::path folder;  // R/<top>.json, .v and _stat.txt, as eracm map writes them
};

const Mappings& r_mappings() {
  static std::unique_ptr<Mappings> built;
  if (!built) {
    const fs::path folder = fresh("mapping_" + test_name());
    auto mappings = std::make_unique<Mappings>();
    const auto written =
        eracm::liberty::write_flavour_libraries(source / "liberty" / "tt", folder / "liberty", "eracm flavour-libraries");
    mappings->library = written.at(0);
    mappings->cells = paths::library_cells(eracm::liberty::read_library(mappings->library));
    mappings->folder = folder / "mapped";
    for (const std::string top : {"adder4", "c17", "mux4"}) {
      const auto mapped = paths::run_yosys(source / "sta" / "map.tcl", verilog / (top + ".v"), top, mappings->library,
                                           mappings->folder / "R");
      mappings->designs[top] = paths::read_design(mapped.json, top);
    }
    built = std::move(mappings);
  }
  return *built;
}

}  // namespace

// REFERENCE FUNCTIONS
// N10 = !(N1 N3), N11 = !(N3 N6), N16 = !(N2 N11), N19 = !(N11 N7), N22 = !(N10 N16), N23 = !(N16 N19)
TEST(PathsDesigns, C17ReferenceByHand) {
  const auto outputs = [](int n1, int n2, int n3, int n6, int n7) {
    return paths::reference_outputs("c17", c17_inputs(n1, n2, n3, n6, n7));
  };
  using Levels = std::map<std::string, int>;
  EXPECT_EQ(outputs(0, 0, 0, 0, 0), (Levels{{"N22", 0}, {"N23", 0}}));
  EXPECT_EQ(outputs(1, 1, 1, 1, 1), (Levels{{"N22", 1}, {"N23", 0}}));
  EXPECT_EQ(outputs(0, 1, 0, 0, 0), (Levels{{"N22", 1}, {"N23", 1}}));
  EXPECT_EQ(outputs(0, 0, 0, 1, 1), (Levels{{"N22", 0}, {"N23", 1}}));
  EXPECT_EQ(outputs(1, 0, 1, 1, 1), (Levels{{"N22", 1}, {"N23", 0}}));
  EXPECT_EQ(outputs(0, 1, 1, 1, 0), (Levels{{"N22", 0}, {"N23", 0}}));
}

// d = 1010 gives d[sel] = 0, 1, 0, 1 for sel = 0 to 3.
TEST(PathsDesigns, Mux4ReferenceByHand) {
  for (int sel = 0; sel < 4; ++sel) {
    EXPECT_EQ(paths::reference_outputs("mux4", mux4_inputs(0b1010, sel)), (std::map<std::string, int>{{"y", sel & 1}}))
        << sel;
  }
  EXPECT_EQ(paths::reference_outputs("mux4", mux4_inputs(0b0100, 2)).at("y"), 1);
  EXPECT_EQ(paths::reference_outputs("mux4", mux4_inputs(0b1011, 2)).at("y"), 0);
  EXPECT_EQ(paths::reference_outputs("mux4", mux4_inputs(0b1011, 3)).at("y"), 1);
}

TEST(PathsDesigns, ReferenceWithAMissingUnknownOrGarbledInputFails) {
  auto inputs = c17_inputs(1, 0, 1, 0, 1);
  inputs.erase("N7");
  EXPECT_NE(message_of([&] { paths::reference_outputs("c17", inputs); })
                .find("reference function of c17: input N7 has no level"),
            std::string::npos);
  inputs = c17_inputs(1, 0, 2, 0, 1);
  EXPECT_NE(message_of([&] { paths::reference_outputs("c17", inputs); }).find("input N3 is not 0 or 1"),
            std::string::npos);
  inputs = c17_inputs(1, 0, 1, 0, 1);
  inputs["N8"] = 0;
  EXPECT_NE(message_of([&] { paths::reference_outputs("c17", inputs); }).find("N8 is not one of its inputs"),
            std::string::npos);
  auto mux = mux4_inputs(0, 0);
  mux["sel"] = 1;
  EXPECT_NE(message_of([&] { paths::reference_outputs("mux4", mux); }).find("sel is not one of its inputs"),
            std::string::npos);
}

TEST(PathsDesigns, UnknownTopFails) {
  EXPECT_NE(message_of([] { paths::reference("adder5"); }).find("design adder5 has no reference function"),
            std::string::npos);
  EXPECT_NE(message_of([] { paths::reference_outputs("adder5", {}); }).find("design adder5 has no reference function"),
            std::string::npos);
  const std::string text = replaced(read(cases / "c17_nand2.json"), "\"c17\": {", "\"adder5\": {");
  const Design design = paths::parse_design(text, "adder5", "adder5.json");
  EXPECT_NE(message_of([&] { paths::check_function(design, r_cells()); }).find("design adder5 has no reference function"),
            std::string::npos);
}

// HAND-BUILT NETLISTS
TEST(PathsDesigns, HandBuiltNetlistsAgreeOnEveryVector) {
  const auto cells = r_cells();
  EXPECT_EQ(paths::check_function(hand_built("c17"), cells), 32);
  EXPECT_EQ(paths::check_function(hand_built("mux4"), cells), 64);
}

// N11 becomes an XNOR2, which agrees with the NAND2 only at N3 = N6 = 0. Vectors count up with N1 as bit 0, so the
// first that shows it is N2 = N3 = 1: N16 goes high and N22 low.
TEST(PathsDesigns, C17WithOneGateChangedFailsNamingTheVector) {
  const std::string text = replaced(read(cases / "c17_nand2.json"),
                                    "\"N11\": {\n          \"type\": \"NAND2xp5_ASAP7_75t_R\"",
                                    "\"N11\": {\n          \"type\": \"XNOR2xp5_ASAP7_75t_R\"");
  const Design design = paths::parse_design(text, "c17", "changed c17.json");
  const std::string message = message_of([&] { paths::check_function(design, r_cells()); });
  EXPECT_EQ(message, "design c17 gives N22 = 0 where its reference function gives 1 at N1=0 N2=1 N3=1 N6=0 N7=0");
}

// y_upper becomes an XNOR2, which differs from the NAND2 unless both its inputs are 0. The first vector that shows it
// has d[2] = 1 and sel = 00: y_upper falls and y rises.
TEST(PathsDesigns, Mux4WithOneGateChangedFailsNamingTheVector) {
  const std::string text = replaced(read(cases / "mux4_nand2.json"),
                                    "\"y_upper\": {\n          \"type\": \"NAND2xp5_ASAP7_75t_R\"",
                                    "\"y_upper\": {\n          \"type\": \"XNOR2xp5_ASAP7_75t_R\"");
  const Design design = paths::parse_design(text, "mux4", "changed mux4.json");
  const std::string message = message_of([&] { paths::check_function(design, r_cells()); });
  EXPECT_EQ(message, "design mux4 gives y = 1 where its reference function gives 0 at d=0100 sel=00");
}

TEST(PathsDesigns, PortsThatDifferFromTheReferenceFail) {
  const std::string c17 = read(cases / "c17_nand2.json");
  const Design renamed = paths::parse_design(replaced(c17, "\"N7\": {", "\"N8\": {"), "c17", "c17.json");
  EXPECT_NE(message_of([&] { paths::check_function(renamed, r_cells()); })
                .find("design c17 has the inputs N1 N2 N3 N6 N8, its reference function N1 N2 N3 N6 N7"),
            std::string::npos);
  const Design output = paths::parse_design(replaced(c17, "\"N23\": {\n          \"direction\"",
                                                     "\"N24\": {\n          \"direction\""),
                                            "c17", "c17.json");
  EXPECT_NE(message_of([&] { paths::check_function(output, r_cells()); })
                .find("design c17 has the outputs N22 N24, its reference function N22 N23"),
            std::string::npos);
}

// YOSYS MAPPINGS
TEST(PathsDesigns, MappedDesignsAgreeOnEveryVector) {
  const auto& mappings = r_mappings();
  for (const auto& [top, design] : mappings.designs) {
    EXPECT_NO_THROW(paths::check_mapping(design, mappings.cells, mappings.library.string())) << top;
  }
  EXPECT_EQ(paths::check_function(mappings.designs.at("c17"), mappings.cells), 32);
  EXPECT_EQ(paths::check_function(mappings.designs.at("mux4"), mappings.cells), 64);
  EXPECT_TRUE(fs::is_regular_file(mappings.folder / "R" / "c17_stat.txt"));
  EXPECT_TRUE(fs::is_regular_file(mappings.folder / "R" / "mux4_stat.txt"));
  EXPECT_TRUE(fs::is_regular_file(mappings.folder / "R" / "adder4_stat.txt"));
}
