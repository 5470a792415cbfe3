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
#include "support.h"

namespace {

namespace drive = eracm::drive;
namespace fit = eracm::fit;
namespace junction = eracm::junction;
namespace kit = eracm::kit;
namespace run = eracm::run;
namespace fs = std::filesystem;

using drive_test::case_kit;
using drive_test::cases;
using drive_test::expect_failure;
using drive_test::geometry_of;
using drive_test::scratch;
using drive_test::source;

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

// DRAIN JUNCTION
// Curves on the grid of a 1.2 V rail with the drain given as a function of the bias; the source plays no part. The
// eracm drain is the kit's times a factor of the bias.
junction::Curve drain_curve(const std::function<double(double)>& drain) {
  junction::Curve curve;
  curve.reverse = junction::reverse_biases(1.2);
  for (double bias : curve.reverse) {
    curve.drain.push_back(drain(bias));
    curve.source.push_back(3e-15);
  }
  return curve;
}

junction::Curve scaled(const junction::Curve& kit, const std::function<double(double)>& factor) {
  auto curve = kit;
  for (std::size_t index = 0; index < curve.reverse.size(); ++index) curve.drain[index] *= factor(curve.reverse[index]);
  return curve;
}

bool at(double bias, double grid_bias) { return std::fabs(bias - grid_bias) < 1e-9; }

// A kit curve falling linearly from 2 fF at 0 V to 1 fF at 1.2 V, where the trapezoid is exact:
// Q = (2 + 1)/2 fF x 1.2 V = 1.8 fC.
TEST(DriveJunction, FiguresOfTheKitCurveAgainstAHandCalculation) {
  const auto geometry = geometry_of("sg13_lv_nmos", 740e-9, 130e-9, 1);
  const auto kit = drain_curve([](double bias) { return (2 - bias / 1.2) * 1e-15; });
  const auto playback = drive::compare_junction(geometry, kit, kit, 1.2);
  ASSERT_EQ(playback.points.size(), 3u);
  EXPECT_EQ(playback.points[0].figure, "C(0 V)");
  EXPECT_EQ(playback.points[1].figure, "C(1.2 V)");
  EXPECT_EQ(playback.points[2].figure, "Q(0 to 1.2 V)");
  EXPECT_NEAR(playback.points[0].kit / 2e-15, 1, 1e-12);
  EXPECT_NEAR(playback.points[1].kit / 1e-15, 1, 1e-12);
  EXPECT_NEAR(playback.points[2].kit / 1.8e-15, 1, 1e-12);
  EXPECT_EQ(playback.worst, 0);
}

// The kit at 1 fF. Worst at C(0 V): -3 % there and +1 % elsewhere, so Q is (0.99 + 119 x 1.01)/120 = 1.0098333 times
// the kit's. Worst at Q: +1 % at 0 V, -1 % at the rail and +4 % between, so Q is (1.025 + 1.015 + 118 x 1.04)/120 =
// 1.0396667 times the kit's.
TEST(DriveJunction, WorstOfUnequalErrorsInBothOrders) {
  const auto geometry = geometry_of("sg13_lv_nmos", 740e-9, 130e-9, 1);
  const auto kit = drain_curve([](double) { return 1e-15; });

  const auto at_zero = drive::compare_junction(
      geometry, kit, scaled(kit, [](double bias) { return at(bias, 0) ? 0.97 : 1.01; }), 1.2);
  EXPECT_NEAR(at_zero.points[0].error, -0.03, 1e-12);
  EXPECT_NEAR(at_zero.points[1].error, 0.01, 1e-12);
  EXPECT_NEAR(at_zero.points[2].error, 121.18 / 120 - 1, 1e-12);
  EXPECT_NEAR(at_zero.worst, 0.03, 1e-12);

  const auto at_charge = drive::compare_junction(
      geometry, kit, scaled(kit, [](double bias) { return at(bias, 0) ? 1.01 : at(bias, 1.2) ? 0.99 : 1.04; }), 1.2);
  EXPECT_NEAR(at_charge.points[0].error, 0.01, 1e-12);
  EXPECT_NEAR(at_charge.points[1].error, -0.01, 1e-12);
  EXPECT_NEAR(at_charge.points[2].error, 124.76 / 120 - 1, 1e-12);
  EXPECT_NEAR(at_charge.worst, 124.76 / 120 - 1, 1e-12);
}

TEST(DriveJunction, NonPositiveFiguresAndOtherBiasesFail) {
  const auto geometry = geometry_of("sg13_lv_nmos", 740e-9, 130e-9, 1);
  const auto good = drain_curve([](double) { return 1e-15; });
  expect_failure(
      [&] { drive::compare_junction(geometry, drain_curve([](double b) { return at(b, 0) ? 0 : 1e-15; }), good, 1.2); },
      "lv_n_w740_l130_ng1: the drain junction's C(0 V) is not positive");
  expect_failure(
      [&] {
        drive::compare_junction(geometry, drain_curve([](double b) { return at(b, 1.2) ? -1e-15 : 1e-15; }), good, 1.2);
      },
      "the drain junction's C(1.2 V) is not positive");
  expect_failure(
      [&] {
        const auto dipped = drain_curve([](double b) { return at(b, 0) || at(b, 1.2) ? 1e-15 : -1e-15; });
        drive::compare_junction(geometry, dipped, good, 1.2);
      },
      "the drain junction's Q(0 to 1.2 V) is not positive");
  expect_failure(
      [&] { drive::compare_junction(geometry, good, drain_curve([](double b) { return at(b, 0) ? 0 : 1e-15; }), 1.2); },
      "the drain junction's C(0 V) is not positive");

  auto shifted = good;
  for (auto& bias : shifted.reverse) bias += 1e-3;
  expect_failure([&] { drive::compare_junction(geometry, good, shifted, 1.2); }, "the junction curves have other biases");
  auto shorter = good;
  for (auto* values : {&shorter.reverse, &shorter.drain, &shorter.source}) values->pop_back();
  expect_failure([&] { drive::compare_junction(geometry, shorter, good, 1.2); }, "other biases");
  expect_failure([&] { drive::compare_junction(geometry, shorter, shorter, 1.2); }, "is not a bias of the grid");
}

TEST(DriveJunctionTable, MarksAGeometryJustPastTheLimit) {
  auto small = geometry_of("sg13_lv_nmos", 740e-9, 130e-9, 1);
  small.drain = {2.516e-13, 2.16e-6};
  auto large = geometry_of("sg13_lv_pmos", 1120e-9, 130e-9, 1);
  large.drain = {3.808e-13, 2.92e-6};
  const auto kit = drain_curve([](double) { return 1e-15; });
  const auto past = drive::compare_junction(small, kit, scaled(kit, [](double b) { return at(b, 0) ? 1.05001 : 1; }), 1.2);
  const auto inside =
      drive::compare_junction(large, kit, scaled(kit, [](double b) { return at(b, 1.2) ? 0.95001 : 1; }), 1.2);
  const auto text = drive::junction_table_text({past, inside}, 5);
  EXPECT_NE(text.find("| Geometry | Card | ad (um^2), pd (um) | C(0 V) | C(1.2 V) | Q(0 to 1.2 V) | Worst |"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("| lv_n_w740_l130_ng1 | sg13_lv_nmos | 0.2516, 2.16 | 1 fF, +5.00 % | 1 fF, +0.00 % | 1.2 fC, "),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("5.00 % (misses) |"), std::string::npos) << text;
  EXPECT_EQ(text.find("(misses)"), text.rfind("(misses)")) << text;
  EXPECT_NE(text.find("| lv_p_w1120_l130_ng1 | sg13_lv_pmos | 0.3808, 2.92 | 1 fF, +0.00 % | 1 fF, -5.00 % |"),
            std::string::npos)
      << text;
  EXPECT_LT(text.find("(misses)"), text.find("lv_p_w1120")) << text;
  EXPECT_THROW(drive::junction_table_text({}, 5), drive::DriveError);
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
  EXPECT_DOUBLE_EQ(geometries[1].drain.area, 5.624e-13);
  EXPECT_DOUBLE_EQ(geometries[1].source.area, 7.844e-13);
  EXPECT_DOUBLE_EQ(geometries[1].drain.perimeter, 4.48e-6);
  EXPECT_DOUBLE_EQ(geometries[1].source.perimeter, 6.56e-6);
  EXPECT_DOUBLE_EQ(geometries[3].drain.area, 3.808e-13);
  EXPECT_DOUBLE_EQ(geometries[3].source.perimeter, 2.92e-6);
}

// The tolerance between two lines of one geometry is 1e-9 relative: cell_i's ad is 1.2e-10 off cell_f's, cell_j's
// 1.2e-9.
TEST(DriveGeometries, JunctionsMissingNonPositiveOrOtherInOneGeometryFail) {
  const auto paths = case_kit("pdk_junctions");
  expect_failure([&] { drive::geometries(paths, {"cell_e"}); }, "cell_e/XN0 gives no ad");
  expect_failure([&] { drive::geometries(paths, {"cell_k"}); }, "cell_k/XN0: ad, as, pd and ps must be positive");
  expect_failure([&] { drive::geometries(paths, {"cell_f", "cell_g"}); },
                 "cell_g/XN0: geometry lv_n_w740_l130_ng1 has other junctions than in cell_f");
  expect_failure([&] { drive::geometries(paths, {"cell_g", "cell_f"}); },
                 "cell_f/XN0: geometry lv_n_w740_l130_ng1 has other junctions than in cell_g");
  expect_failure([&] { drive::geometries(paths, {"cell_f", "cell_h"}); }, "cell_h/XN0: geometry lv_n_w740_l130_ng1");
  expect_failure([&] { drive::geometries(paths, {"cell_f", "cell_j"}); }, "cell_j/XN0: geometry lv_n_w740_l130_ng1");
  const auto within = drive::geometries(paths, {"cell_f", "cell_i"});
  ASSERT_EQ(within.size(), 1u);
  EXPECT_EQ(within[0].cells, (std::vector<std::string>{"cell_f", "cell_i"}));
  EXPECT_DOUBLE_EQ(within[0].drain.area, 2.516e-13);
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
  const auto expect_refusal = [&](const std::vector<std::string>& held, const std::vector<std::string>& junctions,
                                   const std::string& fragment) {
    std::ostringstream out, errors;
    EXPECT_EQ(drive::run_bench("cards.lib", "eracm.osdi", held, junctions, out, errors), 1) << fragment;
    EXPECT_EQ(out.str(), "") << fragment;
    EXPECT_NE(errors.str().find(fragment), std::string::npos) << errors.str();
  };
  unsetenv("SIGNOFF_DIR");
  setenv("SIGNOFF_HEADER", header.c_str(), 1);
  const std::vector<std::string> one = {"lv_n_w740_l130_ng1"};
  expect_refusal(one, one, "SIGNOFF_DIR and SIGNOFF_HEADER must be set");
  setenv("SIGNOFF_DIR", folder.c_str(), 1);
  setenv("SIGNOFF_HEADER", (folder / "missing.lib").c_str(), 1);
  expect_refusal(one, one, "model header is missing");
  setenv("SIGNOFF_HEADER", header.c_str(), 1);
  setenv("SIGNOFF_CORNER", "typ", 1);
  setenv("SIGNOFF_VDD", "1.2", 1);
  setenv("SIGNOFF_TEMP", "25", 1);
  expect_refusal({}, one, "no geometry is held");
  expect_refusal(one, {}, "no geometry's junction is held");
  expect_refusal({"lv_n_w740_l130_ng1", "lv_n_w741_l130_ng1"}, one, "geometry lv_n_w741_l130_ng1 of --held is not one of");
  expect_refusal(one, {"lv_n_w740_l130_ng1", "lv_n_w741_l130_ng1"},
                 "geometry lv_n_w741_l130_ng1 of --held-junctions is not one of");
  setenv("SIGNOFF_CORNER", "nokit", 1);
  expect_refusal(one, one, "nokit");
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
