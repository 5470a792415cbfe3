#include <gtest/gtest.h>

#include <algorithm>
#include <map>

#include "cell/characterise.h"

namespace {

using eracm::cell::ArcTables;
using eracm::cell::Matrix;
using eracm::cell::Tables;
using eracm::cell::TimingGroup;

const std::filesystem::path cases = std::filesystem::path(ERACM_SOURCE_DIR) / "tests" / "cases" / "cell";
const std::filesystem::path scratch = std::filesystem::path(ERACM_BINARY_DIR) / "scratch" / "cell_side_states";

// A cell of side_states.sp with the kit's header and BSIM-CMG cards on 2 slews x 2 loads in kit units.
eracm::cell::Setup side_state_setup(const eracm::kit::Paths& paths, const std::string& cell) {
  const auto netlist = eracm::kit::Netlist::read(cases / "side_states.sp");
  eracm::cell::Setup setup;
  setup.cell = cell;
  setup.header = eracm::kit::read_header(paths.nldm_for_cell("NAND3xp33_ASAP7_75t_R", "tt"));
  setup.grid = {{10, 40}, {0.72, 2.88}};
  setup.ports = netlist.subcircuit(cell).ports;
  setup.transistors = eracm::kit::flatten_shorted(netlist, cell);
  setup.function = eracm::cell::evaluate_function(cell, setup.ports, setup.transistors);

  // Pins B and C keep their arcs too, since assemble needs a capacitance for every input.
  setup.arcs = eracm::cell::find_arcs(setup.function);
  setup.netlist = eracm::kit::rewrite_devices(netlist.closure_text(cell),
                                              eracm::cell::reference_cards(eracm::kit::Flavour::R));
  setup.cards = {"nmos_rvt", "pmos_rvt"};
  return setup;
}

// One run of each cell a test binary, the decks on 2 workers.
const Tables& simulated(const std::string& cell) {
  static std::map<std::string, Tables> done;
  auto found = done.find(cell);
  if (found != done.end()) return found->second;

  const auto paths = eracm::kit::Paths::from_environment();
  const auto setup = side_state_setup(paths, cell);
  const auto files = eracm::cell::reference_files(paths);
  const auto decks = eracm::cell::plan_decks(setup, files);
  std::vector<eracm::run::Job> jobs;
  for (const auto& deck : decks) jobs.push_back(deck.job);
  eracm::run::Pool pool(scratch / "pool", 2);
  const auto results = pool.run(jobs);
  return done.emplace(cell, eracm::cell::assemble(setup, files, decks, results)).first->second;
}

struct Kind {
  const char* name;
  Matrix ArcTables::*state;
  Matrix TimingGroup::*group;
};

const Kind kinds[] = {
    {"cell_rise", &ArcTables::cell_rise, &TimingGroup::cell_rise},
    {"cell_fall", &ArcTables::cell_fall, &TimingGroup::cell_fall},
    {"rise_transition", &ArcTables::rise_transition, &TimingGroup::rise_transition},
    {"fall_transition", &ArcTables::fall_transition, &TimingGroup::fall_transition},
};

// Over the four tables and the four grid points the slower side state measured 1.78 to 3.99 times the faster
// one (cell_fall at 40 ps and 0.72 fF of the mirror is the closest), so the test asks for 1.5.
constexpr double margin = 1.5;

void expect_worst_of_side_states(const std::string& cell, std::size_t slower) {
  const Tables& tables = simulated(cell);
  const std::vector<TimingGroup> groups = eracm::cell::timing_groups(tables);

  // SIDE STATES OF PIN A
  std::vector<const ArcTables*> states;
  for (const ArcTables& entry : tables.arcs)
    if (entry.arc.pin == 0) states.push_back(&entry);
  ASSERT_EQ(states.size(), 2u);
  ASSERT_EQ(groups.size(), 9u);
  const TimingGroup& fallback = groups[0];
  EXPECT_EQ(fallback.pin, "A");
  EXPECT_FALSE(fallback.condition.has_value());
  for (std::size_t s = 0; s < 2; ++s) {
    const TimingGroup& conditional = groups[1 + s];
    EXPECT_EQ(conditional.pin, "A");
    ASSERT_TRUE(conditional.condition.has_value());
    EXPECT_EQ(conditional.condition->side, states[s]->arc.side);
  }
  EXPECT_EQ(groups[3].pin, "B");
  EXPECT_FALSE(groups[3].condition.has_value());

  // EVERY TABLE AND GRID POINT
  const std::size_t faster = 1 - slower;
  for (const Kind& kind : kinds) {
    const Matrix& first = states[0]->*kind.state;
    const Matrix& second = states[1]->*kind.state;
    for (const Matrix* table : {&first, &second, &(groups[0].*kind.group), &(groups[1].*kind.group),
                                &(groups[2].*kind.group)})
      ASSERT_TRUE(table->size() == 2 && (*table)[0].size() == 2 && (*table)[1].size() == 2) << kind.name;
    for (std::size_t i = 0; i < 2; ++i) {
      for (std::size_t j = 0; j < 2; ++j) {
        const std::string where = cell + " " + kind.name + " slew " + std::to_string(i) + " load " + std::to_string(j);
        const double values[2] = {first[i][j], second[i][j]};
        EXPECT_EQ((fallback.*kind.group)[i][j], std::max(values[0], values[1])) << where;
        EXPECT_EQ((groups[1].*kind.group)[i][j], values[0]) << where;
        EXPECT_EQ((groups[2].*kind.group)[i][j], values[1]) << where;
        EXPECT_GT(values[slower], margin * values[faster]) << where;
      }
    }
  }
}

TEST(SideState, DefaultArcTakesTheSlowerFirstSideState) { expect_worst_of_side_states("TESTMAJSLOWFIRST", 0); }
TEST(SideState, DefaultArcTakesTheSlowerSecondSideState) { expect_worst_of_side_states("TESTMAJSLOWSECOND", 1); }

TEST(SideState, ConditionalArcsNameTheirSideStates) {
  for (const char* cell : {"TESTMAJSLOWFIRST", "TESTMAJSLOWSECOND"}) {
    const Tables& tables = simulated(cell);
    const std::vector<TimingGroup> groups = eracm::cell::timing_groups(tables);
    ASSERT_GE(groups.size(), 3u) << cell;
    ASSERT_TRUE(groups[1].condition.has_value()) << cell;
    ASSERT_TRUE(groups[2].condition.has_value()) << cell;
    EXPECT_EQ(groups[1].condition->when(tables.function), "B & !C") << cell;
    EXPECT_EQ(groups[2].condition->when(tables.function), "!B & C") << cell;
  }
}

}  // namespace
