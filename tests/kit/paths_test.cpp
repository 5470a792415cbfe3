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

  kit_test::write_text(folder / "asap7sc7p5t_TWO_RVT_TT_nldm_000000.lib", text + "\n");
  expect_names(error_of([&] { paths.nldm_for_cell("OWNAXES_ASAP7_75t_R", "tt"); }),
               {"OWNAXES_ASAP7_75t_R", "asap7sc7p5t_ONE_RVT_TT_nldm_000000.lib", "asap7sc7p5t_TWO_RVT_TT_nldm_000000.lib"});
}

}  // namespace

namespace {

using eracm::kit::Paths;
using kit_test::error_of;
using kit_test::expect_names;

// EQUAL FILES
// Two files of one corner that both hold the cell: equal ones give the first by name, whichever was written first,
// and two that differ in one byte are refused naming both.
std::filesystem::path equal_files_flow(const std::string& name, const std::string& first, const std::string& second) {
  const auto flow = kit_test::scratch(name);
  const auto folder = flow / "platforms/asap7/lib/NLDM";
  std::filesystem::create_directories(folder);
  kit_test::write_text(folder / "asap7sc7p5t_ONE_RVT_FF_nldm_111111.lib", first);
  kit_test::write_text(folder / "asap7sc7p5t_ONE_RVT_FF_nldm_222222.lib", second);
  return flow;
}

TEST(NldmForCell, EqualFilesGiveTheFirstByName) {
  const std::string text = kit_test::file_text(kit_test::cases / "small.lib");
  const auto flow = equal_files_flow("equal_files", text, text);
  const Paths paths{flow, flow};
  EXPECT_EQ(paths.nldm_for_cell("OWNAXES_ASAP7_75t_R", "ff").filename(), "asap7sc7p5t_ONE_RVT_FF_nldm_111111.lib");
}

TEST(NldmForCell, EqualFilesWrittenInTheOtherOrder) {
  const std::string text = kit_test::file_text(kit_test::cases / "small.lib");
  const auto flow = kit_test::scratch("equal_files_other_order");
  const auto folder = flow / "platforms/asap7/lib/NLDM";
  std::filesystem::create_directories(folder);
  kit_test::write_text(folder / "asap7sc7p5t_ONE_RVT_FF_nldm_222222.lib", text);
  kit_test::write_text(folder / "asap7sc7p5t_ONE_RVT_FF_nldm_111111.lib", text);
  const Paths paths{flow, flow};
  EXPECT_EQ(paths.nldm_for_cell("OWNAXES_ASAP7_75t_R", "ff").filename(), "asap7sc7p5t_ONE_RVT_FF_nldm_111111.lib");
}

TEST(NldmForCell, FilesOneByteApartFail) {
  const std::string text = kit_test::file_text(kit_test::cases / "small.lib");
  std::string changed = text;
  changed[changed.find("nom_process : 1") + 14] = '2';
  const auto flow = equal_files_flow("files_one_byte_apart", text, changed);
  const Paths paths{flow, flow};
  expect_names(error_of([&] { paths.nldm_for_cell("OWNAXES_ASAP7_75t_R", "ff"); }),
               {"OWNAXES_ASAP7_75t_R", "differ", "asap7sc7p5t_ONE_RVT_FF_nldm_111111.lib",
                "asap7sc7p5t_ONE_RVT_FF_nldm_222222.lib"});
  // The same with the changed file first by name
  const auto other = equal_files_flow("files_one_byte_apart_other_order", changed, text);
  const Paths other_paths{other, other};
  expect_names(error_of([&] { other_paths.nldm_for_cell("OWNAXES_ASAP7_75t_R", "ff"); }), {"differ"});
}

// The kit's two RVT FF SIMPLE files are equal, so the older date stands for both
TEST(NldmForCell, KitFfCornerTakesTheEqualFiles) {
  const Paths paths = kit_test::kit();
  EXPECT_EQ(paths.nldm_for_cell("NAND3xp33_ASAP7_75t_R", "ff").filename(),
            "asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz");
}

// CORNERS
TEST(Corner, KitCornersFromTheirHeaders) {
  const Paths paths = kit_test::kit();
  const auto tt = eracm::kit::read_corner(paths, "tt");
  EXPECT_EQ(tt.name, "tt");
  EXPECT_DOUBLE_EQ(tt.nom_voltage, 0.7);
  EXPECT_DOUBLE_EQ(tt.nom_temperature, 25);
  const auto ff = eracm::kit::read_corner(paths, "FF", {"NAND2xp5_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_SL"});
  EXPECT_EQ(ff.name, "ff");
  EXPECT_DOUBLE_EQ(ff.nom_voltage, 0.77);
  EXPECT_DOUBLE_EQ(ff.nom_temperature, 0);
  const auto ss = eracm::kit::read_corner(paths, "ss");
  EXPECT_DOUBLE_EQ(ss.nom_voltage, 0.63);
  EXPECT_DOUBLE_EQ(ss.nom_temperature, 100);
  EXPECT_NE(ss.header.filename().string().find("_SS_"), std::string::npos);
}

TEST(Corner, UnknownCornerFails) {
  const Paths paths = kit_test::kit();
  expect_names(error_of([&] { eracm::kit::read_corner(paths, "nokit"); }), {"nokit", "unknown corner"});
  expect_names(error_of([&] { eracm::kit::corner_name("nokit"); }), {"nokit"});
  EXPECT_EQ(eracm::kit::corner_name("SS"), "ss");
}

// A known corner that no file of the folder holds
TEST(Corner, CornerThatNoKitFileHoldsFails) {
  const std::string text = kit_test::file_text(kit_test::cases / "small.lib");
  const auto flow = equal_files_flow("corner_no_file", text, text);
  const Paths paths{flow, flow};
  expect_names(error_of([&] { eracm::kit::read_corner(paths, "ss", {"OWNAXES_ASAP7_75t_R"}); }),
               {"OWNAXES_ASAP7_75t_R", "SS"});
}

TEST(Corner, HeaderWithoutNomVoltageFailsNamingTheFile) {
  std::string text = kit_test::file_text(kit_test::cases / "small.lib");
  text.erase(text.find("  nom_voltage : 0.7;\n"), std::string("  nom_voltage : 0.7;\n").size());
  const auto flow = kit_test::scratch("header_without_voltage");
  const auto folder = flow / "platforms/asap7/lib/NLDM";
  std::filesystem::create_directories(folder);
  kit_test::write_text(folder / "asap7sc7p5t_ONE_RVT_SS_nldm_111111.lib", text);
  const Paths paths{flow, flow};
  expect_names(error_of([&] { eracm::kit::read_corner(paths, "ss", {"OWNAXES_ASAP7_75t_R"}); }),
               {"asap7sc7p5t_ONE_RVT_SS_nldm_111111.lib", "nom_voltage"});
}

// Two files of one corner with different supplies, in both orders of the cells
TEST(Corner, HeadersThatDisagreeFail) {
  const std::string text = kit_test::file_text(kit_test::cases / "small.lib");
  std::string other = text;
  other.replace(other.find("nom_voltage : 0.7;"), std::string("nom_voltage : 0.7;").size(), "nom_voltage : 0.63;");
  other.replace(other.find("cell (OWNAXES_ASAP7_75t_R)"), std::string("cell (OWNAXES_ASAP7_75t_R)").size(),
                "cell (OWNAXES_ASAP7_75t_L)");
  const auto flow = kit_test::scratch("headers_disagree");
  const auto folder = flow / "platforms/asap7/lib/NLDM";
  std::filesystem::create_directories(folder);
  kit_test::write_text(folder / "asap7sc7p5t_ONE_RVT_SS_nldm_111111.lib", text);
  kit_test::write_text(folder / "asap7sc7p5t_ONE_LVT_SS_nldm_111111.lib", other);
  const Paths paths{flow, flow};
  expect_names(error_of([&] { eracm::kit::read_corner(paths, "ss", {"OWNAXES_ASAP7_75t_R", "OWNAXES_ASAP7_75t_L"}); }),
               {"asap7sc7p5t_ONE_RVT_SS_nldm_111111.lib", "asap7sc7p5t_ONE_LVT_SS_nldm_111111.lib", "0.63"});
  expect_names(error_of([&] { eracm::kit::read_corner(paths, "ss", {"OWNAXES_ASAP7_75t_L", "OWNAXES_ASAP7_75t_R"}); }),
               {"asap7sc7p5t_ONE_RVT_SS_nldm_111111.lib", "asap7sc7p5t_ONE_LVT_SS_nldm_111111.lib", "0.63"});
  EXPECT_DOUBLE_EQ(eracm::kit::read_corner(paths, "ss", {"OWNAXES_ASAP7_75t_L"}).nom_voltage, 0.63);
}

}  // namespace

namespace {

using kit_test::error_of;
using kit_test::expect_names;

// SIGN-OFF CORNER
// A bench runs at the corner that the sign-off gives it, and refuses a corner, supply or temperature that the kit's
// headers do not bear out.
struct SignoffCorner : ::testing::Test {
  kit_test::Environment environment;
  void given(const std::string& corner, const std::string& vdd, const std::string& temperature) {
    environment.set("SIGNOFF_CORNER", corner);
    environment.set("SIGNOFF_VDD", vdd);
    environment.set("SIGNOFF_TEMP", temperature);
  }
};

TEST_F(SignoffCorner, KitCorners) {
  const auto paths = kit_test::kit();
  given("ss", "0.63", "100");
  EXPECT_EQ(eracm::kit::signoff_corner(paths).name, "ss");
  given("ff", "0.77", "0");
  EXPECT_DOUBLE_EQ(eracm::kit::signoff_corner(paths).nom_voltage, 0.77);
  given("tt", "0.7", "25");
  EXPECT_DOUBLE_EQ(eracm::kit::signoff_corner(paths).nom_temperature, 25);
}

TEST_F(SignoffCorner, UnknownCornerFails) {
  const auto paths = kit_test::kit();
  given("nokit", "0.7", "25");
  expect_names(error_of([&] { eracm::kit::signoff_corner(paths); }), {"nokit", "unknown corner"});
  environment.set("SIGNOFF_CORNER", std::nullopt);
  expect_names(error_of([&] { eracm::kit::signoff_corner(paths); }), {"SIGNOFF_CORNER"});
}

// 0.6301 V is just past the 1 uV tolerance; the FF supply at SS fails too, as does a temperature 0.01 C off.
TEST_F(SignoffCorner, SupplyOrTemperatureThatDisagreesFails) {
  const auto paths = kit_test::kit();
  given("ss", "0.6301", "100");
  expect_names(error_of([&] { eracm::kit::signoff_corner(paths); }), {"ss", "0.6301", "0.63"});
  given("ss", "0.77", "100");
  expect_names(error_of([&] { eracm::kit::signoff_corner(paths); }), {"0.77"});
  given("ss", "0.63", "100.01");
  expect_names(error_of([&] { eracm::kit::signoff_corner(paths); }), {"100.01"});
  given("ss", "0.6300000001", "100");
  EXPECT_EQ(eracm::kit::signoff_corner(paths).name, "ss");
}

TEST_F(SignoffCorner, GarbledOrMissingFigureFails) {
  const auto paths = kit_test::kit();
  given("ss", "0.63V", "100");
  expect_names(error_of([&] { eracm::kit::signoff_corner(paths); }), {"SIGNOFF_VDD", "0.63V"});
  given("ss", "0.63", "");
  expect_names(error_of([&] { eracm::kit::signoff_corner(paths); }), {"SIGNOFF_TEMP"});
}

}  // namespace
