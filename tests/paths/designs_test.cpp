#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <map>
#include <memory>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "kit/kit.h"
#include "liberty/merge.h"
#include "liberty/reader.h"
#include "paths/design.h"
#include "paths/mapping.h"
#include "paths/paths.h"
#include "support.h"

namespace {

namespace fs = std::filesystem;
using paths_test::message_of;
using paths_test::read;
using paths_test::replaced;
namespace kit = eracm::kit;
namespace paths = eracm::paths;
using paths::Design;
using paths::LibraryCell;
using paths::PathSpec;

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

// The instances whose output changes when the path's input switches, each with the levels of its inputs before and
// after, so that one gate in another side state counts apart.
std::set<std::string> switching_states(const Design& design, const std::map<std::string, LibraryCell>& cells,
                                       const PathSpec& path) {
  auto inputs = path.held;
  inputs[path.from] = 0;
  const auto low = paths::simulate(design, cells, inputs);
  inputs[path.from] = 1;
  const auto high = paths::simulate(design, cells, inputs);
  std::set<std::string> found;
  for (const auto& instance : design.instances) {
    const auto& cell = cells.at(instance.cell);
    const std::string& net = instance.pins.at(cell.output);
    if (low.at(net) == high.at(net)) continue;
    std::string entry = instance.name + ":";
    for (const auto& pin : cell.inputs) {
      entry += " " + pin + "=" + std::to_string(low.at(instance.pins.at(pin))) +
               std::to_string(high.at(instance.pins.at(pin)));
    }
    found.insert(entry);
  }
  return found;
}

// The instances whose output changes when the path's input switches.
std::set<std::string> switching(const Design& design, const std::map<std::string, LibraryCell>& cells,
                                const PathSpec& path) {
  std::set<std::string> found;
  for (const auto& entry : switching_states(design, cells, path)) found.insert(entry.substr(0, entry.find(':')));
  return found;
}

// The input and output pairs that some vector sensitises, from the reference function alone.
std::set<std::pair<std::string, std::string>> sensitisable_pairs(const std::string& top) {
  const auto& function = paths::reference(top);
  std::set<std::pair<std::string, std::string>> pairs;
  for (std::size_t vector = 0; vector < (std::size_t{1} << function.inputs.size()); ++vector) {
    std::map<std::string, int> inputs;
    for (std::size_t bit = 0; bit < function.inputs.size(); ++bit) {
      inputs[function.inputs[bit]] = static_cast<int>((vector >> bit) & 1);
    }
    const auto before = paths::reference_outputs(top, inputs);
    for (const auto& from : function.inputs) {
      auto flipped = inputs;
      flipped[from] = 1 - flipped[from];
      const auto after = paths::reference_outputs(top, flipped);
      for (const auto& to : function.outputs) {
        if (before.at(to) != after.at(to)) pairs.insert({from, to});
      }
    }
  }
  return pairs;
}

const PathSpec& path_named(const std::vector<PathSpec>& list, const std::string& name) {
  for (const auto& path : list) {
    if (path.name == name) return path;
  }
  throw std::runtime_error("no path " + name);
}

// Every committed path of the design against its hand-built netlist: the logic switches the output, as the
// reference function does, and the pairs of the list are every pair that can be sensitised.
void expect_list_covers_and_sensitises(const std::string& top, std::size_t count) {
  const Design design = hand_built(top);
  const auto cells = r_cells();
  const auto list = paths::read_path_list(source / "sta" / (top + "_paths.txt"), design);
  EXPECT_EQ(list.size(), count);
  std::set<std::pair<std::string, std::string>> pairs;
  for (const auto& path : list) {
    const auto levels = paths::sensitise(design, cells, path);
    auto inputs = path.held;
    inputs[path.from] = 0;
    EXPECT_EQ(levels.low, paths::reference_outputs(top, inputs).at(path.to)) << path.name;
    inputs[path.from] = 1;
    EXPECT_EQ(levels.high, paths::reference_outputs(top, inputs).at(path.to)) << path.name;
    pairs.insert({path.from, path.to});
  }
  EXPECT_EQ(pairs, sensitisable_pairs(top));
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
    for (const std::string top : {"adder4", "c17", "mux4", "fo4", "fo4_nand3_a", "fo4_nand3_b", "fo4_nand3_c",
                                  "fo4_oai21_a1", "fo4_oai21_b", "fo4_maji_a", "fo4_nand2_a"}) {
      const std::string kit_cells =
          paths::reference(top).netlist ? paths::kit_cell_pairs(mappings->cells, mappings->library.string()) : "";
      const auto mapped = paths::run_yosys(source / "sta" / "map.tcl", verilog / (top + ".v"), top, mappings->library,
                                           mappings->folder / "R", kit_cells);
      mappings->designs[top] = paths::read_design(mapped.json, top);
    }
    built = std::move(mappings);
  }
  return *built;
}

paths::PathsInputs inputs_of(const Mappings& mappings, const std::vector<std::string>& designs) {
  paths::PathsInputs inputs;
  inputs.mapped = mappings.folder;
  inputs.libraries = mappings.library.parent_path();
  inputs.lists = source / "sta";
  inputs.designs = designs;
  return inputs;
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

// Every fanout-of-four chain is taken as it stands: seven stages of its cell in R on the chain pin, each output on
// four such pins but the last, which has three, and every other pin of every instance on the constant of the
// design's name.
TEST(PathsDesigns, FanoutChainsAreTakenAsTheyStandWithTheirOtherPinsAtConstants) {
  struct Chain {
    std::string top, cell, pin;
    std::map<std::string, std::string> tied;
  };
  const std::vector<Chain> chains = {
      {"fo4", "INVx1_ASAP7_75t_R", "A", {}},
      {"fo4_nand3_a", "NAND3xp33_ASAP7_75t_R", "A", {{"B", "1"}, {"C", "1"}}},
      {"fo4_nand3_b", "NAND3xp33_ASAP7_75t_R", "B", {{"A", "1"}, {"C", "1"}}},
      {"fo4_nand3_c", "NAND3xp33_ASAP7_75t_R", "C", {{"A", "1"}, {"B", "1"}}},
      {"fo4_oai21_a1", "OAI21xp5_ASAP7_75t_R", "A1", {{"A2", "0"}, {"B", "1"}}},
      {"fo4_oai21_b", "OAI21xp5_ASAP7_75t_R", "B", {{"A1", "1"}, {"A2", "0"}}},
      {"fo4_maji_a", "MAJIxp5_ASAP7_75t_R", "A", {{"B", "1"}, {"C", "0"}}},
      {"fo4_nand2_a", "NAND2xp5_ASAP7_75t_R", "A", {{"B", "1"}}}};
  const auto& mappings = r_mappings();
  for (const auto& chain : chains) {
    const Design& design = mappings.designs.at(chain.top);
    ASSERT_EQ(design.instances.size(), 28u) << chain.top;
    std::map<std::string, int> receivers;
    for (const auto& instance : design.instances) {
      EXPECT_EQ(instance.cell, chain.cell) << chain.top << " " << instance.name;
      for (const auto& [pin, level] : chain.tied) EXPECT_EQ(instance.pins.at(pin), level) << chain.top << " " << pin;
      ++receivers[instance.pins.at(chain.pin)];
    }
    std::string net = design.net_of("a");
    EXPECT_EQ(receivers.at(net), 1) << chain.top;
    for (int stage = 1; stage <= 7; ++stage) {
      const auto found = std::find_if(design.instances.begin(), design.instances.end(), [&](const auto& instance) {
        return instance.name == "stage" + std::to_string(stage);
      });
      ASSERT_NE(found, design.instances.end()) << chain.top << " " << stage;
      EXPECT_EQ(found->pins.at(chain.pin), net) << chain.top << " " << stage;
      net = found->pins.at("Y");
      EXPECT_EQ(receivers.at(net), stage < 7 ? 4 : 3) << chain.top << " " << stage;
    }
    EXPECT_EQ(net, design.net_of("y")) << chain.top;
    EXPECT_EQ(paths::check_function(design, mappings.cells), 2) << chain.top;
    const auto list = paths::read_path_list(source / "sta" / (chain.top + "_paths.txt"), design);
    ASSERT_EQ(list.size(), 1u) << chain.top;
    EXPECT_EQ(paths::sensitise(design, mappings.cells, list[0]).high, 0) << chain.top;
  }
}

// PATH LISTS
TEST(PathsDesigns, C17ListCoversEveryPairAndEveryPathIsSensitised) { expect_list_covers_and_sensitises("c17", 11); }

TEST(PathsDesigns, Mux4ListCoversEveryPairAndEveryPathIsSensitised) { expect_list_covers_and_sensitises("mux4", 18); }

// Two paths of one pair must differ in the gates that switch on the hand-built netlist, or in their side states.
TEST(PathsDesigns, SecondVectorsOfAPairTakeOtherGatesOrSideStates) {
  const auto cells = r_cells();
  for (const std::string top : {"c17", "mux4"}) {
    const Design design = hand_built(top);
    const auto list = paths::read_path_list(source / "sta" / (top + "_paths.txt"), design);
    for (std::size_t first = 0; first < list.size(); ++first) {
      for (std::size_t second = first + 1; second < list.size(); ++second) {
        if (list[first].from != list[second].from || list[first].to != list[second].to) continue;
        EXPECT_NE(switching_states(design, cells, list[first]), switching_states(design, cells, list[second]))
            << list[first].name << " and " << list[second].name;
      }
    }
  }
  const Design c17 = hand_built("c17");
  const auto list = paths::read_path_list(source / "sta" / "c17_paths.txt", c17);
  EXPECT_EQ(switching(c17, cells, path_named(list, "n3_n22")), (std::set<std::string>{"N10", "N11", "N22"}));
  EXPECT_EQ(switching(c17, cells, path_named(list, "n3_n16_n22")), (std::set<std::string>{"N11", "N16", "N22", "N23"}));
  EXPECT_EQ(switching(c17, cells, path_named(list, "n6_n23")), (std::set<std::string>{"N11", "N16", "N19", "N23"}));
}

// The two worst paths of the review stand in the lists with their vectors.
TEST(PathsDesigns, ListsHoldTheWorstPathsOfTheReview) {
  const auto c17 = paths::read_path_list(source / "sta" / "c17_paths.txt", hand_built("c17"));
  const auto& n6 = path_named(c17, "n6_n23");
  EXPECT_EQ(n6.from, "N6");
  EXPECT_EQ(n6.to, "N23");
  EXPECT_EQ(n6.held, (std::map<std::string, int>{{"N1", 1}, {"N2", 1}, {"N3", 1}, {"N7", 1}}));

  const auto mux4 = paths::read_path_list(source / "sta" / "mux4_paths.txt", hand_built("mux4"));
  const auto& select = path_named(mux4, "sel0_y");
  EXPECT_EQ(select.from, "sel[0]");
  EXPECT_EQ(select.to, "y");
  EXPECT_EQ(select.vector, "d=1011 sel=1x");
  EXPECT_EQ(select.held,
            (std::map<std::string, int>{{"d[0]", 1}, {"d[1]", 1}, {"d[2]", 0}, {"d[3]", 1}, {"sel[1]", 1}}));
}

// The lists read on the Yosys netlists too, which name their ports as the hand-built ones do.
TEST(PathsDesigns, ListsAreSensitisedOnTheMappedDesigns) {
  const auto& mappings = r_mappings();
  for (const std::string top : {"c17", "mux4"}) {
    const Design& design = mappings.designs.at(top);
    for (const auto& path : paths::read_path_list(source / "sta" / (top + "_paths.txt"), design)) {
      EXPECT_NO_THROW(paths::sensitise(design, mappings.cells, path)) << top << " " << path.name;
    }
  }
}

// PREPARATION
TEST(PathsDesigns, MissingNetlistOrPathListOfAListedDesignFails) {
  const auto& mappings = r_mappings();
  const auto kit_paths = kit::Paths::from_environment();
  const fs::path folder = fresh(test_name());

  const auto prepared = paths::prepare_flavour(inputs_of(mappings, {"adder4", "c17", "mux4"}), kit_paths,
                                               kit::Flavour::R);
  ASSERT_EQ(prepared.designs.size(), 3u);
  EXPECT_EQ(prepared.designs[1].design.top, "c17");
  EXPECT_EQ(prepared.designs[1].paths.size(), 11u);
  EXPECT_EQ(prepared.designs[1].levels.size(), 11u);
  EXPECT_EQ(prepared.designs[2].paths.size(), 18u);
  EXPECT_GT(prepared.designs[2].area, 0);

  // A copy of the mapped folder without c17's JSON, then without its Verilog.
  fs::copy(mappings.folder, folder / "mapped", fs::copy_options::recursive);
  auto inputs = inputs_of(mappings, {"adder4", "c17"});
  inputs.mapped = folder / "mapped";
  fs::remove(folder / "mapped" / "R" / "c17.json");
  std::string message = message_of([&] { paths::prepare_flavour(inputs, kit_paths, kit::Flavour::R); });
  EXPECT_NE(message.find("c17.json: cannot open the mapped netlist"), std::string::npos) << message;

  fs::copy_file(mappings.folder / "R" / "c17.json", folder / "mapped" / "R" / "c17.json");
  fs::remove(folder / "mapped" / "R" / "c17.v");
  message = message_of([&] { paths::prepare_flavour(inputs, kit_paths, kit::Flavour::R); });
  EXPECT_NE(message.find("c17.v: the mapped netlist is missing"), std::string::npos) << message;

  // A folder of lists that holds the adder's alone.
  inputs = inputs_of(mappings, {"adder4", "c17"});
  fs::create_directories(folder / "lists");
  fs::copy_file(source / "sta" / "adder4_paths.txt", folder / "lists" / "adder4_paths.txt");
  inputs.lists = folder / "lists";
  message = message_of([&] { paths::prepare_flavour(inputs, kit_paths, kit::Flavour::R); });
  EXPECT_NE(message.find("c17_paths.txt: the path list is missing"), std::string::npos) << message;
  inputs.designs = {"adder4"};
  EXPECT_NO_THROW(paths::prepare_flavour(inputs, kit_paths, kit::Flavour::R));
}

TEST(PathsDesigns, EmptyOrRepeatedDesignListFails) {
  const auto& mappings = r_mappings();
  const auto kit_paths = kit::Paths::from_environment();
  EXPECT_NE(message_of([&] { paths::prepare_flavour(inputs_of(mappings, {}), kit_paths, kit::Flavour::R); })
                .find("no design to time"),
            std::string::npos);
  EXPECT_NE(message_of([&] {
              paths::prepare_flavour(inputs_of(mappings, {"c17", "adder4", "c17"}), kit_paths, kit::Flavour::R);
            }).find("design c17 is listed twice"),
            std::string::npos);
}
