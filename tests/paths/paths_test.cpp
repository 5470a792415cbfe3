#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <memory>
#include <sstream>
#include <set>
#include <string>
#include <vector>

#include "cell/characterise.h"
#include "deck/deck.h"
#include "kit/kit.h"
#include "liberty/merge.h"
#include "liberty/reader.h"
#include "measure/measure.h"
#include "paths/design.h"
#include "paths/mapping.h"
#include "paths/paths.h"
#include "report/pending.h"
#include "run/run.h"
#include "support.h"

namespace {

namespace fs = std::filesystem;
using paths_test::message_of;
using paths_test::read;
using paths_test::replaced;
namespace kit = eracm::kit;
namespace paths = eracm::paths;
using eracm::cell::Edge;
using paths::Design;
using paths::LibraryCell;
using paths::Levels;
using paths::PathsError;
using paths::PathSpec;
using paths::TimedPath;

const fs::path source = ERACM_SOURCE_DIR;
const fs::path cases = source / "tests" / "cases" / "paths";
const fs::path scratch = fs::path(ERACM_BINARY_DIR) / "scratch" / "paths_timing";
const fs::path path_list = source / "sta" / "adder4_paths.txt";
const fs::path sta_script = source / "sta" / "paths.tcl";
const double not_a_number = std::numeric_limits<double>::quiet_NaN();
const double infinity = std::numeric_limits<double>::infinity();

std::vector<std::string> lines_of(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) lines.push_back(line);
  return lines;
}

// Each test has a folder of its own, since ctest runs the tests of one binary at once.
fs::path fresh(const std::string& name) {
  const fs::path folder = scratch / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

std::string test_name() { return ::testing::UnitTest::GetInstance()->current_test_info()->name(); }

// R LIBRARY AND MAPPING
// The committed files make the R library and Yosys maps the adder onto it, once a process, in a folder named after
// the first test that asks.
struct Mapping {
  fs::path library;
  std::map<std::string, LibraryCell> cells;
  paths::Mapped mapped;
  Design design;
};

const Mapping& r_mapping() {
  static std::unique_ptr<Mapping> built;
  if (!built) {
    const fs::path folder = fresh("mapping_" + test_name());
    auto mapping = std::make_unique<Mapping>();
    const auto written = eracm::liberty::write_flavour_libraries(source / "liberty" / "tt", folder / "liberty",
                                                                 "eracm flavour-libraries");
    mapping->library = written.at(0);
    mapping->cells = paths::library_cells(eracm::liberty::read_library(mapping->library));
    mapping->mapped = paths::run_yosys(source / "sta" / "map.tcl", source / "tests" / "cases" / "designs" / "adder4.v",
                                       "adder4", mapping->library, folder / "mapped");
    mapping->design = paths::read_design(mapping->mapped.json, "adder4");
    built = std::move(mapping);
  }
  return *built;
}

std::vector<PathSpec> committed_paths() { return paths::read_path_list(path_list, r_mapping().design); }

const PathSpec& path_named(const std::vector<PathSpec>& list, const std::string& name) {
  for (const auto& path : list) {
    if (path.name == name) return path;
  }
  throw std::runtime_error("no path " + name);
}

std::string list_message(const std::string& text) {
  return message_of([&] { paths::parse_path_list(text, "list.txt", r_mapping().design); });
}

// The adder's own arithmetic gives bit k of a + b + cin for s[k] and bit 4 for cout.
int adder_output(const std::map<std::string, int>& inputs, const std::string& output) {
  int a = 0, b = 0;
  for (int bit = 0; bit < 4; ++bit) {
    a |= inputs.at("a[" + std::to_string(bit) + "]") << bit;
    b |= inputs.at("b[" + std::to_string(bit) + "]") << bit;
  }
  const int sum = a + b + inputs.at("cin");
  const int bit = output == "cout" ? 4 : output.at(2) - '0';
  return (sum >> bit) & 1;
}

PathSpec cin_s0_spec() {
  PathSpec path;
  path.name = "cin_s0";
  path.from = "cin";
  path.to = "s[0]";
  path.vector = "a=0000 b=0000 cin=x";
  return path;
}

paths::Conditions unit_conditions() {
  paths::Conditions settings;
  settings.header.nom_voltage = 0.7;
  settings.header.seconds_per_time_unit = 1e-12;
  return settings;
}

TimedPath timed(const std::string& name, double sta, double bsimcmg, double eracm) {
  TimedPath entry;
  entry.path = name;
  entry.vector = "a=0000 b=0000 cin=x";
  entry.sta = sta;
  entry.bsimcmg = bsimcmg;
  entry.eracm = eracm;
  return entry;
}

std::vector<TimedPath> reversed(std::vector<TimedPath> list) {
  std::reverse(list.begin(), list.end());
  return list;
}

}  // namespace

// PATH LIST
TEST(PathsList, CommittedListReadsOnTheMappedDesign) {
  const auto list = committed_paths();
  ASSERT_EQ(list.size(), 12u);
  const std::vector<std::string> names = {"cin_cout", "cin_cout_b", "cin_s3",  "cin_s0", "a0_cout", "b0_s2",
                                          "a1_s1",    "a2_s2",      "b1_cout", "b2_s3",  "a3_cout", "b3_s3"};
  for (std::size_t k = 0; k < names.size(); ++k) {
    EXPECT_EQ(list[k].name, names[k]);
    EXPECT_EQ(list[k].held.size(), 8u) << names[k];
    EXPECT_EQ(list[k].held.count(list[k].from), 0u) << names[k];
  }

  const auto& carry = path_named(list, "a0_cout");
  EXPECT_EQ(carry.from, "a[0]");
  EXPECT_EQ(carry.to, "cout");
  EXPECT_EQ(carry.vector, "a=111x b=0000 cin=1");
  EXPECT_EQ(carry.held, (std::map<std::string, int>{{"a[1]", 1},
                                                    {"a[2]", 1},
                                                    {"a[3]", 1},
                                                    {"b[0]", 0},
                                                    {"b[1]", 0},
                                                    {"b[2]", 0},
                                                    {"b[3]", 0},
                                                    {"cin", 1}}));
  const auto& sum = path_named(list, "b2_s3");
  EXPECT_EQ(sum.from, "b[2]");
  EXPECT_EQ(sum.to, "s[3]");
  EXPECT_EQ(sum.held.at("a[2]"), 1);
  EXPECT_EQ(sum.held.at("a[0]"), 0);
}

TEST(PathsList, SwitchingInputNotMarkedFails) {
  EXPECT_NE(list_message("cin_cout cin cout a=1111 b=0000 cin=1").find("list.txt:1: the switching input cin must be x"),
            std::string::npos);
  EXPECT_NE(list_message("cin_cout cin cout a=1111 b=0000").find("list.txt:1: the switching input cin is not marked x"),
            std::string::npos);
  EXPECT_NE(list_message("a0_cout a[0] cout a=1110 b=0000 cin=1").find("the switching input a[0] must be x"),
            std::string::npos);
}

TEST(PathsList, XAtAnotherInputFails) {
  EXPECT_NE(list_message("a0_cout a[0] cout a=11x1 b=0000 cin=1").find("x at a[1], which is not the switching input"),
            std::string::npos);
  EXPECT_NE(list_message("a0_cout a[0] cout a=111x b=000x cin=1").find("x at b[0], which is not the switching input"),
            std::string::npos);
  EXPECT_NE(list_message("cin_cout cin cout a=111x b=0000 cin=x").find("x at a[0], which is not the switching input"),
            std::string::npos);
}

TEST(PathsList, WidthThatDiffersFails) {
  EXPECT_NE(list_message("a0_cout a[0] cout a=11x b=0000 cin=1").find("a has 4 bits, \"11x\" gives 3"),
            std::string::npos);
  EXPECT_NE(list_message("a0_cout a[0] cout a=0111x b=0000 cin=1").find("a has 4 bits, \"0111x\" gives 5"),
            std::string::npos);
  EXPECT_NE(list_message("cin_cout cin cout a=1111 b=0000 cin=x0").find("cin has 1 bits, \"x0\" gives 2"),
            std::string::npos);
}

TEST(PathsList, UnknownPortOrOutputFails) {
  EXPECT_NE(list_message("a0_cout a[0] cout a=111x b=0000 cin=1 d=1").find("d is not an input port"),
            std::string::npos);
  EXPECT_NE(list_message("a0_cout a[0] cout a=111x b=0000 cin=1 s=0000").find("s is not an input port"),
            std::string::npos);
  EXPECT_NE(list_message("s0_cout s[0] cout a=0000 b=0000 cin=0").find("s[0] is not an input of adder4"),
            std::string::npos);
  EXPECT_NE(list_message("a4_cout a[4] cout a=0000 b=0000 cin=0").find("a[4] is not an input of adder4"),
            std::string::npos);
  EXPECT_NE(list_message("cin_a0 cin a[0] a=0000 b=0000 cin=x").find("a[0] is not an output of adder4"),
            std::string::npos);
}

TEST(PathsList, InputGivenTwiceOrLeftOutFails) {
  EXPECT_NE(list_message("a0_cout a[0] cout a=111x b=0000 cin=1 b=0000").find("port b is given twice"),
            std::string::npos);
  EXPECT_NE(list_message("a0_cout a[0] cout a=111x cin=1").find("input b[0] has no level"), std::string::npos);
  EXPECT_NE(list_message("a0_cout a[0] cout a=111x b=0000").find("input cin has no level"), std::string::npos);
}

TEST(PathsList, RepeatedNameOrEmptyListFails) {
  const std::string line = "cin_cout cin cout a=1111 b=0000 cin=x\n";
  EXPECT_NE(list_message(line + "# comment\n" + line).find("list.txt:3: path cin_cout is repeated"),
            std::string::npos);
  EXPECT_NE(list_message("").find("list.txt: no path"), std::string::npos);
  EXPECT_NE(list_message("# NAME FROM TO HELD INPUTS\n\n   \n").find("list.txt: no path"), std::string::npos);
}

TEST(PathsList, GarbledLineFails) {
  EXPECT_NE(list_message("a0_cout a[0] cout a=111x b=00z0 cin=1").find("\"00z0\" holds a level other than 0, 1 or x"),
            std::string::npos);
  EXPECT_NE(list_message("a0_cout a[0] cout a=111x b:0000 cin=1").find("\"b:0000\" is not PORT=BITS"),
            std::string::npos);
  EXPECT_NE(list_message("cin_cout cin cout").find("a path needs NAME FROM TO and the held inputs"), std::string::npos);
  EXPECT_NE(message_of([] { paths::read_path_list(cases / "absent_paths.txt", r_mapping().design); })
                .find("absent_paths.txt: the path list is missing"),
            std::string::npos);
}

// SENSITISATION
// The levels of every committed path against the arithmetic of the adder, not its netlist.
TEST(PathsSensitise, EveryCommittedPathIsSensitised) {
  const auto& mapping = r_mapping();
  for (const auto& path : committed_paths()) {
    const Levels levels = paths::sensitise(mapping.design, mapping.cells, path);
    auto inputs = path.held;
    inputs[path.from] = 0;
    EXPECT_EQ(levels.low, adder_output(inputs, path.to)) << path.name;
    inputs[path.from] = 1;
    EXPECT_EQ(levels.high, adder_output(inputs, path.to)) << path.name;
    EXPECT_NE(levels.low, levels.high) << path.name;
  }
  const auto list = committed_paths();
  const Levels follows = paths::sensitise(mapping.design, mapping.cells, path_named(list, "cin_s0"));
  EXPECT_EQ(follows.low, 0);
  EXPECT_EQ(follows.high, 1);
  const Levels inverts = paths::sensitise(mapping.design, mapping.cells, path_named(list, "cin_s3"));
  EXPECT_EQ(inverts.low, 1);
  EXPECT_EQ(inverts.high, 0);
}

TEST(PathsSensitise, UnsensitisedVectorFailsNamingIt) {
  const auto& mapping = r_mapping();
  const auto list = paths::parse_path_list("cin_cout_quiet cin cout a=0000 b=0000 cin=x\n"
                                           "a1_cout_quiet a[1] cout a=00x0 b=0000 cin=0\n",
                                           "quiet.txt", mapping.design);
  ASSERT_EQ(list.size(), 2u);
  std::string message = message_of([&] { paths::sensitise(mapping.design, mapping.cells, list[0]); });
  EXPECT_NE(message.find("path cin_cout_quiet is not sensitised by a=0000 b=0000 cin=x"), std::string::npos)
      << message;
  message = message_of([&] { paths::sensitise(mapping.design, mapping.cells, list[1]); });
  EXPECT_NE(message.find("path a1_cout_quiet is not sensitised by a=00x0 b=0000 cin=0"), std::string::npos) << message;
}

TEST(PathsSensitise, OutputEdgeForBothLevelsAndEdges) {
  const Levels follows{0, 1};
  const Levels inverts{1, 0};
  EXPECT_EQ(paths::output_edge(follows, Edge::rise), Edge::rise);
  EXPECT_EQ(paths::output_edge(follows, Edge::fall), Edge::fall);
  EXPECT_EQ(paths::output_edge(inverts, Edge::rise), Edge::fall);
  EXPECT_EQ(paths::output_edge(inverts, Edge::fall), Edge::rise);
}

TEST(PathsSensitise, StaPathListHasBothEdgesOfEveryPath) {
  const auto& mapping = r_mapping();
  const auto list = committed_paths();
  const auto lines = lines_of(paths::sta_path_list(mapping.design, mapping.cells, list));
  ASSERT_EQ(lines.size(), 24u);
  EXPECT_EQ(lines[2], "cin_cout_b cin cout rise rise a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1");
  EXPECT_EQ(lines[4], "cin_s3 cin s[3] rise fall a[0]=1 a[1]=1 a[2]=1 a[3]=1 b[0]=0 b[1]=0 b[2]=0 b[3]=0");
  EXPECT_EQ(lines[5], "cin_s3 cin s[3] fall rise a[0]=1 a[1]=1 a[2]=1 a[3]=1 b[0]=0 b[1]=0 b[2]=0 b[3]=0");
  EXPECT_EQ(lines[8], "a0_cout a[0] cout rise rise a[1]=1 a[2]=1 a[3]=1 b[0]=0 b[1]=0 b[2]=0 b[3]=0 cin=1");
}

// OPENSTA LOG
// sta_r_log.txt is the log of one OpenSTA run of sta/paths.tcl on the R mapping.
namespace {

class PathsOpenSta : public ::testing::Test {
 protected:
  std::string log = read(cases / "sta_r_log.txt");
  std::vector<PathSpec> list = committed_paths();

  std::vector<paths::StaDelay> parse(const std::string& text) {
    return paths::parse_sta(text, "sta_r.log", list, r_mapping().design, r_mapping().cells);
  }
  std::string parse_message(const std::string& text) {
    return message_of([&] { parse(text); });
  }
};

}  // namespace

TEST_F(PathsOpenSta, WrittenLogParses) {
  const auto delays = parse(log);
  ASSERT_EQ(delays.size(), 24u);
  EXPECT_EQ(delays[0].path, "cin_cout");
  EXPECT_EQ(delays[0].input_edge, Edge::rise);
  EXPECT_EQ(delays[0].output_edge, Edge::rise);
  EXPECT_DOUBLE_EQ(delays[0].delay, 102.904381);
  EXPECT_EQ(delays[4].path, "cin_s3");
  EXPECT_EQ(delays[4].input_edge, Edge::rise);
  EXPECT_EQ(delays[4].output_edge, Edge::fall);
  EXPECT_DOUBLE_EQ(delays[4].delay, 107.66066);
  EXPECT_EQ(delays[23].path, "b3_s3");
  EXPECT_EQ(delays[23].input_edge, Edge::fall);
  EXPECT_DOUBLE_EQ(delays[23].delay, 63.819942);
}

// Lines in another order give the delays in the order of the path list.
TEST_F(PathsOpenSta, LinesInAnyOrderParse) {
  const std::string first = "path cin_cout rise rise 102.904381\n";
  const std::string moved = replaced(log, first, "") + first;
  const auto delays = parse(moved);
  ASSERT_EQ(delays.size(), 24u);
  EXPECT_EQ(delays[0].path, "cin_cout");
  EXPECT_DOUBLE_EQ(delays[0].delay, 102.904381);
}

TEST_F(PathsOpenSta, MissingOrRepeatedLineFails) {
  EXPECT_NE(parse_message(replaced(log, "path b3_s3 fall fall 63.819942\n", ""))
                .find("sta_r.log: no delay of path b3_s3 for a fall input"),
            std::string::npos);
  EXPECT_NE(parse_message(log + "path cin_cout rise rise 102.904381\n")
                .find("sta_r.log:31: path cin_cout rise is repeated"),
            std::string::npos);
  EXPECT_NE(parse_message(log + "path cin_cout rise rise 90.000000\n").find("path cin_cout rise is repeated"),
            std::string::npos);
}

TEST_F(PathsOpenSta, GarbledOrNotFiniteNumberFails) {
  for (const std::string word : {"102.904.381", "1O2.904381", "abc", "nan", "-nan", "inf", "1e999", ""}) {
    const std::string message = parse_message(replaced(log, "102.904381", word));
    EXPECT_NE(message.find("sta_r.log:7: "), std::string::npos) << "\"" << word << "\": " << message;
  }
}

// OpenSTA prints %.6f, so a SPICE scale suffix is garbled text and must not scale the delay.
TEST_F(PathsOpenSta, ScaleSuffixFails) {
  for (const std::string word : {"102.904381m", "102.904381p", "102.904381meg"}) {
    const std::string message = parse_message(replaced(log, "102.904381", word));
    EXPECT_NE(message.find("sta_r.log:7: "), std::string::npos) << "\"" << word << "\": " << message;
  }
}

TEST_F(PathsOpenSta, WarningOrErrorLineFails) {
  const std::string warning = "Warning: adder4.v line 24, module INVx1_ASAP7_75t_R not found.\n";
  EXPECT_NE(parse_message(warning + log).find("sta_r.log:1: OpenSTA says \"Warning: adder4.v line 24"),
            std::string::npos);
  EXPECT_NE(parse_message(log + "Error: paths.tcl, 3 cannot open 'nokit.lib'.\n").find("sta_r.log:31: OpenSTA says"),
            std::string::npos);
}

TEST_F(PathsOpenSta, NoPathEndsFails) {
  const std::string message =
      parse_message(replaced(log, "path cin_cout rise rise 102.904381", "path cin_cout rise rise found 0 path ends"));
  EXPECT_NE(message.find("sta_r.log:7: \"path cin_cout rise rise found 0 path ends\" is not a path delay"),
            std::string::npos)
      << message;
}

TEST_F(PathsOpenSta, OutputEdgeThatTheLogicContradictsFails) {
  std::string message = parse_message(replaced(log, "path cin_cout rise rise", "path cin_cout rise fall"));
  EXPECT_NE(message.find("path cin_cout gives a fall output where the logic gives rise"), std::string::npos) << message;
  message = parse_message(replaced(log, "path cin_s3 fall rise", "path cin_s3 fall fall"));
  EXPECT_NE(message.find("path cin_s3 gives a fall output where the logic gives rise"), std::string::npos) << message;
  message = parse_message(replaced(log, "path cin_s3 fall rise", "path cin_s3 fall up"));
  EXPECT_NE(message.find("\"up\" is neither rise nor fall"), std::string::npos) << message;
}

TEST_F(PathsOpenSta, UnknownPathNameFails) {
  const std::string message = parse_message(log + "path nokit_path rise rise 12.000000\n");
  EXPECT_NE(message.find("sta_r.log: path nokit_path is not in the path list"), std::string::npos) << message;
}

TEST_F(PathsOpenSta, RunWithAMissingNetlistFails) {
  const fs::path folder = fresh(test_name());
  const auto& mapping = r_mapping();
  const std::string message = message_of([&] {
    paths::run_sta(sta_script, mapping.library, folder / "absent.v", mapping.design, mapping.cells, list,
                   paths::Conditions{}, folder / "sta");
  });
  EXPECT_NE(message.find("absent.v: missing, so OpenSTA cannot time the paths"), std::string::npos) << message;
}

// One OpenSTA run on the mapped design at the kit's conditions.
TEST_F(PathsOpenSta, RunOnTheMappedDesign) {
  const fs::path folder = fresh(test_name());
  const auto& mapping = r_mapping();
  const auto settings = paths::conditions(kit::Paths::from_environment(), mapping.design, kit::Flavour::R);
  EXPECT_EQ(settings.slew, 20);
  EXPECT_EQ(settings.load, 2.88);
  const auto delays = paths::run_sta(sta_script, mapping.library, mapping.mapped.netlist, mapping.design,
                                     mapping.cells, list, settings, folder / "sta");
  ASSERT_EQ(delays.size(), 24u);
  for (const auto& delay : delays) {
    EXPECT_TRUE(std::isfinite(delay.delay)) << delay.path;
    EXPECT_GT(delay.delay, 0) << delay.path;
  }
  EXPECT_EQ(delays[6].path, "cin_s0");
  EXPECT_LT(delays[6].delay, delays[0].delay);  // cin_s0 is one stage, cin_cout four
  RecordProperty("cin_cout_rise_ps", eracm::deck::number(delays[0].delay));
  RecordProperty("cin_s0_rise_ps", eracm::deck::number(delays[6].delay));
}

// NGSPICE CHECKS
TEST(PathsNgspice, CheckLevelsPassesAtTheRails) {
  const PathSpec path = cin_s0_spec();
  EXPECT_NO_THROW(paths::check_levels(path, {0, 1}, 0.0, 0.7, 0.7, "bsimcmg"));
  EXPECT_NO_THROW(paths::check_levels(path, {0, 1}, 0.0699, 0.6301, 0.7, "bsimcmg"));
  EXPECT_NO_THROW(paths::check_levels(path, {1, 0}, 0.6301, 0.0699, 0.7, "eracm"));
}

TEST(PathsNgspice, CheckLevelsWithEqualLevelsFails) {
  const PathSpec path = cin_s0_spec();
  for (const double level : {0.0, 0.7}) {
    const std::string message = message_of([&] { paths::check_levels(path, {0, 1}, level, level, 0.7, "bsimcmg"); });
    EXPECT_NE(message.find("path cin_s0 (a=0000 b=0000 cin=x) with bsimcmg is not sensitised in ngspice"),
              std::string::npos)
        << message;
  }
}

TEST(PathsNgspice, CheckLevelsBetweenTheRailsFails) {
  const PathSpec path = cin_s0_spec();
  for (const auto& [low, high] : std::vector<std::pair<double, double>>{
           {0.0701, 0.7}, {0.0, 0.6299}, {0.35, 0.7}, {0.6299, 0.0}, {0.7, 0.0701}, {-0.0701, 0.7}, {0.0, 0.7701}}) {
    const std::string message = message_of([&] { paths::check_levels(path, {0, 1}, low, high, 0.7, "eracm"); });
    EXPECT_NE(message.find("(a=0000 b=0000 cin=x) with eracm: s[0] is not within 10 percent of a rail"),
              std::string::npos)
        << low << " " << high << ": " << message;
  }
}

TEST(PathsNgspice, CheckLevelsOppositeToTheLogicFails) {
  const PathSpec path = cin_s0_spec();
  std::string message = message_of([&] { paths::check_levels(path, {0, 1}, 0.7, 0.0, 0.7, "bsimcmg"); });
  EXPECT_NE(message.find("ngspice gives s[0] = 1 then 0, the logic 0 then 1"), std::string::npos) << message;
  message = message_of([&] { paths::check_levels(path, {1, 0}, 0.0, 0.7, 0.7, "bsimcmg"); });
  EXPECT_NE(message.find("ngspice gives s[0] = 0 then 1, the logic 1 then 0"), std::string::npos) << message;
}

TEST(PathsNgspice, CheckDelayReturnsPicoseconds) {
  const PathSpec path = cin_s0_spec();
  const auto settings = unit_conditions();
  EXPECT_NEAR(paths::check_delay(path, Edge::rise, {0, 1}, 31.25e-12, 0.0, 0.7, settings, "bsimcmg"), 31.25, 1e-9);
  EXPECT_NEAR(paths::check_delay(path, Edge::fall, {0, 1}, 40e-12, 0.7, 0.0, settings, "bsimcmg"), 40, 1e-9);
  EXPECT_NEAR(paths::check_delay(path, Edge::rise, {1, 0}, 12e-12, 0.6301, 0.0699, settings, "eracm"), 12, 1e-9);
  EXPECT_NEAR(paths::check_delay(path, Edge::fall, {1, 0}, 12e-12, 0.0699, 0.6301, settings, "eracm"), 12, 1e-9);
}

TEST(PathsNgspice, CheckDelayAtTheWrongRailFails) {
  const PathSpec path = cin_s0_spec();
  const auto settings = unit_conditions();
  const auto message = [&](Edge edge, const Levels& levels, double initial, double final) {
    return message_of([&] { paths::check_delay(path, edge, levels, 30e-12, initial, final, settings, "bsimcmg"); });
  };
  const std::string where = "path cin_s0 (a=0000 b=0000 cin=x) rise input with bsimcmg: s[0] ";
  EXPECT_NE(message(Edge::rise, {0, 1}, 0.7, 0.7).find(where + "starts at"), std::string::npos);
  EXPECT_NE(message(Edge::rise, {0, 1}, 0.0701, 0.7).find(where + "starts at"), std::string::npos);
  EXPECT_NE(message(Edge::rise, {0, 1}, 0.0, 0.0).find(where + "ends at"), std::string::npos);
  EXPECT_NE(message(Edge::rise, {0, 1}, 0.0, 0.6299).find(where + "ends at"), std::string::npos);
  EXPECT_NE(message(Edge::fall, {0, 1}, 0.0, 0.0).find("fall input with bsimcmg: s[0] starts at"), std::string::npos);
  EXPECT_NE(message(Edge::fall, {0, 1}, 0.7, 0.7).find("fall input with bsimcmg: s[0] ends at"), std::string::npos);
  EXPECT_NE(message(Edge::rise, {1, 0}, 0.0, 0.0).find(where + "starts at"), std::string::npos);
}

TEST(PathsNgspice, CheckDelayNotFiniteFails) {
  const PathSpec path = cin_s0_spec();
  for (const double delay : {not_a_number, infinity, -infinity}) {
    const std::string message =
        message_of([&] { paths::check_delay(path, Edge::rise, {0, 1}, delay, 0.0, 0.7, unit_conditions(), "eracm"); });
    EXPECT_NE(message.find("the delay is not finite"), std::string::npos) << message;
  }
}

// SPICE NETLIST
// The kit's MAJI has its ports in the order B C A, so the line shows the port order and not the pin order.
TEST(PathsNgspice, SpiceDesignLines) {
  const auto kit_paths = kit::Paths::from_environment();
  const auto netlist = kit::Netlist::read(kit_paths.netlist(kit::Flavour::R));
  const Design design = paths::read_design(cases / "small_design.json", "small");
  const auto spice = paths::spice_design(design, netlist, eracm::cell::reference_cards(kit::Flavour::R));

  EXPECT_EQ(lines_of(spice.instances), (std::vector<std::string>{"x1 vss vdd a_1 n6 INVx1_ASAP7_75t_R",
                                                                 "x2 vss vdd c vss a_0 z MAJIxp5_ASAP7_75t_R",
                                                                 "x3 vss vdd n6 vdd n7 NAND2xp5_ASAP7_75t_R",
                                                                 "x4 vss vdd n7 z y XNOR2xp5_ASAP7_75t_R"}));
  for (const std::string cell : {"INVx1", "MAJIxp5", "NAND2xp5", "XNOR2xp5"}) {
    const std::string header = ".subckt " + cell + "_ASAP7_75t_R ";
    const auto first = spice.cells.find(header);
    EXPECT_NE(first, std::string::npos) << cell;
    EXPECT_EQ(spice.cells.find(header, first + 1), std::string::npos) << cell;
  }
  for (const auto& line : lines_of(spice.cells)) {
    EXPECT_FALSE(!line.empty() && (line[0] == 'M' || line[0] == 'm')) << line;
  }
  EXPECT_NE(spice.cells.find("\nNM0 "), std::string::npos);
}

TEST(PathsNgspice, SpiceDesignWithAnUnconnectedPortFails) {
  const auto kit_paths = kit::Paths::from_environment();
  const auto netlist = kit::Netlist::read(kit_paths.netlist(kit::Flavour::R));
  Design design = paths::read_design(cases / "small_design.json", "small");
  design.instances[0].pins.erase("Y");
  const std::string message =
      message_of([&] { paths::spice_design(design, netlist, eracm::cell::reference_cards(kit::Flavour::R)); });
  EXPECT_NE(message.find("instance inverter: port Y of INVx1_ASAP7_75t_R is not connected"), std::string::npos)
      << message;
}

// A port N6 and the net n6 of the small design would be one node, as would a port named VDD and the supply.
TEST(PathsNgspice, NodesThatDifferOnlyInCaseFail) {
  const auto kit_paths = kit::Paths::from_environment();
  const auto netlist = kit::Netlist::read(kit_paths.netlist(kit::Flavour::R));
  const auto cards = eracm::cell::reference_cards(kit::Flavour::R);
  const std::string text = read(cases / "small_design.json");
  const auto renamed = [&](const std::string& port) {
    return paths::parse_design(replaced(text, "\"c\": {", "\"" + port + "\": {"), "small", "small_design.json");
  };
  EXPECT_NO_THROW(paths::spice_design(renamed("N5x"), netlist, cards));
  std::string message = message_of([&] { paths::spice_design(renamed("N6"), netlist, cards); });
  EXPECT_NE(message.find("design small: node n6 and node N6 are one node in ngspice, which ignores case"),
            std::string::npos)
      << message;
  message = message_of([&] { paths::spice_design(renamed("VDD"), netlist, cards); });
  EXPECT_NE(message.find("design small: node VDD and the supply vdd are one node"), std::string::npos) << message;
  message = message_of([&] { paths::spice_design(renamed("vss"), netlist, cards); });
  EXPECT_NE(message.find("node vss and the ground vss are one node"), std::string::npos) << message;
}

TEST(PathsNgspice, ConditionsOfAnotherFlavourFail) {
  const auto& mapping = r_mapping();
  const std::string message =
      message_of([&] { paths::conditions(kit::Paths::from_environment(), mapping.design, kit::Flavour::L); });
  EXPECT_NE(message.find("_ASAP7_75t_R, not of flavour L"), std::string::npos) << message;
}

// NGSPICE RUNS
// cin to cout with a = b = 0000 leaves cout at 0. The levels deck runs with BSIM-CMG, and check_levels must refuse
// it with the vector in its message. The committed cin_cout vector runs beside it and must pass.
TEST(PathsNgspice, UnsensitisedPathFailsInNgspice) {
  const auto& mapping = r_mapping();
  const auto kit_paths = kit::Paths::from_environment();
  const auto list =
      paths::parse_path_list("cin_cout_quiet cin cout a=0000 b=0000 cin=x\n", "quiet.txt", mapping.design);
  const PathSpec& quiet = list.at(0);
  auto inputs = quiet.held;
  inputs["cin"] = 0;
  const int low = paths::simulate(mapping.design, mapping.cells, inputs).at(mapping.design.net_of("cout"));
  inputs["cin"] = 1;
  const int high = paths::simulate(mapping.design, mapping.cells, inputs).at(mapping.design.net_of("cout"));
  ASSERT_EQ(low, 0);
  ASSERT_EQ(high, 0);

  const auto settings = paths::conditions(kit_paths, mapping.design, kit::Flavour::R);
  const paths::Simulation bsimcmg{"bsimcmg", eracm::cell::reference_files(kit_paths),
                                  eracm::cell::reference_cards(kit::Flavour::R)};
  const auto netlist = kit::Netlist::read(kit_paths.netlist(kit::Flavour::R));
  const auto spice = paths::spice_design(mapping.design, netlist, bsimcmg.cards);
  const fs::path folder = fresh(test_name());

  const auto job = paths::levels_job(mapping.design, spice, quiet, bsimcmg, settings, "R");
  eracm::run::run_once(job, folder / "quiet");
  const auto measured = eracm::measure::read_measures(folder / "quiet" / "measures.txt", job.name, {"low", "high"});
  EXPECT_LT(measured.at("low"), 0.1 * settings.header.nom_voltage);
  EXPECT_LT(measured.at("high"), 0.1 * settings.header.nom_voltage);
  const std::string message = message_of([&] {
    paths::check_levels(quiet, {low, high}, measured.at("low"), measured.at("high"), settings.header.nom_voltage,
                        "bsimcmg");
  });
  EXPECT_NE(message.find("path cin_cout_quiet (a=0000 b=0000 cin=x) with bsimcmg is not sensitised in ngspice"),
            std::string::npos)
      << message;
  RecordProperty("quiet_low_v", eracm::deck::number(measured.at("low")));
  RecordProperty("quiet_high_v", eracm::deck::number(measured.at("high")));

  const auto committed = committed_paths();
  const PathSpec& carry = path_named(committed, "cin_cout");
  const Levels carry_levels = paths::sensitise(mapping.design, mapping.cells, carry);
  const auto carry_job = paths::levels_job(mapping.design, spice, carry, bsimcmg, settings, "R");
  eracm::run::run_once(carry_job, folder / "carry");
  const auto carry_measured =
      eracm::measure::read_measures(folder / "carry" / "measures.txt", carry_job.name, {"low", "high"});
  EXPECT_NO_THROW(paths::check_levels(carry, carry_levels, carry_measured.at("low"), carry_measured.at("high"),
                                      settings.header.nom_voltage, "bsimcmg"));
  RecordProperty("carry_low_v", eracm::deck::number(carry_measured.at("low")));
  RecordProperty("carry_high_v", eracm::deck::number(carry_measured.at("high")));
}

// XNOR2 STAGE
// cin_s0 is one XNOR2 stage. Its rise deck on the mapped design runs against a deck of XNOR2 subcircuits written
// apart from the templates, with the same 25 ps ramp on A and 2.88 fF on Y.
namespace {

struct Stage {
  kit::Paths kit_paths = kit::Paths::from_environment();
  const Mapping& mapping = r_mapping();
  std::vector<PathSpec> committed = committed_paths();
  const PathSpec& path = path_named(committed, "cin_s0");
  Levels levels = paths::sensitise(mapping.design, mapping.cells, path);
  paths::Conditions settings = paths::conditions(kit_paths, mapping.design, kit::Flavour::R);
  kit::Netlist netlist = kit::Netlist::read(kit_paths.netlist(kit::Flavour::R));
  const paths::Instance* stage = nullptr;   // the XNOR2 that drives s[0]
  const paths::Instance* driver = nullptr;  // the cell that drives its B
  int b_level = 0;
  int y_after = 0;  // Y after A rises

  Stage() {
    const Design& design = mapping.design;
    for (const auto& instance : design.instances) {
      for (const auto& [pin, net] : instance.pins) {
        if (net == design.net_of("s[0]")) {
          if (pin != "Y") throw std::runtime_error(instance.name + " loads s[0]");
          stage = &instance;
        }
      }
    }
    if (!stage) throw std::runtime_error("nothing drives s[0]");
    for (const auto& instance : design.instances) {
      const std::string& output = mapping.cells.at(instance.cell).output;
      if (instance.pins.at(output) == stage->pins.at("B")) driver = &instance;
    }
    auto inputs = path.held;
    inputs["cin"] = 0;
    b_level = paths::simulate(design, mapping.cells, inputs).at(stage->pins.at("B"));
    y_after = mapping.cells.at(stage->cell).function.evaluate({{"A", 1}, {"B", b_level}});
  }

  double path_deck_delay(const fs::path& folder) const {
    const paths::Simulation bsimcmg{"bsimcmg", eracm::cell::reference_files(kit_paths),
                                    eracm::cell::reference_cards(kit::Flavour::R)};
    const auto spice = paths::spice_design(mapping.design, netlist, bsimcmg.cards);
    const auto job = paths::delay_job(mapping.design, spice, path, levels, Edge::rise, bsimcmg, settings, "R");
    eracm::run::run_once(job, folder);
    const auto measured =
        eracm::measure::read_measures(folder / "measures.txt", job.name, {"delay", "initial", "final"});
    return paths::check_delay(path, Edge::rise, levels, measured.at("delay"), measured.at("initial"),
                              measured.at("final"), settings, "bsimcmg");
  }

  // b_drive is the line that sets node b, a source or a second XNOR2.
  double cell_deck_delay(const fs::path& folder, const std::string& b_drive) const {
    fs::create_directories(folder);
    const std::string text = eracm::deck::expand(
        read(cases / "xnor2_ramp.sp"),
        {{"model_file", kit_paths.model_file("tt").string()},
         {"netlist", kit::rewrite_devices(netlist.closure_text("XNOR2xp5_ASAP7_75t_R"),
                                          {{"nmos_rvt", "nmos_rvt"}, {"pmos_rvt", "pmos_rvt"}})},
         {"b_drive", b_drive},
         {"output_edge", y_after ? "rise" : "fall"}},
        "xnor2_ramp.sp");
    std::ofstream(folder / "check.sp") << text;
    std::ofstream(folder / ".spiceinit") << "osdi " << kit_paths.bsimcmg_osdi().string() << "\n";
    const std::string command = "cd '" + folder.string() + "' && HOME='" + folder.string() +
                                "' ngspice -b check.sp > check.log 2>&1";
    if (std::system(command.c_str()) != 0) throw std::runtime_error("ngspice failed: " + read(folder / "check.log"));
    eracm::measure::scan_log(read(folder / "check.log"), "xnor2 check");
    const auto measured =
        eracm::measure::read_measures(folder / "check.txt", "xnor2 check", {"delay", "initial", "final"});
    const int before = 1 - y_after;
    EXPECT_NEAR(measured.at("initial"), before * 0.7, 0.07) << folder;
    EXPECT_NEAR(measured.at("final"), y_after * 0.7, 0.07) << folder;
    return measured.at("delay") / 1e-12;
  }
};

}  // namespace

// The deck of one cell holds B on a source at the level of the netlist. This catches a swapped edge or a factor of
// two in the path deck.
TEST(PathsNgspice, Xnor2StageAgainstASingleCellDeck) {
  const Stage setup;
  const auto& header = setup.settings.header;
  ASSERT_EQ(header.nom_voltage, 0.7);
  ASSERT_EQ(header.nom_temperature, 25);
  ASSERT_EQ(header.slew_lower_rise, 10);
  ASSERT_EQ(header.slew_upper_rise, 90);
  ASSERT_EQ(header.slew_derate, 1);
  ASSERT_EQ(header.input_threshold_rise, 50);
  ASSERT_EQ(header.output_threshold_rise, 50);
  ASSERT_EQ(header.seconds_per_time_unit, 1e-12);
  ASSERT_EQ(header.farads_per_load_unit, 1e-15);
  ASSERT_EQ(setup.settings.slew, 20);
  ASSERT_EQ(setup.settings.load, 2.88);
  ASSERT_EQ(setup.stage->cell, "XNOR2xp5_ASAP7_75t_R");
  ASSERT_EQ(setup.stage->pins.at("A"), setup.mapping.design.net_of("cin"));
  ASSERT_EQ(setup.y_after, setup.levels.high);
  const fs::path folder = fresh(test_name());

  const double path_delay = setup.path_deck_delay(folder / "path");
  const double cell_delay = setup.cell_deck_delay(folder / "cell", setup.b_level ? "vb b 0 0.7" : "vb b 0 0");
  EXPECT_GT(cell_delay, 0);
  RecordProperty("path_deck_ps", eracm::deck::number(path_delay));
  RecordProperty("single_cell_ps", eracm::deck::number(cell_delay));

  // The ideal source on B leaves out what the A edge couples onto B through the XNOR2 that drives it, so this case
  // stands in signoff/pending as a listed miss while the two differ by more than 1 percent. A swapped edge or a
  // factor of two still fails here.
  EXPECT_NEAR(path_delay, cell_delay, 0.05 * cell_delay);
  const double miss = std::fabs(path_delay / cell_delay - 1);
  if (miss > 0.01) {
    GTEST_SKIP() << "listed miss: the path deck gives " << path_delay << " ps and the single-cell deck " << cell_delay
                 << " ps, " << 100 * miss << " percent apart";
  }
}

// In the mapped design B comes from the XNOR2 of a[0] and b[0], not from a source. The same deck with that XNOR2
// driving B, its inputs on the rails where the path holds them, takes in what the A edge couples onto B.
TEST(PathsNgspice, Xnor2StageAgainstADeckWithItsDriver) {
  const Stage setup;
  const Design& design = setup.mapping.design;
  ASSERT_NE(setup.driver, nullptr);
  ASSERT_EQ(setup.driver->cell, "XNOR2xp5_ASAP7_75t_R");
  int loads = 0;
  for (const auto& instance : design.instances) {
    for (const auto& [pin, net] : instance.pins) loads += net == setup.stage->pins.at("B") && pin != "Y";
  }
  ASSERT_EQ(loads, 1) << "the net on B loads other pins too";
  std::string line = "x2 0 vdd";
  for (const std::string pin : {"A", "B"}) {
    const std::string& net = setup.driver->pins.at(pin);
    std::string bit;
    for (const auto& input : design.bits("input")) {
      if (design.net_of(input) == net) bit = input;
    }
    ASSERT_FALSE(bit.empty()) << "pin " << pin << " of " << setup.driver->name << " is not an input port";
    line += setup.path.held.at(bit) ? " vdd" : " 0";
  }
  line += " b XNOR2xp5_ASAP7_75t_R";
  const fs::path folder = fresh(test_name());

  const double path_delay = setup.path_deck_delay(folder / "path");
  const double cell_delay = setup.cell_deck_delay(folder / "cells", line);
  EXPECT_NEAR(path_delay, cell_delay, 0.01 * cell_delay);
  RecordProperty("path_deck_ps", eracm::deck::number(path_delay));
  RecordProperty("driven_cells_ps", eracm::deck::number(cell_delay));
}

// COMPARISON
TEST(PathsComparison, WorstStaTakesTheGreatestMagnitude) {
  const std::vector<TimedPath> list = {timed("p", 112.5, 100, 100), timed("q", 75, 100, 100),
                                       timed("r", 118.75, 100, 100)};
  EXPECT_EQ(paths::worst_sta(list).path, "q");
  EXPECT_EQ(paths::worst_sta(reversed(list)).path, "q");
  const std::vector<TimedPath> positive = {timed("p", 87.5, 100, 100), timed("q", 118.75, 100, 100)};
  EXPECT_EQ(paths::worst_sta(positive).path, "q");
  EXPECT_EQ(paths::worst_sta(reversed(positive)).path, "q");
  EXPECT_DOUBLE_EQ(paths::worst_sta(list).sta_error(), -0.25);
}

TEST(PathsComparison, WorstModelTakesTheGreatestMagnitude) {
  const std::vector<TimedPath> list = {timed("p", 100, 100, 112.5), timed("q", 100, 100, 75),
                                       timed("r", 100, 100, 118.75)};
  EXPECT_EQ(paths::worst_model(list).path, "q");
  EXPECT_EQ(paths::worst_model(reversed(list)).path, "q");
  const std::vector<TimedPath> positive = {timed("p", 100, 100, 87.5), timed("q", 100, 100, 118.75)};
  EXPECT_EQ(paths::worst_model(positive).path, "q");
  EXPECT_EQ(paths::worst_model(reversed(positive)).path, "q");
  EXPECT_DOUBLE_EQ(paths::worst_model(list).model_error(), -0.25);
}

// Errors of +25 and -25 percent are exact in binary, so the tie is a true one.
TEST(PathsComparison, TieGoesToTheFirst) {
  const std::vector<TimedPath> list = {timed("p", 125, 100, 75), timed("q", 75, 100, 125), timed("r", 110, 100, 110)};
  EXPECT_EQ(paths::worst_sta(list).path, "p");
  EXPECT_EQ(paths::worst_sta(reversed(list)).path, "q");
  EXPECT_EQ(paths::worst_model(list).path, "p");
  EXPECT_EQ(paths::worst_model(reversed(list)).path, "q");
}

TEST(PathsComparison, EmptyOrNotFiniteFails) {
  EXPECT_NE(message_of([] { paths::worst_sta({}); }).find("no timed path"), std::string::npos);
  EXPECT_NE(message_of([] { paths::worst_model({}); }).find("no timed path"), std::string::npos);
  const std::vector<TimedPath> sta_nan = {timed("p", 110, 100, 100), timed("q", not_a_number, 100, 100)};
  EXPECT_NE(message_of([&] { paths::worst_sta(sta_nan); }).find("path q has an error that is not finite"),
            std::string::npos);
  EXPECT_NE(message_of([&] { paths::worst_sta(reversed(sta_nan)); }).find("path q has an error that is not finite"),
            std::string::npos);
  EXPECT_EQ(paths::worst_model(sta_nan).path, "p");
  const std::vector<TimedPath> model_nan = {timed("p", 100, 100, not_a_number), timed("q", 100, 100, 110)};
  EXPECT_NE(message_of([&] { paths::worst_model(model_nan); }).find("path p has an error that is not finite"),
            std::string::npos);
  const std::vector<TimedPath> zero = {timed("p", 100, 0, 100)};
  EXPECT_NE(message_of([&] { paths::worst_sta(zero); }).find("not finite"), std::string::npos);
  EXPECT_NE(message_of([&] { paths::worst_model(zero); }).find("not finite"), std::string::npos);
}

TEST(PathsComparison, MedianMagnitudeOddAndEven) {
  std::vector<double> odd = {0.3, -0.1, 0.2};
  std::sort(odd.begin(), odd.end());
  do {
    EXPECT_DOUBLE_EQ(paths::median_magnitude(odd), 0.2);
  } while (std::next_permutation(odd.begin(), odd.end()));

  std::vector<double> even = {0.4, -0.1, 0.2, -0.3};
  std::sort(even.begin(), even.end());
  do {
    EXPECT_DOUBLE_EQ(paths::median_magnitude(even), 0.25);
  } while (std::next_permutation(even.begin(), even.end()));

  EXPECT_DOUBLE_EQ(paths::median_magnitude({-0.5, 0.1, 0.2}), 0.2);
  EXPECT_DOUBLE_EQ(paths::median_magnitude({-0.3}), 0.3);
  EXPECT_DOUBLE_EQ(paths::median_magnitude({-0.3, 0.1}), 0.2);
}

TEST(PathsComparison, MedianOfNothingOrNotFiniteFails) {
  EXPECT_NE(message_of([] { paths::median_magnitude({}); }).find("no error to take the median of"), std::string::npos);
  EXPECT_NE(message_of([] { paths::median_magnitude({0.1, not_a_number}); }).find("not finite"), std::string::npos);
  EXPECT_NE(message_of([] { paths::median_magnitude({infinity, 0.1}); }).find("not finite"), std::string::npos);
}

TEST(PathsComparison, WithinBound) {
  EXPECT_EQ(paths::path_bound, 0.10);
  EXPECT_TRUE(paths::within_bound(0.1));
  EXPECT_TRUE(paths::within_bound(-0.1));
  EXPECT_TRUE(paths::within_bound(0));
  EXPECT_FALSE(paths::within_bound(0.1000001));
  EXPECT_FALSE(paths::within_bound(-0.1000001));
  EXPECT_FALSE(paths::within_bound(not_a_number));
  EXPECT_FALSE(paths::within_bound(infinity));
  EXPECT_FALSE(paths::within_bound(-infinity));
}

// WORST OVER DESIGNS
namespace {

paths::DesignPaths design_of(const std::string& top, std::vector<TimedPath> timed) {
  paths::DesignPaths design;
  design.top = top;
  for (auto& entry : timed) entry.design = top;
  design.timed = timed;
  design.instances = 5;
  design.area = 0.3062;
  return design;
}

paths::FlavourPaths flavour_of(kit::Flavour flavour, std::vector<paths::DesignPaths> designs) {
  paths::FlavourPaths result;
  result.flavour = flavour;
  result.designs = designs;
  return result;
}

}  // namespace

// The adder's worst is +8 percent, c17's +12.5 and the mux's -9 percent.
TEST(PathsComparison, WorstOverDesignsInBothOrders) {
  const auto adder = design_of("adder4", {timed("cin_s0", 108, 100, 100), timed("cin_cout", 97, 100, 100)});
  const auto c17 = design_of("c17", {timed("n1_n22", 101, 100, 100), timed("n6_n23", 112.5, 100, 100)});
  const auto mux = design_of("mux4", {timed("sel0_y", 91, 100, 100)});
  const auto forward = paths::listed_paths(flavour_of(kit::Flavour::R, {adder, c17, mux}));
  const auto backward = paths::listed_paths(flavour_of(kit::Flavour::R, {mux, c17, adder}));
  ASSERT_EQ(forward.size(), 5u);
  EXPECT_EQ(forward[2].design, "c17");
  EXPECT_EQ(forward[2].path, "n1_n22");
  EXPECT_EQ(paths::worst_sta(forward).design, "c17");
  EXPECT_EQ(paths::worst_sta(forward).path, "n6_n23");
  EXPECT_EQ(paths::worst_sta(backward).design, "c17");
  EXPECT_EQ(paths::worst_sta(backward).path, "n6_n23");

  const auto without = paths::listed_paths(flavour_of(kit::Flavour::R, {adder, mux}));
  EXPECT_EQ(paths::worst_sta(without).design, "mux4");
  EXPECT_EQ(paths::worst_sta(paths::listed_paths(flavour_of(kit::Flavour::R, {mux, adder}))).design, "mux4");
  EXPECT_TRUE(paths::within_bound(paths::worst_sta(without).sta_error()));
  EXPECT_FALSE(paths::within_bound(paths::worst_sta(forward).sta_error()));
  EXPECT_TRUE(paths::listed_paths(flavour_of(kit::Flavour::R, {})).empty());
}

// The gate holds the adder and the mux; c17 misses but is not gated, and a gated design that was not timed fails.
TEST(PathsComparison, GatedPathsLeaveOutTheDesignsThatTheGateDoesNotHold) {
  const auto adder = design_of("adder4", {timed("cin_s0", 108, 100, 100)});
  const auto c17 = design_of("c17", {timed("n3_n22", 114, 100, 100)});
  const auto mux = design_of("mux4", {timed("sel0_y", 93, 100, 100)});
  const auto result = flavour_of(kit::Flavour::R, {adder, c17, mux});
  const auto held = paths::gated_paths(result, {"mux4", "adder4"});
  ASSERT_EQ(held.size(), 2u);
  EXPECT_EQ(held[0].design, "mux4");
  EXPECT_EQ(paths::worst_sta(held).design, "adder4");
  EXPECT_TRUE(paths::within_bound(paths::worst_sta(held).sta_error()));
  EXPECT_FALSE(paths::within_bound(paths::worst_sta(paths::gated_paths(result, {"c17", "adder4"})).sta_error()));
  EXPECT_NE(message_of([&] { paths::gated_paths(flavour_of(kit::Flavour::R, {adder}), {"adder4", "mux4"}); })
                .find("mux4 was not timed"),
            std::string::npos);
  EXPECT_NE(message_of([&] { paths::gated_paths(result, {}); }), "no PathsError");
}

// LISTED MISSES
TEST(PathsListed, KeysOfThePathRowsOfThePendingList) {
  const std::string pending =
      "# a comment\n"
      "eracm-plan:power  not built yet in this release\n"
      "eracm-tests:paths:mux4/sel0_y/rise/L/ff  OpenSTA +10.70 % against BSIM-CMG in a run\n"
      "eracm-tests:paths:c17/n3_n22/fall/SL/tt  OpenSTA +19.03 % against BSIM-CMG in a run\n";
  EXPECT_EQ(paths::pending_path_keys(pending, "pending"),
            (std::set<std::string>{"mux4/sel0_y/rise/L/ff", "c17/n3_n22/fall/SL/tt"}));
  EXPECT_TRUE(paths::pending_path_keys("eracm-plan:power  not built yet\n", "pending").empty());
  EXPECT_TRUE(paths::pending_path_keys("eracm-tests:paths:Xnor2StageAgainstASingleCellDeck  a test case\n", "p").empty());
}

TEST(PathsListed, GarbledOrRepeatedKeyFails) {
  for (const std::string key : {"mux4/sel0_y/rise/L", "mux4/sel0_y/up/L/ff", "mux4/sel0_y/rise/XL/ff",
                                "mux4/sel0_y/rise/L/nokit", "mux4//rise/L/ff", "mux4/sel0_y/rise/L/ff/"}) {
    EXPECT_NE(message_of([&] { paths::pending_path_keys("eracm-tests:paths:" + key + "  a reason here\n", "p"); }),
              "no PathsError")
        << key;
  }
  const std::string twice = "eracm-tests:paths:mux4/sel0_y/rise/L/ff  one reason here\n"
                            "eracm-tests:paths:mux4/sel0_y/rise/L/ff  the same row again\n";
  EXPECT_NE(message_of([&] { paths::pending_path_keys(twice, "p"); }).find("p:2: mux4/sel0_y/rise/L/ff is listed twice"),
            std::string::npos);
  EXPECT_NE(message_of([&] { paths::read_pending_path_keys("absent/pending"); }).find("the pending list is missing"),
            std::string::npos);
}

// The listed miss of the mux (+12 percent, falling input) stays out of the gate; the rising edge of the same path and
// the flavour and corner of other results stay in.
TEST(PathsListed, GateLeavesOutExactlyTheListedPathAndEdge) {
  auto falling = timed("sel0_y", 112, 100, 100);
  falling.input_edge = Edge::fall;
  const auto mux = design_of("mux4", {timed("sel0_y", 109, 100, 100), falling});
  const auto adder = design_of("adder4", {timed("cin_s0", 95, 100, 100)});
  auto result = flavour_of(kit::Flavour::L, {adder, mux});
  result.corner = "ff";
  EXPECT_EQ(paths::path_key(mux.timed[1], result), "mux4/sel0_y/fall/L/ff");
  const std::set<std::string> listed = {"mux4/sel0_y/fall/L/ff", "mux4/sel0_y/rise/SL/ff"};
  const auto held = paths::gated_paths(result, {"adder4", "mux4"}, listed);
  ASSERT_EQ(held.size(), 2u);
  EXPECT_NEAR(paths::worst_sta(held).sta_error(), 0.09, 1e-12);
  EXPECT_NEAR(paths::worst_sta(paths::gated_paths(result, {"adder4", "mux4"})).sta_error(), 0.12, 1e-12);
  result.corner = "tt";
  EXPECT_NEAR(paths::worst_sta(paths::gated_paths(result, {"adder4", "mux4"}, listed)).sta_error(), 0.12, 1e-12);
  EXPECT_NE(message_of([&] { paths::gated_paths(flavour_of(kit::Flavour::R, {design_of("mux4", {timed("sel0_y", 112, 100, 100)})}),
                                                {"mux4"}, {"mux4/sel0_y/rise/R/tt"}); })
                .find("every path of the gated designs is a listed miss"),
            std::string::npos);
}

// A listed path just inside the bound, or one that names no timed path, must go; one just past the bound stays.
TEST(PathsListed, RowsThatNoLongerMissOrNameNoPathAreStale) {
  const auto mux = design_of("mux4", {timed("sel0_y", 110.01, 100, 100), timed("d0_y", 109.99, 100, 100)});
  auto result = flavour_of(kit::Flavour::L, {mux});
  result.corner = "ff";
  EXPECT_TRUE(paths::stale_listed_paths(result, {"mux4/sel0_y/rise/L/ff", "c17/n3_n22/rise/L/ff",
                                                  "mux4/d0_y/rise/R/ff"})
                  .empty());
  const auto stale = paths::stale_listed_paths(result, {"mux4/d0_y/rise/L/ff", "mux4/sel9_y/rise/L/ff"});
  ASSERT_EQ(stale.size(), 2u);
  EXPECT_EQ(stale[0], "the listed miss mux4/d0_y/rise/L/ff meets the bound (+9.99 %), so its row must go");
  EXPECT_EQ(stale[1], "the listed miss mux4/sel9_y/rise/L/ff names no timed path");
}

// REPORT
// STA errors +12.5 and -25 percent, model errors +6.25 and -12.5 percent, in two designs.
TEST(PathsReport, PrintFiguresWithTheFlavourSuffix) {
  auto result = flavour_of(kit::Flavour::L, {design_of("adder4", {timed("p", 112.5, 100, 106.25)}),
                                             design_of("c17", {timed("q", 75, 100, 87.5)})});
  std::ostringstream out;
  paths::print_figures(result, out);
  EXPECT_EQ(out.str(),
            "worst_L_pct = 25\nmedian_L_pct = 18.75\nmodel_worst_L_pct = 12.5\nmodel_median_L_pct = 9.375\n"
            "listed_misses_L = 0\nadder4_worst_L_pct = 12.5\nc17_worst_L_pct = 25\n");

  result.flavour = kit::Flavour::SL;
  std::reverse(result.designs.begin(), result.designs.end());
  std::ostringstream other;
  paths::print_figures(result, other);
  EXPECT_EQ(lines_of(other.str()).size(), 7u);
  EXPECT_EQ(other.str().find("worst_SL_pct = 25\n"), 0u);
  EXPECT_NE(other.str().find("\nmodel_median_SL_pct = 9.375\nlisted_misses_SL = 0\nc17_worst_SL_pct = 25\n"
                             "adder4_worst_SL_pct = 12.5\n"),
            std::string::npos);

  // With c17's path listed, the worst is the adder's and one path is left out.
  std::ostringstream less;
  paths::print_figures(result, less, {"c17/q/rise/SL/tt"});
  EXPECT_EQ(less.str().find("worst_SL_pct = 12.5\nmedian_SL_pct = 12.5\n"), 0u) << less.str();
  EXPECT_NE(less.str().find("\nlisted_misses_SL = 1\n"), std::string::npos) << less.str();
  EXPECT_EQ(less.str().find("c17_worst_SL_pct"), std::string::npos) << less.str();
  EXPECT_NE(message_of([&] { paths::print_figures(result, less, {"c17/q/rise/SL/tt", "adder4/p/rise/SL/tt"}); }),
            "no PathsError");
}

TEST(PathsReport, ReportNamesTheCommandAndEveryPath) {
  auto adder = design_of("adder4", {timed("cin_s0", 30.5, 31, 31.1), timed("a0_cout", 109, 107, 108)});
  adder.instances = 16;
  adder.area = 1.63296;
  adder.timed[1].input_edge = Edge::fall;
  adder.timed[1].output_edge = Edge::fall;
  const auto r = flavour_of(kit::Flavour::R, {adder, design_of("c17", {timed("n6_n23", 50, 52, 51)})});
  const auto l = flavour_of(kit::Flavour::L, {adder});
  const std::string command = "eracm paths --flavours \"R L\"";
  const std::string text = paths::report_text({r, l}, {"adder4"}, command);

  EXPECT_EQ(text.find("Generated by `" + command + "` from OpenSTA and ngspice runs of the mapped designs adder4 and "
                      "c17. Do not edit.\n"),
            0u)
      << text;
  for (const std::string name : {"cin_s0", "a0_cout", "n6_n23"}) {
    EXPECT_NE(text.find("| " + name + " | a=0000 b=0000 cin=x | "), std::string::npos) << name;
  }
  EXPECT_NE(text.find("| adder4 | tt | R | 16 | 1.633 | 2 | "), std::string::npos) << text;
  EXPECT_NE(text.find("| adder4 | tt | L | 16 | 1.633 | 2 | "), std::string::npos) << text;
  EXPECT_NE(text.find("| c17 | tt | R | 5 | 0.3062 | 1 | -3.85 % | 3.846 % | -1.92 % | 1.923 % |"), std::string::npos)
      << text;
  EXPECT_EQ(text.find("| c17 | tt | L |"), std::string::npos) << text;
  EXPECT_NE(text.find("\n## adder4\n\n### R at tt\n"), std::string::npos) << text;
  EXPECT_NE(text.find("\n### L at tt\n"), std::string::npos) << text;
  EXPECT_NE(text.find("\n## c17\n\n### R at tt\n"), std::string::npos) << text;
  EXPECT_LT(text.find("\n## adder4\n"), text.find("\n## c17\n"));
  const std::string row =
      "| a0_cout | a=0000 b=0000 cin=x | fall to fall | 109.00 | 107.00 | 108.00 | +1.87 % | +0.93 % |";
  EXPECT_NE(text.find(row), std::string::npos) << text;
}

// c17 misses in R alone, by 12.5 percent; the mux misses in both flavours.
TEST(PathsReport, ReportSaysWhichDesignsTheGateHolds) {
  const auto adder = design_of("adder4", {timed("cin_s0", 108, 100, 100)});
  const auto r = flavour_of(kit::Flavour::R, {adder, design_of("c17", {timed("n6_n23", 112.5, 100, 100)}),
                                              design_of("mux4", {timed("sel0_y", 111, 100, 100)})});
  const auto sl = flavour_of(kit::Flavour::SL, {adder, design_of("c17", {timed("n6_n23", 109, 100, 100)}),
                                                design_of("mux4", {timed("sel0_y", 89, 100, 100)})});
  const std::string text = paths::report_text({r, sl}, {"adder4"}, "eracm paths");
  EXPECT_NE(text.find("The sign-off bench gates adder4 at every corner, less the paths that stand in the pending list "
                      "as listed misses. The other designs are timed here alone. Designs that meet the bound "
                      "everywhere they are timed here: adder4. Designs that miss it, with the flavours and corners: "
                      "c17 (R tt) and mux4 (R tt and SL tt).\n"),
            std::string::npos)
      << text;
  const std::string both = paths::report_text({r}, {"adder4", "c17"}, "eracm paths");
  EXPECT_NE(both.find("The sign-off bench gates adder4 and c17 at every corner, "), std::string::npos) << both;
  const std::string none = paths::report_text({flavour_of(kit::Flavour::R, {adder})}, {}, "eracm paths");
  EXPECT_EQ(none.find("Generated by `eracm paths` from OpenSTA and ngspice runs of the mapped design adder4. "), 0u);
  EXPECT_NE(none.find("The sign-off bench gates no design at every corner, "), std::string::npos) << none;
  EXPECT_NE(none.find("No gated design is timed here"), std::string::npos) << none;
  EXPECT_EQ(none.find("Designs that miss it"), std::string::npos) << none;
}

// The mux's sel0 path misses with a falling input in L at tt (+12 percent) and ff (-11 percent) and is listed at
// both; its rising edge misses in L at tt (+13 percent) and is listed; the adder's path is not listed.
TEST(PathsReport, ReportSaysInWordsWhichListedPathsMiss) {
  const auto at = [](const std::string& corner, double rise, double fall) {
    auto falling = timed("sel0_y", fall, 100, 100);
    falling.input_edge = Edge::fall;
    falling.output_edge = Edge::fall;
    falling.vector = "d=1010 sel=x1";
    auto rising = falling;
    rising.sta = rise;
    rising.input_edge = Edge::rise;
    rising.output_edge = Edge::rise;
    auto result = flavour_of(kit::Flavour::L, {design_of("adder4", {timed("cin_s0", 104, 100, 100)}),
                                               design_of("mux4", {rising, falling})});
    result.corner = corner;
    return result;
  };
  const std::set<std::string> listed = {"mux4/sel0_y/fall/L/tt", "mux4/sel0_y/fall/L/ff", "mux4/sel0_y/rise/L/tt"};
  const std::string text = paths::report_text({at("tt", 113, 112), at("ff", 105, 89)}, {"adder4", "mux4"},
                                              "eracm paths", listed);
  EXPECT_NE(text.find("and the bench leaves them out: 3 timed edges, 1 of them optimistic. "), std::string::npos)
      << text;
  const std::string rise = "- mux4 sel0_y (d=1010 sel=x1), rise to rise: L tt +13.00 %.\n";
  const std::string fall = "- mux4 sel0_y (d=1010 sel=x1), fall to fall: L tt +12.00 % and L ff -11.00 %.\n";
  ASSERT_NE(text.find(rise), std::string::npos) << text;
  ASSERT_NE(text.find(fall), std::string::npos) << text;
  EXPECT_LT(text.find(rise), text.find(fall));
  EXPECT_EQ(text.find("- adder4"), std::string::npos) << text;
  EXPECT_NE(text.find("| L | +4.00 % | +5.00 % | ff |"), std::string::npos) << text;

  const std::string pessimistic = paths::report_text({at("tt", 113, 112)}, {"adder4", "mux4"}, "eracm paths",
                                                     {"mux4/sel0_y/fall/L/tt", "mux4/sel0_y/rise/L/tt"});
  EXPECT_NE(pessimistic.find(": 2 timed edges, all pessimistic. "), std::string::npos) << pessimistic;
  const std::string none = paths::report_text({at("tt", 103, 102)}, {"adder4", "mux4"}, "eracm paths");
  EXPECT_NE(none.find("No path of the gated designs stands in the pending list as a listed miss."), std::string::npos)
      << none;
}

// CORNERS
// The worst corner is the greatest magnitude whatever its sign; on a tie the first listed stands.
TEST(PathsCorners, WorstCornerInBothOrders) {
  const std::vector<paths::CornerFigure> forward = {{"tt", 0.05}, {"ff", -0.08}, {"ss", 0.07}};
  const std::vector<paths::CornerFigure> backward = {{"ss", 0.07}, {"ff", -0.08}, {"tt", 0.05}};
  EXPECT_EQ(paths::worst_corner(forward).corner, "ff");
  EXPECT_EQ(paths::worst_corner(backward).corner, "ff");
  EXPECT_EQ(paths::worst_corner({{"tt", 0.02}, {"ss", 0.03}}).corner, "ss");
  EXPECT_EQ(paths::worst_corner({{"ss", 0.03}, {"tt", 0.02}}).corner, "ss");
  EXPECT_EQ(paths::worst_corner({{"tt", 0.08}, {"ff", -0.08}}).corner, "tt");
  EXPECT_EQ(paths::worst_corner({{"ff", -0.08}, {"tt", 0.08}}).corner, "ff");
}

TEST(PathsCorners, EmptyOrNotFiniteFails) {
  EXPECT_NE(message_of([] { paths::worst_corner({}); }), "no PathsError");
  EXPECT_NE(message_of([] { paths::worst_corner({{"tt", 0.01}, {"ss", std::nan("")}}); }).find("ss"),
            std::string::npos);
}

// The adder misses at SS in R and at FF in SL; each flavour's row names its worst corner.
TEST(PathsCorners, ReportGivesEachFlavoursWorstPathAtEveryCorner) {
  const auto at = [](const std::string& corner, kit::Flavour flavour, double sta) {
    auto result = flavour_of(flavour, {design_of("adder4", {timed("cin_s0", sta, 100, 100)})});
    result.corner = corner;
    return result;
  };
  const std::string text = paths::report_text(
      {at("tt", kit::Flavour::R, 104), at("tt", kit::Flavour::SL, 97), at("ff", kit::Flavour::R, 93),
       at("ff", kit::Flavour::SL, 89), at("ss", kit::Flavour::R, 111), at("ss", kit::Flavour::SL, 105)},
      {"adder4"}, "eracm paths");
  EXPECT_NE(text.find("| Flavour | tt | ff | ss | Worst corner |\n"), std::string::npos) << text;
  EXPECT_NE(text.find("| R | +4.00 % | -7.00 % | +11.00 % | ss |\n"), std::string::npos) << text;
  EXPECT_NE(text.find("| SL | -3.00 % | -11.00 % | +5.00 % | ff |\n"), std::string::npos) << text;
  EXPECT_EQ(text.find("| L |"), std::string::npos) << text;
  EXPECT_NE(text.find("adder4 (SL ff and R ss)"), std::string::npos) << text;
  EXPECT_NE(text.find("\n### SL at ss\n"), std::string::npos) << text;
  EXPECT_NE(paths::miss_rows({at("ss", kit::Flavour::R, 111)}, "eracm paths").find("cin_s0/rise/R/ss  OpenSTA +11.00 %"),
            std::string::npos);
}

// PENDING ROWS
// Errors of +10.01 and -10.01 percent are rows; +9.99 percent is not.
TEST(PathsPending, MissRowsBeyondTheBoundOnly) {
  auto c17 = design_of("c17", {timed("n3_n22", 109.99, 100, 100), timed("n6_n23", 110.01, 100, 100)});
  c17.timed[1].input_edge = Edge::fall;
  const auto mux = design_of("mux4", {timed("sel0_y", 89.99, 100, 100)});
  const auto r = flavour_of(kit::Flavour::R, {c17, mux});
  auto l = flavour_of(kit::Flavour::L, {c17, design_of("mux4", {timed("sel0_y", 100, 100, 100)})});
  l.designs[0].timed[0].sta = 111;
  const std::string command = "eracm paths --designs \"c17 mux4\" --misses";
  const std::string rows = paths::miss_rows({r, l}, command);
  EXPECT_EQ(lines_of(rows),
            (std::vector<std::string>{
                "eracm-tests:paths:c17/n3_n22/rise/L/tt  OpenSTA +11.00 % against BSIM-CMG (111.00 against 100.00 ps) "
                "in run " + command,
                "eracm-tests:paths:c17/n6_n23/fall/R/tt  OpenSTA +10.01 % against BSIM-CMG (110.01 against 100.00 ps) "
                "in run " + command,
                "eracm-tests:paths:c17/n6_n23/fall/L/tt  OpenSTA +10.01 % against BSIM-CMG (110.01 against 100.00 ps) "
                "in run " + command,
                "eracm-tests:paths:mux4/sel0_y/rise/R/tt  OpenSTA -10.01 % against BSIM-CMG (89.99 against 100.00 ps) "
                "in run " + command}));
  EXPECT_EQ(paths::miss_rows({flavour_of(kit::Flavour::R, {design_of("adder4", {timed("p", 109.99, 100, 100)})})},
                             command),
            "");
}

// The rows are the project's own listed cases, which eracm pending reads and never takes for an accuracy check.
TEST(PathsPending, MissRowsAreReadAsListedCases) {
  const auto c17 = design_of("c17", {timed("n6_n23", 112.5, 100, 100), timed("n1_n22", 80, 100, 100)});
  const std::string rows = paths::miss_rows({flavour_of(kit::Flavour::SL, {c17})}, "eracm paths --misses");
  const auto read_rows = eracm::report::parse_pending(rows, "misses");
  ASSERT_EQ(read_rows.size(), 2u);
  for (const auto& row : read_rows) {
    EXPECT_EQ(row.name, "eracm-tests");
    EXPECT_EQ(row.check, "paths");
    EXPECT_FALSE(eracm::report::names_accuracy_check(row, "eracm")) << row.key;
  }
  EXPECT_EQ(read_rows[0].item, "c17/n6_n23/rise/SL/tt");
  EXPECT_EQ(read_rows[1].item, "c17/n1_n22/rise/SL/tt");
  EXPECT_EQ(read_rows[1].reason, "OpenSTA -20.00 % against BSIM-CMG (80.00 against 100.00 ps) in run eracm paths "
                                  "--misses");
}

// SIGN-OFF BENCH
// A design never leaves the gate once it holds it.
TEST(PathsBench, CommittedBenchGatesTheAdderTheMuxAndTheChains) {
  const auto designs = paths::read_bench_designs(source / "signoff" / "eracm.toml");
  for (const std::string top : {"adder4", "mux4", "fo4", "fo4_nand3_a", "fo4_oai21_a1"})
    EXPECT_NE(std::find(designs.begin(), designs.end(), top), designs.end()) << top;
}

TEST(PathsBench, DesignsOfTheCommand) {
  const auto bench = [](const std::string& command) {
    return "[[bench]]\nname = \"gmid\"\ncommand = \"build/release/eracm gmid-playback\"\n\n[[bench]]\nname = "
           "\"paths\"\ncommand = '" +
           command + "'\n";
  };
  EXPECT_EQ(paths::bench_designs(bench("eracm paths --bench --designs \"adder4 c17 mux4\""), "a.toml"),
            (std::vector<std::string>{"adder4", "c17", "mux4"}));
  EXPECT_EQ(paths::bench_designs(bench("eracm paths --designs adder4 --bench"), "a.toml"),
            (std::vector<std::string>{"adder4"}));
  EXPECT_EQ(paths::bench_designs(bench("eracm paths --bench --designs \"mux4\""), "a.toml"),
            (std::vector<std::string>{"mux4"}));
}

TEST(PathsBench, MissingBenchOptionOrQuoteFails) {
  const auto message = [](const std::string& text) {
    return message_of([&] { paths::bench_designs(text, "a.toml"); });
  };
  const std::string gmid = "[[bench]]\nname = \"gmid\"\ncommand = \"eracm gmid-playback\"\n";
  EXPECT_NE(message(gmid).find("a.toml: no bench is named paths"), std::string::npos);
  EXPECT_NE(message("[library]\ncells = []\n").find("a.toml: no [[bench]]"), std::string::npos);
  EXPECT_NE(message(gmid + "[[bench]]\nname = \"paths\"\n").find("the bench paths has no command"),
            std::string::npos);
  EXPECT_NE(message("[[bench]]\nname = \"paths\"\ncommand = \"eracm paths --bench\"\n").find("gives no --designs"),
            std::string::npos);
  EXPECT_NE(message("[[bench]]\nname = \"paths\"\ncommand = \"eracm paths --bench --designs\"\n")
                .find("gives no --designs"),
            std::string::npos);
  EXPECT_NE(message("[[bench]]\nname = \"paths\"\ncommand = 'eracm paths --designs \"adder4'\n")
                .find("a quote is not closed"),
            std::string::npos);
  EXPECT_NE(message("[[bench]]\nname = \"paths\"\ncommand = 'eracm paths --designs \" \"'\n")
                .find("gives an empty --designs"),
            std::string::npos);
  EXPECT_NE(message("[[bench]]\nname = \"paths\"\ncommand = 'eracm paths --designs a --designs b'\n")
                .find("gives --designs twice"),
            std::string::npos);
  const std::string twice = "[[bench]]\nname = \"paths\"\ncommand = \"eracm paths --designs a\"\n";
  EXPECT_NE(message(twice + twice).find("two benches are named paths"), std::string::npos);
  EXPECT_NE(message("[[bench]\nname = \"paths\"\n").find("a.toml: "), std::string::npos);
  EXPECT_NE(message_of([] { paths::read_bench_designs(cases / "absent.toml"); })
                .find("absent.toml: the sign-off configuration is missing"),
            std::string::npos);
}
