#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <algorithm>
#include <functional>
#include <limits>
#include <optional>
#include <sstream>
#include <tuple>

#include "gmid/gmid.h"
#include "support.h"

namespace {

namespace gmid = eracm::gmid;
using gmid::GmidError;

const std::filesystem::path cases = std::filesystem::path(ERACM_SOURCE_DIR) / "tests" / "cases" / "gmid";

std::string read(const std::filesystem::path& file) {
  std::ifstream stream(file, std::ios::binary);
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const GmidError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no GmidError";
  return "";
}

void expect_names(const std::string& message, const std::vector<std::string>& parts) {
  for (const auto& part : parts) EXPECT_NE(message.find(part), std::string::npos) << message << " lacks " << part;
}

// THE SMALL TABLE
// The values of tests/cases/gmid/small.csv, [V_DS][i_f], with i_f 0.1, 1, 10 and V_DS 0.1, 0.4, 0.7 V.
const double levels[3] = {0.1, 1, 10};
const double drains[3] = {0.1, 0.4, 0.7};
const double gmid_bsimcmg[3][3] = {{30, 20, 8}, {28, 17, 6}, {27, 15, 5}};
const double gmid_eracm[3][3] = {{29, 19, 7.5}, {27, 16.5, 5.5}, {26, 14, 4.5}};
const double gmid_universal[3][3] = {{25, 18, 9}, {24, 17.5, 8.5}, {23, 17, 8}};
const double id_bsimcmg[3][3] = {{1e-8, 1e-7, 1e-6}, {2e-8, 1.5e-7, 2e-6}, {3e-8, 1.8e-7, 2.5e-6}};
const double id_universal[3][3] = {{4e-8, 4e-7, 4e-6}, {4.1e-8, 4.2e-7, 4.3e-6}, {4.4e-8, 4.5e-7, 4.6e-6}};

// Bilinear in (ln i_f, V_DS), written out from the four corners of the cell. A current goes in its logarithm along
// i_f and as it is along V_DS: the two values at the cell's drain points are a^(1-t) b^t.
double bilinear(const double values[3][3], double level, double vds, bool current) {
  const int i = level <= levels[1] ? 0 : 1;
  const int j = vds <= drains[1] ? 0 : 1;
  const double t = std::log(level / levels[i]) / std::log(levels[i + 1] / levels[i]);
  const double u = (vds - drains[j]) / (drains[j + 1] - drains[j]);
  if (current) {
    const double low = std::pow(values[j][i], 1 - t) * std::pow(values[j][i + 1], t);
    const double high = std::pow(values[j + 1][i], 1 - t) * std::pow(values[j + 1][i + 1], t);
    return (1 - u) * low + u * high;
  }
  return (1 - t) * (1 - u) * values[j][i] + t * (1 - u) * values[j][i + 1] + (1 - t) * u * values[j + 1][i] +
         t * u * values[j + 1][i + 1];
}

double x_of(double level) {
  const double q = std::sqrt(1 + level) - 1;
  return q - 1 + std::log(q);
}

// INTERPOLATION
// Off the grid on both axes in the first cell, in the last interval of each axis alone, and in the last cell.
TEST(GmidLookUp, OffTheGridAndInTheLastIntervals) {
  const auto table = gmid::read_table(cases / "small.csv");
  const std::vector<std::pair<double, double>> points = {{0.3, 0.25}, {4, 0.2}, {0.5, 0.6}, {5, 0.55}};
  for (const auto& [level, vds] : points) {
    const auto row = gmid::look_up(table, level, vds);
    const std::string where = "i_f " + std::to_string(level) + ", V_DS " + std::to_string(vds);
    EXPECT_NEAR(row.gmid_kit, bilinear(gmid_bsimcmg, level, vds, false), 1e-12) << where;
    EXPECT_NEAR(row.gmid_eracm, bilinear(gmid_eracm, level, vds, false), 1e-12) << where;
    EXPECT_NEAR(row.gmid_universal, bilinear(gmid_universal, level, vds, false), 1e-12) << where;
    EXPECT_NEAR(row.id_kit / bilinear(id_bsimcmg, level, vds, true), 1, 1e-12) << where;
    EXPECT_NEAR(row.id_universal / bilinear(id_universal, level, vds, true), 1, 1e-12) << where;
    EXPECT_NEAR(row.vg, 0.3 + 0.026 * x_of(level), 1e-12) << where;
  }
}

// At i_f = 5, V_DS = 0.55 V, from the corners 17, 6, 15, 5 with weights ln 5/ln 10 and 0.5. The current there, from
// 1.5e-7, 2e-6, 1.8e-7 and 2.5e-6: 0.5 (1.5e-7^(1-t) 2e-6^t + 1.8e-7^(1-t) 2.5e-6^t) = 1.02467e-6 A, where the
// logarithm along both axes gives 1.01900e-6 A.
TEST(GmidLookUp, OnePointComputedInTheTest) {
  const auto table = gmid::read_table(cases / "small.csv");
  const double t = std::log(5.0) / std::log(10.0);
  const double expected = 0.5 * (17 + t * (6 - 17)) + 0.5 * (15 + t * (5 - 15));
  EXPECT_NEAR(gmid::look_up(table, 5, 0.55).gmid_kit, expected, 1e-12);
  EXPECT_NEAR(expected, 8.66081, 1e-5);
  EXPECT_NEAR(gmid::look_up(table, 5, 0.55).id_kit / 1.02467e-6, 1, 1e-5);
}

TEST(GmidLookUp, CornersAreTheTableValues) {
  const auto table = gmid::read_table(cases / "small.csv");
  EXPECT_DOUBLE_EQ(gmid::look_up(table, 0.1, 0.1).gmid_kit, 30);
  EXPECT_DOUBLE_EQ(gmid::look_up(table, 10, 0.1).gmid_kit, 8);
  EXPECT_DOUBLE_EQ(gmid::look_up(table, 0.1, 0.7).gmid_kit, 27);
  EXPECT_DOUBLE_EQ(gmid::look_up(table, 10, 0.7).gmid_kit, 5);
  EXPECT_NEAR(gmid::look_up(table, 10, 0.7).id_kit, 2.5e-6, 1e-18);
}

TEST(GmidLookUp, JustPastEachEdgeFails) {
  const auto table = gmid::read_table(cases / "small.csv");
  const double hair = 1e-12;
  expect_names(error_of([&] { gmid::look_up(table, 0.1 * (1 - hair), 0.4); }), {"i_f", "0.1 to 10", "small.csv"});
  expect_names(error_of([&] { gmid::look_up(table, 10 * (1 + hair), 0.4); }), {"i_f", "0.1 to 10"});
  expect_names(error_of([&] { gmid::look_up(table, 1, 0.1 - hair); }), {"V_DS", "0.1 to 0.7"});
  expect_names(error_of([&] { gmid::look_up(table, 1, 0.7 + hair); }), {"V_DS", "0.1 to 0.7"});
  EXPECT_THROW(gmid::look_up(table, std::numeric_limits<double>::quiet_NaN(), 0.4), GmidError);
}

// INVERSE
// At V_DS = 0.55 V the column is 27.5, 16 and 5.5 1/V. 20 1/V lies in the first interval at weight 7.5/11.5.
TEST(GmidInverse, OnePointComputedInTheTest) {
  const auto table = gmid::read_table(cases / "small.csv");
  const double weight = (20 - 27.5) / (16 - 27.5);
  const double level = 0.1 * std::pow(10.0, weight);
  const auto row = gmid::inverse(table, 20, 0.55);
  EXPECT_NEAR(row.level / level, 1, 1e-12);
  EXPECT_NEAR(row.level, 0.44893, 1e-5);
  EXPECT_NEAR(row.gmid_kit, 20, 1e-12);
  EXPECT_NEAR(row.vg, 0.3 + 0.026 * x_of(level), 1e-12);
  EXPECT_NEAR(row.id_kit / bilinear(id_bsimcmg, level, 0.55, true), 1, 1e-12);
}

TEST(GmidInverse, TargetOutsideTheColumnFails) {
  const auto table = gmid::read_table(cases / "small.csv");
  expect_names(error_of([&] { gmid::inverse(table, 27.6, 0.55); }), {"outside", "5.5 to 27.5"});
  expect_names(error_of([&] { gmid::inverse(table, 5.4, 0.55); }), {"outside", "5.5 to 27.5"});
  EXPECT_NEAR(gmid::inverse(table, 27.5, 0.55).level, 0.1, 1e-15);
  EXPECT_NEAR(gmid::inverse(table, 5.5, 0.55).level, 10, 1e-12);
  expect_names(error_of([&] { gmid::inverse(table, 20, 0.75); }), {"V_DS", "0.1 to 0.7"});
}

// At V_DS = 0.4 V the column is 28, 31, 6: 29.5 is reached twice, 10 once.
TEST(GmidInverse, TargetReachedTwiceFails) {
  const auto table = gmid::read_table(cases / "not_monotonic.csv");
  expect_names(error_of([&] { gmid::inverse(table, 29.5, 0.4); }), {"not monotonic", "V_DS = 0.4"});
  const double weight = (10.0 - 31) / (6.0 - 31);
  EXPECT_NEAR(gmid::inverse(table, 10, 0.4).level, std::pow(10.0, weight), 1e-12);
}

// READER
TEST(GmidReader, SmallTable) {
  const auto table = gmid::read_table(cases / "small.csv");
  EXPECT_EQ(table.levels, std::vector<double>({0.1, 1, 10}));
  EXPECT_EQ(table.drains, std::vector<double>({0.1, 0.4, 0.7}));
  ASSERT_EQ(table.rows.size(), 9u);
  EXPECT_EQ(table.at(2, 1).gmid_eracm, 5.5);
  EXPECT_EQ(table.at(1, 2).id_kit, 1.8e-7);
}

TEST(GmidReader, GarbledRowFails) {
  expect_names(error_of([] { gmid::read_table(cases / "garbled_row.csv"); }), {"garbled_row.csv", "line 7"});
}

TEST(GmidReader, MissingRowFails) {
  expect_names(error_of([] { gmid::read_table(cases / "missing_row.csv"); }),
               {"missing_row.csv", "line 8", "i_f = 10, V_DS = 0.4"});
}

TEST(GmidReader, RepeatedRowFails) {
  expect_names(error_of([] { gmid::read_table(cases / "repeated_row.csv"); }), {"repeated_row.csv", "line 8"});
}

TEST(GmidReader, LastRowMissingFails) {
  const std::string text = read(cases / "small.csv");
  const std::string shorter = text.substr(0, text.rfind("10,0.7"));
  expect_names(error_of([&] { gmid::parse_table(shorter, "short"); }), {"short, line 11", "i_f = 10, V_DS = 0.7"});
}

TEST(GmidReader, MissingColumnFails) {
  expect_names(error_of([] { gmid::read_table(cases / "missing_column.csv"); }),
               {"missing_column.csv", "line 2", "gmid_eracm"});
}

TEST(GmidReader, NotFiniteFails) {
  expect_names(error_of([] { gmid::read_table(cases / "not_finite.csv"); }),
               {"not_finite.csv", "line 9", "id_bsimcmg"});
}

TEST(GmidReader, MissingFileFails) {
  expect_names(error_of([] { gmid::read_table(cases / "absent.csv"); }), {"absent.csv"});
}

TEST(GmidReader, WrittenTableReadsBack) {
  const auto table = gmid::read_table(cases / "small.csv");
  const gmid::Origin origin{"nmos_rvt", "R_n.param", gmid_test::extracted_of(3.8e-7, 1.016, 1.013, 0.324),
                            "nfin = 1, l = 20 nm"};
  const std::string text = gmid::table_text(table, origin, {"tt", 0.7, 25, {}}, "eracm gmid-tables");
  const std::string first_line =
      "# Generated by `eracm gmid-tables` from the BSIM-CMG card nmos_rvt and R_n.param. Do not edit.\n";
  EXPECT_EQ(text.rfind(first_line, 0), 0u);
  EXPECT_NE(text.find("# l = 20 nm, 25 C."), std::string::npos) << text;
  const std::string hot = gmid::table_text(table, origin, {"ss", 0.63, 100, {}}, "eracm gmid-tables --corner ss");
  EXPECT_NE(hot.find("# l = 20 nm, 100 C."), std::string::npos) << hot;
  const auto again = gmid::parse_table(text, "written");
  ASSERT_EQ(again.rows.size(), table.rows.size());
  for (std::size_t k = 0; k < table.rows.size(); ++k) {
    EXPECT_EQ(again.rows[k].vg, table.rows[k].vg);
    EXPECT_EQ(again.rows[k].id_eracm, table.rows[k].id_eracm);
  }
  EXPECT_EQ(again.kit, eracm::kit::Kit::asap7);

  // An SG13G2 table names its columns after PSP and its test device in the header, and reads back as SG13G2's.
  auto planar = table;
  planar.kit = eracm::kit::Kit::sg13g2;
  const gmid::Origin device{"sg13_lv_nmos", "lv_n.param", origin.extracted, "w = 740 nm, l = 130 nm, ng = 1"};
  eracm::kit::Corner typ{"typ", 1.2, 25, {}, eracm::kit::Kit::sg13g2};
  const std::string psp = gmid::table_text(planar, device, typ, "eracm gmid-tables --kit sg13g2");
  EXPECT_NE(psp.find("from the PSP 103 card sg13_lv_nmos"), std::string::npos) << psp;
  EXPECT_NE(psp.find("# w = 740 nm, l = 130 nm, ng = 1, 25 C."), std::string::npos) << psp;
  EXPECT_NE(psp.find("\nif,vds,vg,gmid_psp,gmid_eracm,gmid_universal,id_psp,id_eracm,id_universal\n"), std::string::npos);
  const auto read_back = gmid::parse_table(psp, "psp");
  EXPECT_EQ(read_back.kit, eracm::kit::Kit::sg13g2);
  EXPECT_EQ(read_back.rows.at(3).gmid_kit, table.rows.at(3).gmid_kit);

  // A header with the columns of both kits is refused.
  std::string mixed = text;
  mixed.replace(mixed.find(",id_bsimcmg,"), 12, ",id_psp,");
  EXPECT_THROW(gmid::parse_table(mixed, "mixed"), gmid::GmidError);
}

// UNIVERSAL COLUMN AND V_G MAPPING
// phi_t = k T/q at 25 C, with the CODATA 2010 constants that the model and the Verilog-A use
const double phit = 1.3806488e-23 * 298.15 / 1.602176565e-19;

// At i_f = 3, 1 + sqrt(1 + i_f) = 3, so gm/I_D = 2/(3 n phi_t).
TEST(GmidUniversal, AtLevelThree) {
  const double n = 1.01334;
  EXPECT_NEAR(gmid::universal_gm_over_id(n, 3, phit) / (2 / (3 * n * phit)), 1, 1e-12);
  EXPECT_NEAR(gmid::universal_gm_over_id(n, 3, phit), 25.6062, 1e-4);
}

TEST(GmidMapping, GateAtLevelThreeIsTheThreshold) {
  const auto extracted = gmid_test::extracted_of(3.83009e-07, 1.01565, 1.01334, 0.324413);
  EXPECT_EQ(gmid::gate_voltage(extracted, 3, phit), 0.324413);
  EXPECT_NEAR(gmid::gate_voltage(extracted, 100, phit), 0.324413 + 1.01334 * phit * x_of(100), 1e-12);
}

// The plan of a table takes phi_t at the corner's temperature: at 100 C the V_G of i_f = 100 lies farther above
// V_T0 by the ratio of the temperatures.
TEST(GmidMapping, PlanAtTheCornersTemperature) {
  const auto extracted = gmid_test::extracted_of(3.83009e-07, 1.01565, 1.01334, 0.324413);
  const auto cool = gmid::table_plan(extracted, {"tt", 0.7, 25, {}});
  const auto hot = gmid::table_plan(extracted, {"ss", 0.63, 100, {}});
  ASSERT_EQ(cool.size(), hot.size());
  const std::size_t last = gmid::levels().size() - 1;
  EXPECT_NEAR((hot[last].vg - 0.324413) / (cool[last].vg - 0.324413), 373.15 / 298.15, 1e-12);
  EXPECT_EQ(cool[last].vd, 0.05);
  EXPECT_EQ(hot[last].vd, 0.045);
  EXPECT_EQ(hot.back().vd, 0.63);
}

// GRID
// The drain axis and the playback points are fractions of the rail: at 0.7 V the axis and points of the fixed
// 0.7 V design, to the last bit, and at every rail an axis that ends at the rail.
const std::vector<double> rails = {0.63, 0.7, 0.77, 1.2};

TEST(GmidGrid, Axes) {
  const auto& levels = gmid::levels();
  ASSERT_EQ(levels.size(), 51u);
  EXPECT_EQ(levels.front(), 1e-3);
  EXPECT_EQ(levels[10], 1e-2);
  EXPECT_EQ(levels.back(), 100);
  for (std::size_t k = 0; k < levels.size(); ++k) {
    EXPECT_NEAR(levels[k] / std::pow(10.0, -3 + 0.1 * k), 1, 5e-6) << k;
  }
  const auto drains = gmid::drain_voltages(0.7);
  EXPECT_EQ(drains, std::vector<double>({0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55,
                                         0.6, 0.65, 0.7}));
}

TEST(GmidGrid, DrainAxisAtEveryRail) {
  for (const double rail : rails) {
    const auto drains = gmid::drain_voltages(rail);
    ASSERT_EQ(drains.size(), 16u) << rail;
    EXPECT_EQ(drains.back(), rail) << rail;
    EXPECT_NEAR(drains.front(), rail / 14, 1e-9) << rail;
    EXPECT_NEAR(drains[1], rail * 1.5 / 14, 1e-9) << rail;
    EXPECT_NEAR(drains[3], rail * 2.5 / 14, 1e-9) << rail;
    EXPECT_TRUE(std::is_sorted(drains.begin(), drains.end())) << rail;
    for (std::size_t k = 4; k < drains.size(); ++k) EXPECT_NEAR(drains[k], rail * (k - 1) / 14, 1e-9) << rail;
  }
  EXPECT_THROW(gmid::drain_voltages(0), GmidError);
  EXPECT_THROW(gmid::drain_voltages(std::nan("")), GmidError);
}

TEST(GmidGrid, PlaybackPointsAtEveryRail) {
  const std::vector<double> fixed = {0.6875, 0.0625, 0.3125, 0.1375, 0.5625, 0.0875, 0.0625,
                                     0.1125, 0.225,  0.175,  0.6625, 0.4375, 0.6875, 0.0625};
  const auto at_tt = gmid::playback_points(0.7);
  ASSERT_EQ(at_tt.size(), fixed.size());
  for (std::size_t k = 0; k < fixed.size(); ++k) EXPECT_EQ(at_tt[k].vds, fixed[k]) << k;
  for (const double rail : rails) {
    const auto probes = gmid::playback_points(rail);
    ASSERT_EQ(probes.size(), fixed.size());
    for (std::size_t k = 0; k < fixed.size(); ++k) {
      EXPECT_EQ(probes[k].level, at_tt[k].level);
      EXPECT_NEAR(probes[k].vds, fixed[k] / 0.7 * rail, 1e-9) << rail << " " << k;
      EXPECT_LT(probes[k].vds, rail) << rail << " " << k;
    }
  }
  EXPECT_THROW(gmid::playback_points(-0.7), GmidError);
}

// PLAYBACK
// Every point is off the grid by at least a tenth of its interval on both axes, and some lie in the last interval of
// each axis, at every rail.
TEST(GmidPlayback, PointsAreOffTheGrid) {
  const auto& levels = gmid::levels();
  for (const double rail : rails) {
    const auto drains = gmid::drain_voltages(rail);
    int last_level = 0, last_drain = 0;
    for (const auto& probe : gmid::playback_points(rail)) {
      const auto i = std::upper_bound(levels.begin(), levels.end(), probe.level) - levels.begin();
      const auto j = std::upper_bound(drains.begin(), drains.end(), probe.vds) - drains.begin();
      ASSERT_GT(i, 0);
      ASSERT_LT(i, static_cast<long>(levels.size()));
      ASSERT_GT(j, 0);
      ASSERT_LT(j, static_cast<long>(drains.size()));
      const double t = std::log(probe.level / levels[i - 1]) / std::log(levels[i] / levels[i - 1]);
      const double u = (probe.vds - drains[j - 1]) / (drains[j] - drains[j - 1]);
      EXPECT_GT(t, 0.1) << probe.level;
      EXPECT_LT(t, 0.9) << probe.level;
      EXPECT_GT(u, 0.1) << rail << " " << probe.vds;
      EXPECT_LT(u, 0.9) << rail << " " << probe.vds;
      last_level += i == static_cast<long>(levels.size()) - 1;
      last_drain += j == static_cast<long>(drains.size()) - 1;
    }
    EXPECT_GE(last_level, 2) << rail;
    EXPECT_GE(last_drain, 2) << rail;
  }
}

gmid::Comparison comparison(double error) {
  gmid::Comparison result;
  result.error = error;
  return result;
}

TEST(GmidPlayback, WorstInBothOrders) {
  const std::vector<gmid::Comparison> rising = {comparison(0.005), comparison(-0.012)};
  const std::vector<gmid::Comparison> falling = {comparison(-0.012), comparison(0.005)};
  EXPECT_EQ(gmid::worst(rising).error, -0.012);
  EXPECT_EQ(gmid::worst(falling).error, -0.012);
  const std::vector<gmid::Comparison> positive_last = {comparison(-0.011), comparison(0.013)};
  const std::vector<gmid::Comparison> positive_first = {comparison(0.013), comparison(-0.011)};
  EXPECT_EQ(gmid::worst(positive_last).error, 0.013);
  EXPECT_EQ(gmid::worst(positive_first).error, 0.013);
}

// The worst current is taken on its own error, whatever the gm/I_D errors of the same probes.
gmid::Comparison current_comparison(double id_error, double error) {
  auto made = comparison(error);
  made.id_error = id_error;
  return made;
}

TEST(GmidPlayback, WorstCurrentInBothOrders) {
  const std::vector<gmid::Comparison> rising = {current_comparison(0.005, 0.02), current_comparison(-0.012, 0.001)};
  const std::vector<gmid::Comparison> falling = {current_comparison(-0.012, 0.001), current_comparison(0.005, 0.02)};
  EXPECT_EQ(gmid::worst_current(rising).id_error, -0.012);
  EXPECT_EQ(gmid::worst_current(falling).id_error, -0.012);
  EXPECT_EQ(gmid::worst(rising).error, 0.02);
  const std::vector<gmid::Comparison> positive_last = {current_comparison(-0.011, 0), current_comparison(0.013, 0)};
  const std::vector<gmid::Comparison> positive_first = {current_comparison(0.013, 0), current_comparison(-0.011, 0)};
  EXPECT_EQ(gmid::worst_current(positive_last).id_error, 0.013);
  EXPECT_EQ(gmid::worst_current(positive_first).id_error, 0.013);
}

TEST(GmidPlayback, NoComparisonOrNotFiniteFails) {
  EXPECT_THROW(gmid::worst({}), GmidError);
  const std::vector<gmid::Comparison> broken = {comparison(0.01), comparison(std::nan(""))};
  EXPECT_THROW(gmid::worst(broken), GmidError);
  EXPECT_THROW(gmid::worst_current({}), GmidError);
  const std::vector<gmid::Comparison> no_current = {current_comparison(0.01, 0), current_comparison(std::nan(""), 0)};
  EXPECT_THROW(gmid::worst_current(no_current), GmidError);
}

// The bench refuses a corner that the kit does not know and settings that differ from the kit's header of the
// corner (TT 0.7 V and 25 C, SS 0.63 V and 100 C), and fails without its tables. Each test has its own folder,
// since ctest may run them in parallel processes.
class GmidSignoff : public ::testing::Test {
 protected:
  void SetUp() override {
    for (const char* name : {"SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER"}) {
      const char* value = std::getenv(name);
      saved_.emplace_back(name, value ? std::optional<std::string>(value) : std::nullopt);
    }
    folder_ = std::filesystem::path(ERACM_BINARY_DIR) / "scratch" / "gmid_signoff" /
              ::testing::UnitTest::GetInstance()->current_test_info()->name();
    std::filesystem::remove_all(folder_);
    std::filesystem::create_directories(folder_ / "reports");
    std::ofstream(folder_ / "header.sp") << ".temp 25\n";
    setenv("SIGNOFF_DIR", folder_.c_str(), 1);
    setenv("SIGNOFF_HEADER", (folder_ / "header.sp").c_str(), 1);
    corner("tt", "0.7", "25");
  }
  void TearDown() override {
    for (const auto& [name, value] : saved_) {
      if (value) setenv(name.c_str(), value->c_str(), 1);
      else unsetenv(name.c_str());
    }
  }
  void corner(const char* name, const char* supply, const char* temperature) {
    setenv("SIGNOFF_CORNER", name, 1);
    setenv("SIGNOFF_VDD", supply, 1);
    setenv("SIGNOFF_TEMP", temperature, 1);
  }
  int run(std::string& errors, eracm::kit::Kit kit = eracm::kit::Kit::asap7) {
    std::ostringstream out, text;
    const int status = gmid::run_playback(folder_ / "reports", kit, out, text);
    EXPECT_EQ(out.str(), "");
    errors = text.str();
    return status;
  }
  std::filesystem::path folder_;

 private:
  std::vector<std::pair<std::string, std::optional<std::string>>> saved_;
};

TEST_F(GmidSignoff, UnknownCornerFails) {
  corner("nokit", "0.7", "25");
  std::string errors;
  EXPECT_EQ(run(errors), 1);
  expect_names(errors, {"SIGNOFF_CORNER", "nokit"});
}

TEST_F(GmidSignoff, MissingCornerFails) {
  unsetenv("SIGNOFF_CORNER");
  std::string errors;
  EXPECT_EQ(run(errors), 1);
  expect_names(errors, {"SIGNOFF_CORNER"});
}

TEST_F(GmidSignoff, SupplyThatDisagreesFails) {
  corner("tt", "0.77", "25");
  std::string errors;
  EXPECT_EQ(run(errors), 1);
  expect_names(errors, {"corner tt", "SIGNOFF_VDD 0.77 V", "gives 0.7 V"});
  EXPECT_EQ(errors.find(".csv"), std::string::npos);
}

TEST_F(GmidSignoff, TemperatureThatDisagreesFails) {
  corner("ss", "0.63", "25");
  std::string errors;
  EXPECT_EQ(run(errors), 1);
  expect_names(errors, {"corner ss", "SIGNOFF_TEMP 25 C", "100 C"});
}

// The settings must agree with the header to 1e-6: just past it fails on the setting, just inside it goes on and
// fails on the missing tables.
TEST_F(GmidSignoff, AgreementJustPastAndJustInside) {
  corner("tt", "0.700002", "25");
  std::string errors;
  EXPECT_EQ(run(errors), 1);
  expect_names(errors, {"SIGNOFF_VDD 0.700002 V"});
  corner("tt", "0.7000005", "24.9999995");
  EXPECT_EQ(run(errors), 1);
  EXPECT_EQ(errors.find("SIGNOFF_VDD"), std::string::npos) << errors;
  expect_names(errors, {"R_n.csv"});
}

TEST_F(GmidSignoff, MissingOrGarbledSettingFails) {
  corner("tt", "0.7V", "25");
  std::string errors;
  EXPECT_EQ(run(errors), 1);
  expect_names(errors, {"SIGNOFF_VDD", "0.7V"});
  corner("tt", "0.7", "");
  EXPECT_EQ(run(errors), 1);
  expect_names(errors, {"SIGNOFF_TEMP"});
  unsetenv("SIGNOFF_VDD");
  EXPECT_EQ(run(errors), 1);
  expect_names(errors, {"SIGNOFF_VDD"});
}

TEST_F(GmidSignoff, MissingTablesFail) {
  for (const auto& [name, supply, temperature] :
       {std::tuple{"tt", "0.7", "25"}, std::tuple{"ss", "0.63", "100"}, std::tuple{"ff", "0.77", "0"}}) {
    corner(name, supply, temperature);
    std::string errors;
    EXPECT_EQ(run(errors), 1);
    expect_names(errors, {"R_n.csv", "R_p.csv", "L_n.csv", "L_p.csv", "SL_n.csv", "SL_p.csv",
                          (std::filesystem::path("reports") / name / "gmid").string()});
  }
}

// The SG13G2 bench takes its typical corner at the supply and temperature of the standard cells' typical Liberty,
// and refuses the corners of ASAP7.
TEST_F(GmidSignoff, Sg13g2CornerAndTables) {
  corner("typ", "1.2", "25");
  std::string errors;
  EXPECT_EQ(run(errors, eracm::kit::Kit::sg13g2), 1);
  expect_names(errors, {"lv_n.csv", "lv_p.csv", (std::filesystem::path("reports") / "sg13g2" / "typ" / "gmid").string()});
  corner("tt", "0.7", "25");
  EXPECT_EQ(run(errors, eracm::kit::Kit::sg13g2), 1);
  expect_names(errors, {"SIGNOFF_CORNER", "unknown sg13g2 corner"});
  corner("typ", "1.2", "25");
  EXPECT_EQ(run(errors), 1);
  expect_names(errors, {"SIGNOFF_CORNER", "typ"});
  corner("typ", "1.08", "25");
  EXPECT_EQ(run(errors, eracm::kit::Kit::sg13g2), 1);
  expect_names(errors, {"SIGNOFF_VDD 1.08 V", "gives 1.2 V"});
}

// A table is played back only at the corner whose rail its drain axis ends at, so a TT table at SS fails before
// ngspice runs.
TEST(GmidPlayback, TableOfAnotherCornerFails) {
  const auto folder = std::filesystem::path(ERACM_BINARY_DIR) / "scratch" / "gmid_other_corner";
  std::filesystem::create_directories(folder);
  std::ofstream(folder / "header.sp") << ".temp 100\n";
  const auto paths = eracm::kit::Paths::from_environment();
  const auto table = gmid::read_table(std::filesystem::path(ERACM_SOURCE_DIR) / "reports" / "tt" / "gmid" / "R_n.csv");
  EXPECT_EQ(table.drains, gmid::drain_voltages(0.7));
  expect_names(error_of([&] {
                 gmid::play_back(table, paths, "nmos_rvt", {"ss", 0.63, 100, {}}, folder, folder / "header.sp");
               }),
               {"R_n.csv", "ends at 0.7 V", "corner ss at 0.63 V"});
  expect_names(error_of([&] {
                 gmid::play_back(gmid::read_table(cases / "small.csv"), paths, "nmos_rvt", {"tt", 0.7, 25, {}}, folder,
                                 folder / "header.sp");
               }),
               {"small.csv", "corner tt"});
}

// BSIM-CMG POINTS
const std::vector<gmid::Bias> plan = {{0.3, 0.1}, {0.35, 0.7}};

TEST(GmidPoints, SecondVisitIsKept) {
  const auto points = gmid::parse_points(read(cases / "points.txt"), "points", plan);
  ASSERT_EQ(points.size(), 2u);
  EXPECT_EQ(points[0].id, 1e-6);
  EXPECT_EQ(points[0].gm, 2e-5);
  EXPECT_EQ(points[1].id, 3e-6);
}

TEST(GmidPoints, OffThePlanFails) {
  const std::vector<gmid::Bias> other_gate = {{0.3, 0.1}, {0.36, 0.7}};
  const std::vector<gmid::Bias> other_drain = {{0.3, 0.1}, {0.35, 0.65}};
  const std::vector<gmid::Bias> longer = {{0.3, 0.1}, {0.35, 0.7}, {0.4, 0.7}};
  expect_names(error_of([&] { gmid::parse_points(read(cases / "points.txt"), "points", other_gate); }), {"row 3"});
  expect_names(error_of([&] { gmid::parse_points(read(cases / "points.txt"), "points", other_drain); }), {"row 3"});
  expect_names(error_of([&] { gmid::parse_points(read(cases / "points.txt"), "points", longer); }), {"4 rows"});
}

TEST(GmidPoints, NegativeGmOrGarbledTextFails) {
  expect_names(error_of([&] { gmid::parse_points(read(cases / "points_negative_gm.txt"), "points", plan); }),
               {"row 4", "positive"});
  EXPECT_THROW(gmid::parse_points("", "points", plan), GmidError);
  EXPECT_THROW(gmid::parse_points(" v-sweep vg vd id\n 0 0.3 0.1 1e-6\n", "points", plan), GmidError);
}

}  // namespace
