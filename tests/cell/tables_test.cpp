#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "cell/tables.h"

namespace {

using eracm::cell::ArcTables;
using eracm::cell::CellError;
using eracm::cell::Matrix;
using eracm::cell::Tables;
using eracm::cell::TimingGroup;

const std::filesystem::path cases = std::filesystem::path(ERACM_SOURCE_DIR) / "tests" / "cases" / "cell";

Matrix filled(double base) { return {{base, base + 1}, {base + 10, base + 11}}; }

// The majority cell of tests/cases/cell with 2 x 2 tables: side state (B=1, C=0) of pin A takes the values
// `first`, side state (B=0, C=1) the values `second`, and every other arc stays near 1 ps.
Tables majority_tables(double first, double second) {
  Tables tables;
  tables.cell = "TESTMAJI";
  tables.function = eracm::cell::cell_function(eracm::kit::Netlist::read(cases / "cells.sp"), "TESTMAJI");
  tables.grid = {{5, 10}, {1, 2}};
  for (const eracm::cell::Arc& arc : eracm::cell::find_arcs(tables.function)) {
    double base = 1;
    if (arc.pin == 0) base = arc.when(tables.function) == "B & !C" ? first : second;
    tables.arcs.push_back(ArcTables{arc, filled(base), filled(base + 100), filled(base + 200), filled(base + 300)});
  }
  for (const std::string& input : tables.function.inputs) tables.capacitance[input] = {0.5, 0.6};
  return tables;
}

// GRID
TEST(Grid, MidpointsAreGeometric) {
  const std::vector<double> axis = eracm::cell::refine_axis({5, 10, 20, 40, 80, 160, 320}, "slew");
  ASSERT_EQ(axis.size(), 13u);
  EXPECT_DOUBLE_EQ(axis[0], 5);
  EXPECT_NEAR(axis[1], 7.0710678118654755, 1e-12);
  EXPECT_DOUBLE_EQ(axis[2], 10);
  EXPECT_NEAR(axis[11], std::sqrt(160.0 * 320.0), 1e-9);
  EXPECT_DOUBLE_EQ(axis[12], 320);
  for (std::size_t i = 1; i < axis.size(); ++i) EXPECT_LT(axis[i - 1], axis[i]);
}

TEST(Grid, KitLoadAxis) {
  const eracm::cell::Grid grid =
      eracm::cell::refine_grid({{5, 10, 20, 40, 80, 160, 320}, {0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04}}, "cell");
  EXPECT_EQ(grid.load.size(), 13u);
  EXPECT_NEAR(grid.load[1], 0.5091168824543142, 1e-12);
  EXPECT_DOUBLE_EQ(grid.load.back(), 23.04);
}

TEST(Grid, BadIndexFails) {
  EXPECT_THROW(eracm::cell::refine_axis({5}, "slew"), CellError);
  EXPECT_THROW(eracm::cell::refine_axis({5, 5}, "slew"), CellError);
  EXPECT_THROW(eracm::cell::refine_axis({10, 5}, "slew"), CellError);
  EXPECT_THROW(eracm::cell::refine_axis({0, 5}, "slew"), CellError);
  EXPECT_THROW(eracm::cell::refine_axis({-1, 5}, "slew"), CellError);
  EXPECT_THROW(eracm::cell::refine_axis({1, std::numeric_limits<double>::quiet_NaN()}, "slew"), CellError);
}

// WORST OF SIDE STATES
TEST(WorstOf, TakesTheLargerValueAtEveryPoint) {
  const Matrix a = {{1, 5}, {3, 2}};
  const Matrix b = {{2, 4}, {3, 7}};
  const Matrix expected = {{2, 5}, {3, 7}};
  EXPECT_EQ(eracm::cell::worst_of({&a, &b}, "test"), expected);
  EXPECT_EQ(eracm::cell::worst_of({&b, &a}, "test"), expected);
}

TEST(WorstOf, ShapesMustAgree) {
  const Matrix a = {{1, 5}, {3, 2}};
  const Matrix b = {{1, 5}};
  const Matrix c = {{1, 5}, {3}};
  EXPECT_THROW(eracm::cell::worst_of({&a, &b}, "test"), CellError);
  EXPECT_THROW(eracm::cell::worst_of({&a, &c}, "test"), CellError);
  EXPECT_THROW(eracm::cell::worst_of({}, "test"), CellError);
}

void expect_default_of_pin_a(double first, double second) {
  const Tables tables = majority_tables(first, second);
  const std::vector<TimingGroup> groups = eracm::cell::timing_groups(tables);

  // Every pin of the majority cell has two side states: a default and two conditional arcs each.
  ASSERT_EQ(groups.size(), 9u);
  const TimingGroup& fallback = groups[0];
  EXPECT_EQ(fallback.pin, "A");
  EXPECT_FALSE(fallback.condition.has_value());
  EXPECT_EQ(fallback.sense, eracm::cell::Sense::negative_unate);
  const double worst = std::max(first, second);
  EXPECT_EQ(fallback.cell_rise, filled(worst));
  EXPECT_EQ(fallback.cell_fall, filled(worst + 100));
  EXPECT_EQ(fallback.rise_transition, filled(worst + 200));
  EXPECT_EQ(fallback.fall_transition, filled(worst + 300));

  ASSERT_TRUE(groups[1].condition.has_value());
  EXPECT_EQ(groups[1].condition->when(tables.function), "B & !C");
  EXPECT_EQ(groups[1].cell_rise, filled(first));
  ASSERT_TRUE(groups[2].condition.has_value());
  EXPECT_EQ(groups[2].condition->when(tables.function), "!B & C");
  EXPECT_EQ(groups[2].cell_rise, filled(second));
  EXPECT_EQ(groups[3].pin, "B");
  EXPECT_FALSE(groups[3].condition.has_value());
}

TEST(TimingGroups, DefaultArcTakesTheLargerFirstSideState) { expect_default_of_pin_a(40, 25); }
TEST(TimingGroups, DefaultArcTakesTheLargerSecondSideState) { expect_default_of_pin_a(25, 40); }

TEST(TimingGroups, WorstDelayAndWorstSlewMayComeFromDifferentSideStates) {
  Tables tables = majority_tables(25, 25);
  tables.arcs[0].cell_rise = filled(40);
  tables.arcs[1].rise_transition = filled(400);
  const std::vector<TimingGroup> groups = eracm::cell::timing_groups(tables);
  EXPECT_EQ(groups[0].cell_rise, filled(40));
  EXPECT_EQ(groups[0].rise_transition, filled(400));
}

TEST(TimingGroups, OneSideStateWritesTheDefaultArcAlone) {
  Tables tables;
  tables.cell = "TESTNAND2";
  tables.function.cell = "TESTNAND2";
  tables.function.inputs = {"A", "B"};
  tables.function.output = "Y";
  tables.function.truth = {1, 1, 1, 0};
  tables.grid = {{5, 10}, {1, 2}};
  for (const eracm::cell::Arc& arc : eracm::cell::find_arcs(tables.function))
    tables.arcs.push_back(ArcTables{arc, filled(1), filled(2), filled(3), filled(4)});
  const std::vector<TimingGroup> groups = eracm::cell::timing_groups(tables);
  ASSERT_EQ(groups.size(), 2u);
  EXPECT_FALSE(groups[0].condition.has_value());
  EXPECT_FALSE(groups[1].condition.has_value());
  EXPECT_EQ(groups[1].pin, "B");
}

// TABLE CHECK
TEST(CheckTables, CompleteTablesPass) { EXPECT_NO_THROW(eracm::cell::check_tables(majority_tables(2, 3))); }

TEST(CheckTables, MissingOrBadEntriesFail) {
  Tables tables = majority_tables(2, 3);
  tables.arcs[3].fall_transition[1][1] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(eracm::cell::check_tables(tables), CellError);

  tables = majority_tables(2, 3);
  tables.arcs[2].cell_fall[0].pop_back();
  EXPECT_THROW(eracm::cell::check_tables(tables), CellError);

  tables = majority_tables(2, 3);
  tables.capacitance.erase("B");
  EXPECT_THROW(eracm::cell::check_tables(tables), CellError);

  tables = majority_tables(2, 3);
  tables.capacitance["C"].fall = 0;
  EXPECT_THROW(eracm::cell::check_tables(tables), CellError);

  tables = majority_tables(2, 3);
  tables.arcs.clear();
  EXPECT_THROW(eracm::cell::check_tables(tables), CellError);
}

}  // namespace
