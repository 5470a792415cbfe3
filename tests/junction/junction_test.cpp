#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "junction/junction.h"
#include "kit/kit.h"

namespace {

namespace junction = eracm::junction;
namespace kit = eracm::kit;
namespace fs = std::filesystem;

const fs::path cases = fs::path(ERACM_SOURCE_DIR) / "tests" / "cases" / "junction";

std::string case_text(const std::string& name) {
  std::ifstream stream(cases / name);
  std::ostringstream text;
  text << stream.rdbuf();
  if (text.str().empty()) throw std::runtime_error("missing test case " + name);
  return text.str();
}

fs::path scratch(const std::string& name) {
  const auto folder = fs::path(ERACM_BINARY_DIR) / "scratch" / "junction" / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

void expect_failure(const std::function<void()>& call, const std::string& fragment) {
  try {
    call();
    ADD_FAILURE() << "no error for " << fragment;
  } catch (const std::exception& error) {
    EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
  }
}

// The grid of the case tables
const std::vector<double> case_grid = {-0.02, -0.01, 0, 0.01, 0.02};

// BIAS GRID
TEST(JunctionBiases, FromTheForwardSpanToTheRailInTenMillivoltSteps) {
  const auto biases = junction::reverse_biases(1.2);
  ASSERT_EQ(biases.size(), 151u);
  EXPECT_DOUBLE_EQ(biases.front(), -0.3);
  EXPECT_DOUBLE_EQ(biases.back(), 1.2);
  EXPECT_EQ(biases[30], 0);
  EXPECT_DOUBLE_EQ(biases[31], 0.01);
  EXPECT_DOUBLE_EQ(biases[149], 1.19);

  const auto low = junction::reverse_biases(0.01);
  ASSERT_EQ(low.size(), 32u);
  EXPECT_DOUBLE_EQ(low.back(), 0.01);
}

// The rail may be off a whole count of steps by 1e-9 V.
TEST(JunctionBiases, ARailBetweenStepsFails) {
  EXPECT_EQ(junction::reverse_biases(1.2 + 5e-10).size(), 151u);
  expect_failure([] { junction::reverse_biases(1.2 + 2e-9); }, "is not a whole count of 0.01 V steps");
  expect_failure([] { junction::reverse_biases(1.205); }, "the rail 1.205 V is not a whole count");
  expect_failure([] { junction::reverse_biases(1.195); }, "the rail 1.195 V");
  expect_failure([] { junction::reverse_biases(0); }, "the rail 0 V");
  expect_failure([] { junction::reverse_biases(-1.2); }, "the rail -1.2 V");
}

// GEOMETRY
TEST(JunctionGeometry, DeviceTypeFromTheName) {
  EXPECT_EQ(junction::device_type("sg13_lv_nmos"), 1);
  EXPECT_EQ(junction::device_type("sg13_lv_pmos"), -1);
  expect_failure([] { junction::device_type("nokit_xmos"); }, "device nokit_xmos is neither an nmos nor a pmos");
  expect_failure([] { junction::device_type("mos"); }, "device mos");
}

TEST(JunctionGeometry, InstanceTextGivesEachSideItsOwnValues) {
  junction::Device device;
  device.device = "sg13_lv_nmos";
  device.width = 2.96e-6;
  device.length = 130e-9;
  device.fingers = 4;
  device.drain = {5.624e-13, 4.48e-6};
  device.source = {7.844e-13, 6.56e-6};
  EXPECT_EQ(junction::instance_text(device),
            " w=2.96e-06 l=1.3e-07 ng=4 ad=5.624e-13 as=7.844e-13 pd=4.48e-06 ps=6.56e-06");
}

// The kit's most frequent single-finger nmos line is w = 740 nm, l = 130 nm with ad = 740 nm x 340 nm and
// pd = 2 (740 + 340) nm.
TEST(JunctionGeometry, FitDeviceOfTheKitNetlist) {
  const auto paths = kit::Paths::from_environment();
  const auto device = junction::fit_device(paths, "sg13_lv_nmos");
  EXPECT_EQ(device.device, "sg13_lv_nmos");
  EXPECT_NEAR(device.width, 740e-9, 1e-15);
  EXPECT_NEAR(device.length, 130e-9, 1e-15);
  EXPECT_EQ(device.fingers, 1);
  EXPECT_NEAR(device.drain.area / 2.516e-13, 1, 1e-12);
  EXPECT_NEAR(device.drain.perimeter / 2.16e-6, 1, 1e-12);
  EXPECT_NEAR(device.source.area / 2.516e-13, 1, 1e-12);
  EXPECT_NEAR(device.source.perimeter / 4.32e-6, 1, 1e-12);
  EXPECT_NEAR(device.drain.area, 740e-9 * 340e-9, 1e-24);
  EXPECT_NEAR(device.drain.perimeter, 2 * (740e-9 + 340e-9), 1e-15);

  expect_failure([&] { junction::fit_device(paths, "nmos_rvt"); }, "card nmos_rvt has no planar test device");
}

// CURVES
TEST(JunctionCurve, ReadsAGoodTableOntoTheGrid) {
  const auto curve = junction::parse_curve(case_text("curve.txt"), "junction_case", case_grid);
  ASSERT_EQ(curve.reverse.size(), 5u);
  EXPECT_EQ(curve.reverse, case_grid);
  EXPECT_DOUBLE_EQ(curve.drain[3], 6.8e-16);
  EXPECT_DOUBLE_EQ(curve.source[3], 9e-16);
  EXPECT_DOUBLE_EQ(curve.drain[0], 7.1e-16);
  EXPECT_DOUBLE_EQ(curve.source[4], 8.9e-16);

  const auto near = junction::parse_curve(case_text("curve_near_grid.txt"), "junction_case", case_grid);
  EXPECT_EQ(near.reverse.back(), 0.02);
}

TEST(JunctionCurve, GarbledMissingShortOffGridOrZeroTablesFail) {
  const auto parse = [](const std::string& name) { junction::parse_curve(case_text(name), "junction_case", case_grid); };
  expect_failure([&] { parse("curve_garbled.txt"); }, "junction_case");
  expect_failure([&] { parse("curve_missing_column.txt"); }, "cjs");
  expect_failure([&] { parse("curve_short.txt"); }, "junction_case: 3 biases, expected 5");
  expect_failure([&] { parse("curve_off_grid.txt"); }, "junction_case: row 5 is at 0.020000002 V, expected 0.02 V");
  expect_failure([&] { parse("curve_zero.txt"); }, "junction_case: a junction capacitance at 0 V is not positive");
  expect_failure([&] { junction::parse_curve("", "junction_case", case_grid); }, "junction_case");

  const auto folder = scratch("read");
  fs::copy_file(cases / "curve.txt", folder / "junction.txt");
  EXPECT_DOUBLE_EQ(junction::read_curve(folder, "junction_case", case_grid).drain[1], 7e-16);
  fs::remove(folder / "junction.txt");
  expect_failure([&] { junction::read_curve(folder, "junction_case", case_grid); }, "junction.txt is missing");
}

// CAPACITANCE AND CHARGE
// A curve whose values all differ and whose steps are not all alike:
//   reverse  -0.02  -0.01  0     0.01  0.03  0.06
//   C (fF)    7      6     5     4.5   3     2.5
// Q(0.06) = 0.01 (5 + 4.5)/2 + 0.02 (4.5 + 3)/2 + 0.03 (3 + 2.5)/2 fF V = 0.0475 + 0.075 + 0.0825 = 0.205 fC, and
// Q(-0.02) = -(0.01 (7 + 6)/2 + 0.01 (6 + 5)/2) = -0.12 fC.
const std::vector<double> hand_reverse = {-0.02, -0.01, 0, 0.01, 0.03, 0.06};
const std::vector<double> hand_capacitance = {7e-15, 6e-15, 5e-15, 4.5e-15, 3e-15, 2.5e-15};

TEST(JunctionCharge, TrapezoidAgainstAHandCalculation) {
  EXPECT_NEAR(junction::charge_to(hand_reverse, hand_capacitance, 0.06) / 0.205e-15, 1, 1e-12);
  EXPECT_NEAR(junction::charge_to(hand_reverse, hand_capacitance, 0.03) / 0.1225e-15, 1, 1e-12);
  EXPECT_NEAR(junction::charge_to(hand_reverse, hand_capacitance, 0.01) / 0.0475e-15, 1, 1e-12);
  EXPECT_NEAR(junction::charge_to(hand_reverse, hand_capacitance, -0.02) / -0.12e-15, 1, 1e-12);
  EXPECT_LT(junction::charge_to(hand_reverse, hand_capacitance, -0.01), 0);
  EXPECT_NEAR(junction::charge_to(hand_reverse, hand_capacitance, -0.01) / -0.055e-15, 1, 1e-12);
  EXPECT_EQ(junction::charge_to(hand_reverse, hand_capacitance, 0), 0);
}

TEST(JunctionCharge, OffTheGridOrWithoutZeroFails) {
  EXPECT_DOUBLE_EQ(junction::capacitance_at(hand_reverse, hand_capacitance, 0.03), 3e-15);
  EXPECT_DOUBLE_EQ(junction::capacitance_at(hand_reverse, hand_capacitance, 0.06), 2.5e-15);
  EXPECT_DOUBLE_EQ(junction::capacitance_at(hand_reverse, hand_capacitance, 0.03 + 5e-10), 3e-15);
  expect_failure([] { junction::capacitance_at(hand_reverse, hand_capacitance, 0.03 + 2e-9); }, "is not a bias of the grid");
  expect_failure([] { junction::capacitance_at(hand_reverse, hand_capacitance, 0.02); }, "0.02 V is not a bias of the grid");
  expect_failure([] { junction::capacitance_at(hand_reverse, hand_capacitance, 0.07); }, "0.07 V");
  expect_failure([] { junction::charge_to(hand_reverse, hand_capacitance, 0.045); }, "0.045 V is not a bias of the grid");
  expect_failure([] { junction::charge_to(hand_reverse, hand_capacitance, 0.06 + 2e-9); }, "is not a bias of the grid");

  const std::vector<double> without_zero = {0.01, 0.03, 0.06};
  const std::vector<double> three = {4.5e-15, 3e-15, 2.5e-15};
  expect_failure([&] { junction::charge_to(without_zero, three, 0.06); }, "0 V is not a bias of the grid");
  expect_failure([&] { junction::charge_to(hand_reverse, three, 0.06); }, "differ in count");
  expect_failure([&] { junction::capacitance_at(hand_reverse, three, 0.01); }, "differ in count");
}

}  // namespace
