#include "support.h"

namespace {

using eracm::kit::Flavour;
using kit_test::error_of;
using kit_test::expect_names;

// The kit's SIZE lines, multiplied out in the test
TEST(CellArea, KitCells) {
  const auto paths = kit_test::kit();
  EXPECT_NEAR(eracm::kit::cell_area(paths.lef(Flavour::R), "NAND3xp33_ASAP7_75t_R"), 0.27 * 0.27, 1e-12);
  EXPECT_NEAR(eracm::kit::cell_area(paths.lef(Flavour::R), "BUFx4_ASAP7_75t_R"), 0.378 * 0.27, 1e-12);
  EXPECT_NEAR(eracm::kit::cell_area(paths.lef(Flavour::SL), "INVx1_ASAP7_75t_SL"), 0.162 * 0.27, 1e-12);
}

TEST(CellArea, MacroSizeNotSiteSize) {
  EXPECT_NEAR(eracm::kit::cell_area(kit_test::cases / "cells.lef", "GOOD_ASAP7_75t_R"), 0.216 * 0.27, 1e-12);
}

TEST(CellArea, FailuresNameCellAndFile) {
  const auto lef = kit_test::cases / "cells.lef";
  expect_names(error_of([&] { eracm::kit::cell_area(lef, "NOSIZE_ASAP7_75t_R"); }),
               {"NOSIZE_ASAP7_75t_R", "no SIZE", lef.string()});
  expect_names(error_of([&] { eracm::kit::cell_area(lef, "BADSIZE_ASAP7_75t_R"); }), {"BADSIZE_ASAP7_75t_R", "SIZE"});
  expect_names(error_of([&] { eracm::kit::cell_area(lef, "NAND3xp33_ASAP7_75t_nokit"); }),
               {"NAND3xp33_ASAP7_75t_nokit", lef.string()});
  const auto kit_lef = kit_test::kit().lef(Flavour::R);
  expect_names(error_of([&] { eracm::kit::cell_area(kit_lef, "NAND9xp33_ASAP7_75t_R"); }),
               {"NAND9xp33_ASAP7_75t_R", kit_lef.string()});
}

}  // namespace
