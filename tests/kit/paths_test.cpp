#include "support.h"

namespace {

using eracm::kit::Flavour;
using eracm::kit::Paths;
using kit_test::error_of;
using kit_test::expect_names;

// ENVIRONMENT
TEST(Paths, FromEnvironment) {
  const Paths paths = kit_test::kit();
  EXPECT_EQ(paths.model_file("tt").filename(), "7nm_TT.pm");
  EXPECT_EQ(paths.model_file("tt").parent_path(), paths.pdk_root / "asap7/models/ngspice");
  EXPECT_EQ(paths.bsimcmg_osdi(), paths.pdk_root / "asap7/models/osdi/bsimcmg.osdi");
  EXPECT_EQ(paths.netlist(Flavour::R), paths.pdk_root / "asap7/netlist/asap7sc7p5t_28_R.sp");
  EXPECT_EQ(paths.netlist(Flavour::SL), paths.pdk_root / "asap7/netlist/asap7sc7p5t_28_SL.sp");
  EXPECT_EQ(paths.lef(Flavour::L), paths.flow_home / "platforms/asap7/lef/asap7sc7p5t_28_L_1x_220121a.lef");
}

TEST(Paths, UnsetVariableFails) {
  kit_test::Environment environment;
  environment.set("PDK_ROOT", std::nullopt);
  expect_names(error_of([] { Paths::from_environment(); }), {"PDK_ROOT"});
}

TEST(Paths, UnsetFlowHomeFails) {
  const Paths paths = kit_test::kit();
  kit_test::Environment environment;
  environment.set("PDK_ROOT", paths.pdk_root.string());
  environment.set("FLOW_HOME", "");
  expect_names(error_of([] { Paths::from_environment(); }), {"FLOW_HOME"});
}

TEST(Paths, KitRootThatDoesNotExistFails) {
  const auto root = kit_test::scratch("absent_root") / "nokit";
  kit_test::Environment environment;
  environment.set("PDK_ROOT", root.string());
  expect_names(error_of([] { Paths::from_environment(); }), {"PDK_ROOT", root.string(), "asap7"});
}

TEST(Paths, MadeUpKitFails) {
  const auto root = kit_test::scratch("nokit_root") / "nokit";
  std::filesystem::create_directories(root / "nokit");
  kit_test::Environment environment;
  environment.set("PDK_ROOT", root.string());
  environment.set("FLOW_HOME", root.string());
  expect_names(error_of([] { Paths::from_environment(); }), {root.string(), "asap7"});

  // A hand-made Paths on the same folder fails at every file
  const Paths paths{root, root};
  expect_names(error_of([&] { paths.netlist(Flavour::R); }), {"asap7sc7p5t_28_R.sp", "does not exist"});
  expect_names(error_of([&] { paths.model_file("tt"); }), {"7nm_TT.pm"});
  expect_names(error_of([&] { paths.bsimcmg_osdi(); }), {"bsimcmg.osdi"});
  expect_names(error_of([&] { paths.lef(Flavour::R); }), {"asap7sc7p5t_28_R_1x_220121a.lef"});
  expect_names(error_of([&] { paths.nldm_for_cell("NAND3xp33_ASAP7_75t_R", "tt"); }), {"NLDM"});
}

TEST(Paths, UnknownCornerFails) {
  const Paths paths = kit_test::kit();
  expect_names(error_of([&] { paths.model_file("nokit"); }), {"nokit"});
  expect_names(error_of([&] { paths.nldm_for_cell("NAND3xp33_ASAP7_75t_R", "nokit"); }), {"nokit"});
}

// NLDM FILE OF A CELL
TEST(NldmForCell, KitFiles) {
  const Paths paths = kit_test::kit();
  EXPECT_EQ(paths.nldm_for_cell("NAND3xp33_ASAP7_75t_R", "tt").filename(), "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz");
  EXPECT_EQ(paths.nldm_for_cell("BUFx4_ASAP7_75t_R", "tt").filename(), "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz");
  EXPECT_EQ(paths.nldm_for_cell("AOI22xp5_ASAP7_75t_R", "tt").filename(), "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz");
  EXPECT_EQ(paths.nldm_for_cell("OAI21xp5_ASAP7_75t_R", "tt").filename(), "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz");
  EXPECT_EQ(paths.nldm_for_cell("NAND3xp33_ASAP7_75t_SL", "TT").filename(),
            "asap7sc7p5t_SIMPLE_SLVT_TT_nldm_211120.lib.gz");
  EXPECT_EQ(paths.nldm_for_cell("INVx1_ASAP7_75t_L", "tt").filename(), "asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz");
}

TEST(NldmForCell, CellThatDoesNotExistFails) {
  const Paths paths = kit_test::kit();
  expect_names(error_of([&] { paths.nldm_for_cell("NAND9xp33_ASAP7_75t_R", "tt"); }),
               {"NAND9xp33_ASAP7_75t_R", "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"});
  expect_names(error_of([&] { paths.nldm_for_cell("NAND3xp33_ASAP7_75t_nokit", "tt"); }), {"NAND3xp33_ASAP7_75t_nokit"});
}

// The kit ships two RVT FF files of the SIMPLE cells (211120 and 250407), so an FF lookup stops there
TEST(NldmForCell, KitFfCornerHoldsNand3Twice) {
  const Paths paths = kit_test::kit();
  expect_names(error_of([&] { paths.nldm_for_cell("NAND3xp33_ASAP7_75t_R", "ff"); }),
               {"NAND3xp33_ASAP7_75t_R", "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz",
                "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz"});
}

TEST(NldmForCell, OneHolderAmongFlavoursAndTwoHoldersFail) {
  const auto flow = kit_test::scratch("two_holders");
  const auto folder = flow / "platforms/asap7/lib/NLDM";
  std::filesystem::create_directories(folder);
  const std::string text = kit_test::file_text(kit_test::cases / "small.lib");
  kit_test::write_text(folder / "asap7sc7p5t_ONE_RVT_TT_nldm_000000.lib", text);
  kit_test::write_text(folder / "asap7sc7p5t_ONE_LVT_TT_nldm_000000.lib", text);
  kit_test::write_text(folder / "asap7sc7p5t_ONE_SLVT_TT_nldm_000000.lib", text);
  kit_test::write_text(folder / "asap7sc7p5t_ONE_RVT_FF_nldm_000000.lib", text);
  const Paths paths{flow, flow};
  EXPECT_EQ(paths.nldm_for_cell("OWNAXES_ASAP7_75t_R", "tt").filename(), "asap7sc7p5t_ONE_RVT_TT_nldm_000000.lib");

  kit_test::write_text(folder / "asap7sc7p5t_TWO_RVT_TT_nldm_000000.lib", text);
  expect_names(error_of([&] { paths.nldm_for_cell("OWNAXES_ASAP7_75t_R", "tt"); }),
               {"OWNAXES_ASAP7_75t_R", "asap7sc7p5t_ONE_RVT_TT_nldm_000000.lib", "asap7sc7p5t_TWO_RVT_TT_nldm_000000.lib"});
}

}  // namespace
