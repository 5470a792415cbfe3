#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <functional>
#include <fstream>
#include <sstream>

#include "deck/deck.h"
#include "drive/drive.h"
#include "fit/fit.h"
#include "kit/kit.h"
#include "measure/measure.h"
#include "run/run.h"

namespace {

namespace drive = eracm::drive;
namespace fit = eracm::fit;
namespace kit = eracm::kit;
namespace run = eracm::run;
namespace fs = std::filesystem;

const fs::path source = ERACM_SOURCE_DIR;
const fs::path cases = source / "tests" / "cases" / "drive";

fs::path scratch(const std::string& name) {
  const auto folder = fs::path(ERACM_BINARY_DIR) / "scratch" / "drive" / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

drive::Geometry geometry_of(const std::string& device, double width, double length, int fingers) {
  drive::Geometry geometry;
  geometry.device = device;
  geometry.card = device;
  geometry.width = width;
  geometry.length = length;
  geometry.fingers = fingers;
  return geometry;
}

kit::Paths case_kit() {
  kit::Paths paths;
  paths.pdk_root = cases / "pdk";
  return paths;
}

void expect_failure(const std::function<void()>& call, const std::string& fragment) {
  try {
    call();
    ADD_FAILURE() << "no error for " << fragment;
  } catch (const std::exception& error) {
    EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
  }
}

// COMPARISON
TEST(DriveCompare, WorstOfUnequalErrorsInBothOrders) {
  const auto geometry = geometry_of("sg13_lv_nmos", 740e-9, 130e-9, 1);
  const auto biases = drive::delay_biases(1.2);
  const auto forward = drive::compare(geometry, biases, {1e-4, 2e-4, 4e-4}, {1.01e-4, 1.96e-4, 4.04e-4});
  EXPECT_NEAR(forward.points[0].error, 0.01, 1e-12);
  EXPECT_NEAR(forward.points[1].error, -0.02, 1e-12);
  EXPECT_NEAR(forward.worst, 0.02, 1e-12);
  const auto backward = drive::compare(geometry, biases, {4e-4, 2e-4, 1e-4}, {4.04e-4, 1.96e-4, 1.01e-4});
  EXPECT_NEAR(backward.worst, 0.02, 1e-12);
  EXPECT_DOUBLE_EQ(forward.points[2].bias.vg, 0.6);
  EXPECT_DOUBLE_EQ(forward.points[2].bias.vd, 1.2);
  EXPECT_DOUBLE_EQ(forward.points[1].bias.vd, 0.6);
}

TEST(DriveCompare, ShortOrNonPositiveCurrentsFail) {
  const auto geometry = geometry_of("sg13_lv_nmos", 740e-9, 130e-9, 1);
  const auto biases = drive::delay_biases(1.2);
  expect_failure([&] { drive::compare(geometry, biases, {1e-4, 2e-4}, {1e-4, 2e-4, 3e-4}); }, "biases");
  expect_failure([&] { drive::compare(geometry, biases, {1e-4, 0, 3e-4}, {1e-4, 2e-4, 3e-4}); }, "not positive");
  expect_failure([&] { drive::compare(geometry, biases, {1e-4, 2e-4, 3e-4}, {1e-4, -2e-4, 3e-4}); },
                 "not positive");
}

TEST(DriveTable, MarksAGeometryJustPastTheLimit) {
  const auto biases = drive::delay_biases(1.2);
  const auto past = drive::compare(geometry_of("sg13_lv_nmos", 640e-9, 130e-9, 1), biases, {1, 1, 1},
                                   {1.05001, 1, 1});
  const auto inside = drive::compare(geometry_of("sg13_lv_pmos", 840e-9, 130e-9, 1), biases, {1, 1, 1},
                                     {1, 0.95001, 1});
  const auto text = drive::table_text({past, inside}, 5);
  EXPECT_NE(text.find("| lv_n_w640_l130_ng1 | sg13_lv_nmos |  | 1e+06 uA, +5.00 % |"), std::string::npos) << text;
  EXPECT_NE(text.find("5.00 % (misses) |"), std::string::npos) << text;
  EXPECT_EQ(text.find("(misses)"), text.rfind("(misses)")) << text;
  EXPECT_NE(text.find("-5.00 % | 1e+06 uA, +0.00 % | 5.00 % |"), std::string::npos) << text;
  EXPECT_THROW(drive::table_text({}, 5), drive::DriveError);
}

// CURRENTS OF A RUN
TEST(DriveCurrents, ReadsAGoodTableAndRefusesTheRest) {
  const auto folder = scratch("currents");
  const auto read_case = [&](const std::string& name) {
    fs::copy_file(cases / name, folder / "drive_points.txt", fs::copy_options::overwrite_existing);
    return drive::read_currents(folder, "drive_case", 3);
  };
  const auto currents = read_case("points.txt");
  ASSERT_EQ(currents.size(), 3u);
  EXPECT_DOUBLE_EQ(currents[1], 2.533e-4);
  expect_failure([&] { read_case("points_negative.txt"); }, "not a positive current");
  expect_failure([&] { read_case("points_missing_column.txt"); }, "current_3");
  EXPECT_ANY_THROW(read_case("points_garbled.txt"));
  fs::remove(folder / "drive_points.txt");
  EXPECT_ANY_THROW(drive::read_currents(folder, "drive_case", 3));
}

// GEOMETRIES
TEST(DriveGeometries, GroupedByDeviceLengthWidthAndFingers) {
  const auto geometries = drive::geometries(case_kit(), {"cell_a", "cell_b"});
  std::vector<std::string> names;
  for (const auto& geometry : geometries) names.push_back(geometry.name());
  EXPECT_EQ(names, (std::vector<std::string>{"lv_n_w740_l130_ng1", "lv_n_w2960_l130_ng4", "lv_n_w740_l150_ng1",
                                             "lv_p_w1120_l130_ng1", "lv_p_w1120_l150_ng1"}));
  EXPECT_EQ(geometries[0].cells, (std::vector<std::string>{"cell_a", "cell_b"}));
  EXPECT_EQ(geometries[1].cells, std::vector<std::string>{"cell_b"});
  EXPECT_EQ(geometries[2].card, "sg13_lv_nmos_l150");
  EXPECT_EQ(geometries[3].card, "sg13_lv_pmos");
  EXPECT_EQ(geometries[1].fingers, 4);
  EXPECT_NEAR(geometries[1].width, 2.96e-6, 1e-15);
}

TEST(DriveGeometries, MissingCellWidthOrCardFails) {
  expect_failure([] { drive::geometries(case_kit(), {"cell_a", "cell_x"}); }, "has no cell cell_x");
  kit::Paths without_width;
  without_width.pdk_root = cases / "pdk_without_width";
  expect_failure([&] { drive::geometries(without_width, {"cell_d"}); }, "cell_d/XN0 gives no w");
  expect_failure([] { drive::geometries(case_kit(), {"cell_c"}); }, "cell_c/XN0: no eracm card of sg13_lv_nmos at l = 140 nm");
}

// SIGN-OFF BENCH
// Every refusal comes before the first run: the bench fails, prints no figure and names the reason.
TEST(DriveBench, UnsetVariablesMissingHeaderAndUnknownGeometriesFail) {
  const auto folder = scratch("bench");
  const auto header = folder / "header.lib";
  std::ofstream(header) << "* header\n";
  const auto expect_refusal = [&](const std::vector<std::string>& held, const std::string& fragment) {
    std::ostringstream out, errors;
    EXPECT_EQ(drive::run_bench("cards.lib", "eracm.osdi", held, out, errors), 1) << fragment;
    EXPECT_EQ(out.str(), "") << fragment;
    EXPECT_NE(errors.str().find(fragment), std::string::npos) << errors.str();
  };
  unsetenv("SIGNOFF_DIR");
  setenv("SIGNOFF_HEADER", header.c_str(), 1);
  expect_refusal({"lv_n_w740_l130_ng1"}, "SIGNOFF_DIR and SIGNOFF_HEADER must be set");
  setenv("SIGNOFF_DIR", folder.c_str(), 1);
  setenv("SIGNOFF_HEADER", (folder / "missing.lib").c_str(), 1);
  expect_refusal({"lv_n_w740_l130_ng1"}, "model header is missing");
  setenv("SIGNOFF_HEADER", header.c_str(), 1);
  setenv("SIGNOFF_CORNER", "typ", 1);
  setenv("SIGNOFF_VDD", "1.2", 1);
  setenv("SIGNOFF_TEMP", "25", 1);
  expect_refusal({}, "no geometry is held");
  expect_refusal({"lv_n_w740_l130_ng1", "lv_n_w741_l130_ng1"}, "held geometry lv_n_w741_l130_ng1 is not one of");
  setenv("SIGNOFF_CORNER", "nokit", 1);
  expect_refusal({"lv_n_w740_l130_ng1"}, "nokit");
  for (const char* name : {"SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"}) {
    unsetenv(name);
  }
}

// SECOND SIMULATION
// One bias of each type in a plain deck of the kit's device with the node voltages written out, against the drive
// deck's type-normalised current, and the card's current in the drive deck against the C++ copy of the model.
struct Plain {
  std::string device;
  int type;
  double width;
  std::size_t bias;  // of delay_biases
};

TEST(DriveNgspice, OneBiasOfEachTypeAgainstAPlainDeckAndTheCppModel) {
  const auto paths = kit::Paths::from_environment();
  const auto corner = kit::read_corner(paths, kit::Kit::sg13g2, "typ");
  const auto all = drive::geometries(paths, drive::sg13g2_cells());
  const auto osdi = fs::path(ERACM_BINARY_DIR) / "eracm.osdi";
  const auto cards = source / "models" / "sg13g2" / "typ" / fit::card_library_name(corner);
  const auto card_set = fit::read_model_cards(cards);
  const auto biases = drive::delay_biases(corner.nom_voltage);

  for (const auto& plain : {Plain{"sg13_lv_nmos", 1, 740e-9, 2}, Plain{"sg13_lv_pmos", -1, 1120e-9, 0}}) {
    const auto geometry = *std::find_if(all.begin(), all.end(), [&](const drive::Geometry& g) {
      return g.device == plain.device && std::fabs(g.width - plain.width) < 1e-12 && g.fingers == 1 &&
             std::fabs(g.length - 130e-9) < 1e-12;
    });
    const auto device = kit::device_deck(paths, corner, kit::test_device(paths, plain.device));
    const auto kit_job = drive::psp_job(paths, corner, geometry, device.models);
    const auto eracm_job = drive::eracm_job(corner, geometry, cards, osdi);
    const auto folder = scratch(geometry.name());
    run::run_once(kit_job, folder / "kit");
    run::run_once(eracm_job, folder / "eracm");
    const auto kit_currents = drive::read_currents(folder / "kit", kit_job.name, biases.size());
    const auto eracm_currents = drive::read_currents(folder / "eracm", eracm_job.name, biases.size());

    // Plain deck: the n-type device with its source at 0 V, the p-type device with its source at the rail.
    const auto& bias = biases[plain.bias];
    const double rail = plain.type > 0 ? 0 : corner.nom_voltage;
    std::ifstream stream(cases / "psp_point.sp");
    std::ostringstream text;
    text << stream.rdbuf();
    run::Job job;
    job.name = "drive_plain_" + plain.device;
    job.deck = eracm::deck::expand(text.str(),
                                   {{"models", device.models},
                                    {"vd", eracm::deck::number(rail + plain.type * bias.vd)},
                                    {"vg", eracm::deck::number(rail + plain.type * bias.vg)},
                                    {"vs", eracm::deck::number(rail)},
                                    {"device", plain.device},
                                    {"width", eracm::deck::number(plain.width)}},
                                   "psp_point.sp");
    job.spiceinit = device.spiceinit;
    job.outputs = {"point.txt"};
    run::run_once(job, folder / "plain");
    const auto table = eracm::measure::read_table(folder / "plain" / "point.txt", job.name, {"current"});
    const double plain_current = plain.type * table.at("current").front();
    EXPECT_GT(plain_current, 0) << plain.device;
    EXPECT_NEAR(kit_currents[plain.bias] / plain_current, 1, 1e-6) << plain.device;

    // C++ copy of the card at the same bias and size
    const auto& card = card_set.at(kit::eracm_card(geometry.card));
    eracm::model::Instance instance;
    instance.length = geometry.length;
    instance.width = geometry.width;
    const auto terminals = fit::terminals_of(plain.type, corner.nom_voltage, bias.vd, bias.vg, 0);
    const double model_current =
        plain.type * eracm::model::evaluate(card, instance, terminals, corner.nom_temperature).id;
    EXPECT_NEAR(eracm_currents[plain.bias] / model_current, 1, 1e-6) << plain.device;
  }
}

}  // namespace
