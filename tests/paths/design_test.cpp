#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "paths/design.h"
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
const fs::path small_file = cases / "small_design.json";

Design small_design(const std::string& text) { return eracm::paths::parse_design(text, "small", "small_design.json"); }

// The four R cells of the small design, read from their committed files.
std::map<std::string, LibraryCell> r_cells() {
  std::map<std::string, LibraryCell> cells;
  for (const std::string name : {"INVx1", "MAJIxp5", "NAND2xp5", "XNOR2xp5"}) {
    const auto file = source / "liberty" / "tt" / (name + "_ASAP7_75t_R.lib");
    for (const auto& [cell, entry] : eracm::paths::library_cells(eracm::liberty::read_library(file))) {
      cells.emplace(cell, entry);
    }
  }
  return cells;
}

std::map<std::string, int> inputs_of(int a0, int a1, int c) { return {{"a[0]", a0}, {"a[1]", a1}, {"c", c}}; }

}  // namespace

// SMALL DESIGN
TEST(PathsDesign, ReadsTheSmallDesign) {
  const Design design = eracm::paths::read_design(small_file, "small");
  EXPECT_EQ(design.top, "small");
  ASSERT_EQ(design.ports.size(), 4u);
  EXPECT_EQ(design.ports[0].name, "a");
  EXPECT_EQ(design.ports[0].direction, "input");
  EXPECT_EQ(design.ports[0].nets, (std::vector<std::string>{"n2", "n3"}));
  EXPECT_EQ(design.ports[1].name, "c");
  EXPECT_EQ(design.ports[2].name, "y");
  EXPECT_EQ(design.ports[2].direction, "output");
  EXPECT_EQ(design.ports[3].nets, (std::vector<std::string>{"n8"}));

  ASSERT_EQ(design.instances.size(), 4u);
  const auto& majority = design.instances[1];
  EXPECT_EQ(majority.name, "majority");
  EXPECT_EQ(majority.cell, "MAJIxp5_ASAP7_75t_R");
  EXPECT_EQ(majority.pins,
            (std::map<std::string, std::string>{{"A", "n2"}, {"B", "n4"}, {"C", "0"}, {"Y", "n8"}}));
  EXPECT_EQ(design.instances[2].pins.at("B"), "1");
  EXPECT_EQ(design.instances[3].name, "xnor");
}

TEST(PathsDesign, BitsNetsAndNodes) {
  const Design design = eracm::paths::read_design(small_file, "small");
  EXPECT_EQ(design.bits("input"), (std::vector<std::string>{"a[0]", "a[1]", "c"}));
  EXPECT_EQ(design.bits("output"), (std::vector<std::string>{"y", "z"}));
  EXPECT_TRUE(design.bits("inout").empty());

  EXPECT_EQ(design.net_of("a[0]"), "n2");
  EXPECT_EQ(design.net_of("a[1]"), "n3");
  EXPECT_EQ(design.net_of("c"), "n4");
  EXPECT_EQ(design.net_of("z"), "n8");
  for (const std::string unknown : {"a", "a[2]", "c[0]", "b[0]", "n3"}) {
    EXPECT_NE(message_of([&] { design.net_of(unknown); }).find("design small has no port bit " + unknown),
              std::string::npos)
        << unknown;
  }

  EXPECT_EQ(design.node("n2"), "a_0");
  EXPECT_EQ(design.node(design.net_of("a[1]")), "a_1");
  EXPECT_EQ(design.node("n4"), "c");
  EXPECT_EQ(design.node("n8"), "z");
  EXPECT_EQ(design.node("n7"), "n7");
}

// y = a[1] xor (a[0] and c), z = not (a[0] and c), with the constants on the NAND2 and the MAJI.
TEST(PathsDesign, SimulatesEveryVector) {
  const Design design = eracm::paths::read_design(small_file, "small");
  const auto cells = r_cells();
  for (int vector = 0; vector < 8; ++vector) {
    const int a0 = vector & 1, a1 = (vector >> 1) & 1, c = (vector >> 2) & 1;
    const auto levels = eracm::paths::simulate(design, cells, inputs_of(a0, a1, c));
    EXPECT_EQ(levels.at("n5"), a1 ^ (a0 & c)) << vector;
    EXPECT_EQ(levels.at("n8"), 1 - (a0 & c)) << vector;
    EXPECT_EQ(levels.at("n6"), 1 - a1) << vector;
    EXPECT_EQ(levels.at("n7"), a1) << vector;
    EXPECT_EQ(levels.at("0"), 0);
    EXPECT_EQ(levels.at("1"), 1);
  }
}

// PARSE FAILURES
TEST(PathsDesign, GarbledJsonFails) {
  const std::string text = read(small_file);
  const std::string truncated = text.substr(0, text.size() / 2);
  EXPECT_NE(message_of([&] { small_design(truncated); }).find("small_design.json: "), std::string::npos);
  EXPECT_NE(message_of([&] { small_design(replaced(text, "\"bits\": [ 2, 3 ]", "\"bits\": [ 2, 3 ")); })
                .find("small_design.json"),
            std::string::npos);
  EXPECT_NE(message_of([] { small_design(""); }).find("small_design.json"), std::string::npos);
  EXPECT_NE(message_of([] { eracm::paths::read_design(cases / "absent.json", "small"); }).find("absent.json"),
            std::string::npos);
}

TEST(PathsDesign, MissingModulesOrTopFails) {
  const std::string text = read(small_file);
  EXPECT_NE(message_of([&] { small_design(replaced(text, "\"modules\"", "\"module\"")); }).find("no \"modules\""),
            std::string::npos);
  EXPECT_NE(message_of([&] { eracm::paths::parse_design(text, "adder4", "small_design.json"); })
                .find("no \"adder4\""),
            std::string::npos);
  EXPECT_NE(message_of([&] { small_design(replaced(text, "\"ports\"", "\"port\"")); }).find("no \"ports\""),
            std::string::npos);
  EXPECT_NE(message_of([&] { small_design(replaced(text, "\"cells\"", "\"cell\"")); }).find("no \"cells\""),
            std::string::npos);
}

TEST(PathsDesign, InoutPortFails) {
  const std::string text = replaced(read(small_file), "\"direction\": \"output\",\n          \"bits\": [ 8 ]",
                                    "\"direction\": \"inout\",\n          \"bits\": [ 8 ]");
  EXPECT_NE(message_of([&] { small_design(text); }).find("port z is inout, not input or output"), std::string::npos);
}

TEST(PathsDesign, PinOfTwoBitsFails) {
  const std::string two = replaced(read(small_file), "\"A\": [ 3 ]", "\"A\": [ 3, 4 ]");
  EXPECT_NE(message_of([&] { small_design(two); }).find("pin A of cell inverter is not one bit"), std::string::npos);
  const std::string none = replaced(read(small_file), "\"A\": [ 3 ]", "\"A\": [ ]");
  EXPECT_NE(message_of([&] { small_design(none); }).find("pin A of cell inverter is not one bit"), std::string::npos);
}

TEST(PathsDesign, StringBitOtherThanAConstantFails) {
  const std::string text = replaced(read(small_file), "\"B\": [ \"1\" ]", "\"B\": [ \"x\" ]");
  EXPECT_NE(message_of([&] { small_design(text); }).find("bit \"x\" is neither a net nor 0 or 1"), std::string::npos);
  const std::string port = replaced(read(small_file), "\"bits\": [ 4 ]", "\"bits\": [ \"z\" ]");
  EXPECT_NE(message_of([&] { small_design(port); }).find("bit \"z\" is neither a net nor 0 or 1"), std::string::npos);
}

// Yosys writes no offset for 0, so an offset of 0 reads and an offset of 1 fails.
TEST(PathsDesign, PortWithAnOffsetFails) {
  const std::string text = read(small_file);
  const std::string zero = replaced(text, "\"bits\": [ 2, 3 ]", "\"bits\": [ 2, 3 ],\n          \"offset\": 0");
  EXPECT_EQ(small_design(zero).net_of("a[1]"), "n3");
  const std::string one = replaced(text, "\"bits\": [ 2, 3 ]", "\"bits\": [ 2, 3 ],\n          \"offset\": 1");
  EXPECT_NE(message_of([&] { small_design(one); }).find("port a has an offset"), std::string::npos);
  const std::string upto = replaced(text, "\"bits\": [ 2, 3 ]", "\"bits\": [ 2, 3 ],\n          \"upto\": 1");
  EXPECT_NE(message_of([&] { small_design(upto); }).find("port a counts upwards"), std::string::npos);
}

// SIMULATION FAILURES
TEST(PathsDesign, LoopFailsNamingTheInstance) {
  const std::string text = replaced(read(small_file), "\"A\": [ 6 ],", "\"A\": [ 5 ],");
  const Design design = small_design(text);
  const std::string message = message_of([&] { eracm::paths::simulate(design, r_cells(), inputs_of(1, 0, 1)); });
  EXPECT_NE(message.find("instance nand never settles"), std::string::npos) << message;
}

TEST(PathsDesign, UndrivenInputFailsNamingTheInstance) {
  const std::string text = replaced(read(small_file), "\"B\": [ \"1\" ]", "\"B\": [ 99 ]");
  const Design design = small_design(text);
  const std::string message = message_of([&] { eracm::paths::simulate(design, r_cells(), inputs_of(1, 0, 1)); });
  EXPECT_NE(message.find("instance nand never settles"), std::string::npos) << message;
}

// The MAJI and the NAND2 both drive net 7.
TEST(PathsDesign, TwoDriversFailNamingTheInstance) {
  const std::string text = replaced(read(small_file), "\"C\": [ \"0\" ],\n            \"Y\": [ 8 ]",
                                    "\"C\": [ \"0\" ],\n            \"Y\": [ 7 ]");
  const Design design = small_design(text);
  const std::string message = message_of([&] { eracm::paths::simulate(design, r_cells(), inputs_of(1, 0, 1)); });
  EXPECT_NE(message.find("net n7 has two drivers"), std::string::npos) << message;
  EXPECT_TRUE(message.find("instance nand") != std::string::npos ||
              message.find("instance majority") != std::string::npos)
      << message;
}

TEST(PathsDesign, CellOutsideTheLibraryFailsNamingTheInstance) {
  const std::string text = replaced(read(small_file), "MAJIxp5_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_L");
  const Design design = small_design(text);
  const std::string message = message_of([&] { eracm::paths::simulate(design, r_cells(), inputs_of(1, 0, 1)); });
  EXPECT_NE(message.find("instance majority is a MAJIxp5_ASAP7_75t_L, which is not in the library"),
            std::string::npos)
      << message;
}

TEST(PathsDesign, InputLevelsMissingOrInvalidFail) {
  const Design design = eracm::paths::read_design(small_file, "small");
  const auto cells = r_cells();
  EXPECT_NE(message_of([&] { eracm::paths::simulate(design, cells, {{"a[0]", 1}, {"a[1]", 0}}); })
                .find("input c has no level"),
            std::string::npos);
  EXPECT_NE(message_of([&] { eracm::paths::simulate(design, cells, inputs_of(1, 2, 0)); })
                .find("input a[1] is not 0 or 1"),
            std::string::npos);
  auto extra = inputs_of(1, 0, 0);
  extra["b[0]"] = 1;
  EXPECT_NE(message_of([&] { eracm::paths::simulate(design, cells, extra); }).find("no port bit b[0]"),
            std::string::npos);
}

TEST(PathsDesign, UnconnectedPinsFailNamingTheInstance) {
  const std::string input = replaced(read(small_file), "\"A\": [ 7 ],\n            ", "");
  EXPECT_NE(message_of([&] { eracm::paths::simulate(small_design(input), r_cells(), inputs_of(1, 0, 1)); })
                .find("input A of instance xnor is not connected"),
            std::string::npos);
  const std::string output = replaced(read(small_file), "\"A\": [ 3 ],\n            \"Y\": [ 6 ]", "\"A\": [ 3 ]");
  EXPECT_NE(message_of([&] { eracm::paths::simulate(small_design(output), r_cells(), inputs_of(1, 0, 1)); })
                .find("output of instance inverter is not connected"),
            std::string::npos);
}
