#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <optional>
#include <sstream>

#include "fit/detail.h"
#include "fit/fit.h"
#include "support.h"

namespace {

namespace fit = eracm::fit;
namespace model = eracm::model;

constexpr double nom = 0.7;
const double phit = model::thermal_voltage(25);
const eracm::kit::Corner tt{"tt", nom, 25, {}};

model::Parameters core_card(int type = 1) {
  model::Parameters parameters;
  parameters.type = type;
  parameters.is = 3.85e-7;
  parameters.n = 1.015;
  parameters.vt0 = 0.32;
  parameters.cox = 5e-17;
  return parameters;
}

template <typename Current, typename Ratio>
fit::Sweep shaped_sweep(double vg, Current current, Ratio ratio, double thermal = phit) {
  return eracm::fit_test::shaped_sweep(vg, 0.0, current, ratio, thermal);
}

using eracm::fit_test::reversed;

double logistic(double u) { return 1 / (1 + std::exp(-u)); }

// HAND CALCULATION
// At x = 0 the core gives i_f = 3, so I_F = 3 I_S and I_F/(phi_t g_ms) = (1 + sqrt(4))/2 = 1.5 exactly.
TEST(HandCalculation, CoreAtPinchOff) {
  const auto card = core_card();
  const double vg = 0.5;
  const double vp = (vg - card.vt0) / card.n;
  const double id = fit::normalised_current(card, tt, nom, vg, vp);
  EXPECT_NEAR(id / card.is, 3.0, 1e-7);  // i_r at V_D = 0.7 V is about 1e-8

  const double step = 1e-6;
  const double gms = -(fit::normalised_current(card, tt, nom, vg, vp + step) -
                       fit::normalised_current(card, tt, nom, vg, vp - step)) / (2 * step);
  EXPECT_NEAR(id / (phit * gms), 1.5, 1e-6);
  EXPECT_NEAR(gms, 2 * card.is / phit, 2 * card.is / phit * 1e-6);  // g_ms = 2 I_S/phi_t (sqrt(1 + i_f) - 1)
}

// CORE DEVICE
// The bracket is 1 mV wide, 0.039 in x, and the ratio and the current are interpolated linearly inside it. The
// curvature of i_f(x) near i_f = 3 leaves I_S about 3e-5 low, so the bound is 1e-4. n from g_ms/g_mg is exact but
// for the central differences and i_r at V_D = 0.7 V.
TEST(Extraction, RecoversTheCoreDevice) {
  const auto card = core_card();
  const auto sweeps = fit::model_sweeps(card, tt, fit::gate_voltages(nom));
  const auto result = fit::extract(sweeps, phit, "core", nom);

  EXPECT_EQ(result.crossings.size(), 23u);
  EXPECT_TRUE(result.left_out.empty());
  EXPECT_NEAR(result.is / card.is, 1, 1e-4);
  EXPECT_LT(result.spread, 1.0001);
  EXPECT_NEAR(result.n_ratio, card.n, 1e-6);
  EXPECT_NEAR(result.n_slope, card.n, 1e-5);
  EXPECT_NEAR(result.vt0, card.vt0, 1e-5);
  for (const auto& crossing : result.crossings) {
    EXPECT_NEAR(crossing.vs, (crossing.vg - card.vt0) / card.n, 1e-5) << crossing.vg;
  }

  // The core follows the universal curve, so the departure is 1 at every level.
  ASSERT_EQ(result.departures.size(), 4u);
  for (const auto& departure : result.departures) EXPECT_NEAR(departure.ratio, 1, 2e-3) << departure.level;
  RecordProperty("is_relative_error", std::to_string(result.is / card.is - 1));
}

// The p-type card sees the mirrored biases, and with the same parameters gives exactly the n-type figures.
TEST(Extraction, PTypeMirrorGivesTheSameFigures) {
  const auto gates = fit::gate_voltages(nom);
  const auto n_type = fit::extract(fit::model_sweeps(core_card(1), tt, gates), phit, "n", nom);
  const auto p_type = fit::extract(fit::model_sweeps(core_card(-1), tt, gates), phit, "p", nom);
  // The mirror V -> 0.7 V - V rounds in the last bit, which moves the figures by about 1e-9.
  EXPECT_NEAR(p_type.is / n_type.is, 1, 1e-8);
  EXPECT_NEAR(p_type.n_ratio, n_type.n_ratio, 1e-8);
  EXPECT_NEAR(p_type.vt0, n_type.vt0, 1e-8);

  const auto terminals = fit::terminals_of(-1, nom, 0.7, 0.45, 0.1);
  EXPECT_DOUBLE_EQ(terminals.vd, 0.0);
  EXPECT_DOUBLE_EQ(terminals.vg, 0.25);
  EXPECT_DOUBLE_EQ(terminals.vs, 0.6);
  EXPECT_DOUBLE_EQ(terminals.vb, 0.7);
  EXPECT_GT(fit::normalised_current(core_card(-1), tt, 0.7, 0.6, 0), 0);
  EXPECT_LT(model::evaluate(core_card(-1), model::Instance{}, fit::terminals_of(-1, nom, 0.7, 0.6, 0)).id, 0);
}

// DIBL alone, in closed form. V_P = (V_G - V_T0 + sigma (V_D + V_S))/n makes g_ms = (1 - sigma/n) g_ms of the core and
// g_ms/g_mg = n - sigma. The ratio then reaches 1.5 where the core's own ratio is 1.5 (1 - sigma/n), at a level i
// and x = q - 1 + ln q with q = sqrt(1 + i) - 1. So the extraction returns I_S i/3, n - sigma both ways, and
// V_T0 - sigma V_D + n phi_t x. This is the double count that the outer loop of the fit removes.
TEST(Extraction, DiblShiftsTheExtractedCore) {
  auto card = core_card();
  card.sigma = 0.04;
  const double core_ratio = 1.5 * (1 - card.sigma / card.n);
  const double root = 2 * core_ratio - 1;
  const double level = root * root - 1;
  const double q = root - 1;
  const double x = q - 1 + std::log(q);

  const auto result = fit::extract(fit::model_sweeps(card, tt, fit::gate_voltages(nom)), phit, "dibl", nom);
  EXPECT_NEAR(result.is / card.is, level / 3, 5e-4);
  EXPECT_NEAR(result.n_ratio, card.n - card.sigma, 2e-5);
  EXPECT_NEAR(result.n_slope, card.n - card.sigma, 2e-4);
  EXPECT_NEAR(result.vt0, card.vt0 - card.sigma * nom + card.n * phit * x, 2e-4);
  EXPECT_LT(level / 3, 0.9);  // about 0.847, far outside the bound above
}

// CROSSING INTERPOLATION
// A ratio and a current that are linear in V_S are interpolated exactly, off the 1 mV grid.
TEST(Crossing, LinearInterpolationOffTheGrid) {
  const double vg = 0.4;
  const double target = -0.2003;  // 0.3 mV past a grid point
  auto current = [](double vs) { return vs < -0.1 ? 1e-5 * (1 - vs) : 1e-9; };
  auto ratio = [&](double vs) { return 1.5 - 4 * (vs - target); };
  const auto sweep = shaped_sweep(vg, current, ratio);
  const auto crossing = fit::find_crossing(sweep, phit);
  ASSERT_TRUE(crossing);
  EXPECT_NEAR(crossing->vs, target, 1e-12);
  EXPECT_NEAR(crossing->id, current(target), 1e-17);
  EXPECT_NEAR(crossing->is, current(target) / 3, 1e-17);
  EXPECT_NEAR(crossing->n, 1.02, 1e-12);
}

// The deepest crossing that can be taken lies at V_G, the end of the search, and at the largest ideality its guard
// point lies in the last interval of the sweep. Crossing and guard current are both interpolated there.
TEST(Crossing, GuardCurrentInTheLastInterval) {
  const double vg = 0.4;
  const double m = fit::ideality_limit;
  const double end = fit::source_voltages(vg, phit).back();
  const double target = end - fit::guard_offset(phit, m) - 0.0009;
  ASSERT_LT(target, vg);
  ASSERT_GT(target, vg - 0.001);
  const double step = target + fit::guard_offset(phit, m) / 2;
  auto current = [&](double vs) { return vs > step ? 1e-9 * (2 - vs) : 1e-6 * (2 - vs); };
  auto ratio = [&](double vs) { return fit::crossing_ratio * m - 2 * (vs - target); };
  const auto crossing = fit::find_crossing(shaped_sweep(vg, current, ratio), phit, m);
  ASSERT_TRUE(crossing);
  EXPECT_NEAR(crossing->vs, target, 1e-12);
  EXPECT_NEAR(crossing->id, current(target), 1e-18);
  EXPECT_NEAR(crossing->reference, current(end - 0.0009), 1e-21);
}

// A falling crossing past V_G lies outside the search, even where the sweep holds its guard point.
TEST(Crossing, CrossingPastTheGateIsNotTaken) {
  const double vg = 0.4;
  for (const double target : {vg - 0.0005, vg + 0.0005}) {
    auto current = [](double vs) { return 1e-6 * std::exp(-vs / 0.025); };
    auto ratio = [&](double vs) { return 1.5 - (vs - target); };
    const auto crossing = fit::find_crossing(shaped_sweep(vg, current, ratio), phit);
    EXPECT_EQ(static_cast<bool>(crossing), target < vg) << target;
  }
}

TEST(Crossing, RisingCrossingIsNotTaken) {
  auto current = [](double vs) { return 1e-5 * std::exp(-vs / 0.05); };
  auto ratio = [](double vs) { return 1.5 + 2 * vs; };  // rises through 1.5 at V_S = 0
  EXPECT_FALSE(fit::find_crossing(shaped_sweep(0.4, current, ratio), phit));
}

// LEAKAGE GUARD
// The channel current falls e-fold in 25 mV of V_S above a leakage floor of 1 pA. The genuine crossing sits at
// V_S = -0.2 V + 10 mV ln 5, where 6 phi_t (0.154 V) deeper the current is about e^6 smaller. A leakage bump makes
// the ratio fall through 1.5 a second time near V_S = 0.21 V, on the floor, where the current 6 phi_t deeper is
// nearly the same.
const double vg_guard = 0.4;
const double genuine_vs = -0.2 + 0.01 * std::log(5.0);

double guard_current(double vs) { return 1e-6 * std::exp(-(vs + 0.2) / 0.025) + 1e-12; }
double guard_ratio(double vs) {
  return 1.2 + 1.8 * logistic((-0.2 - vs) / 0.01) + 0.8 * std::exp(-std::pow((vs - 0.2) / 0.01, 2));
}

TEST(LeakageGuard, GenuineCrossingBeforeLeakageCrossing) {
  const auto sweep = shaped_sweep(vg_guard, guard_current, guard_ratio);
  int falling = 0;
  for (std::size_t index = 0; index + 1 < sweep.vs.size(); ++index) {
    falling += guard_ratio(sweep.vs[index]) > 1.5 && guard_ratio(sweep.vs[index + 1]) <= 1.5;
  }
  ASSERT_EQ(falling, 2);

  const auto crossing = fit::find_crossing(sweep, phit);
  ASSERT_TRUE(crossing);
  EXPECT_NEAR(crossing->vs, genuine_vs, 5e-5);
}

TEST(LeakageGuard, LeakageCrossingBeforeGenuineCrossing) {
  const auto crossing = fit::find_crossing(reversed(shaped_sweep(vg_guard, guard_current, guard_ratio)), phit);
  ASSERT_TRUE(crossing);
  EXPECT_NEAR(crossing->vs, genuine_vs, 5e-5);
}

TEST(LeakageGuard, LeakageCrossingAloneIsRejected) {
  auto ratio = [](double vs) { return 1.2 + 0.8 * std::exp(-std::pow((vs - 0.2) / 0.01, 2)); };
  EXPECT_FALSE(fit::find_crossing(shaped_sweep(vg_guard, guard_current, ratio), phit));
  EXPECT_FALSE(fit::find_crossing(reversed(shaped_sweep(vg_guard, guard_current, ratio)), phit));
}

// The current is flat around the crossing, so the crossing current is exactly factor times the reference.
fit::Sweep guard_limit_sweep(double factor) {
  const double reference = 1e-9;
  auto current = [=](double vs) { return vs < 0.1 ? factor * reference : reference; };
  auto ratio = [](double vs) { return 1.5 - (vs + 0.0005); };
  return shaped_sweep(vg_guard, current, ratio);
}

TEST(LeakageGuard, JustAboveTheLimitPasses) {
  const auto crossing = fit::find_crossing(guard_limit_sweep(100.5), phit);
  ASSERT_TRUE(crossing);
  EXPECT_NEAR(crossing->id / crossing->reference, 100.5, 1e-9);
}

TEST(LeakageGuard, JustBelowTheLimitFails) { EXPECT_FALSE(fit::find_crossing(guard_limit_sweep(99.5), phit)); }

// With two crossings that both pass, the one at the larger current is taken, in either point order.
TEST(LeakageGuard, LargerOfTwoPassingCrossings) {
  auto current = [](double vs) { return vs < -0.1 ? 1e-6 : (vs > 0.05 && vs < 0.2 ? 4e-6 : 1e-12); };
  auto ratio = [](double vs) {
    return 1.2 + 1.8 * logistic((-0.2 - vs) / 0.01) + 0.8 * std::exp(-std::pow((vs - 0.1) / 0.01, 2));
  };
  const auto sweep = shaped_sweep(vg_guard, current, ratio);
  for (const auto& ordered : {sweep, reversed(sweep)}) {
    const auto crossing = fit::find_crossing(ordered, phit);
    ASSERT_TRUE(crossing);
    EXPECT_GT(crossing->vs, 0.1);
    EXPECT_NEAR(crossing->id, 4e-6, 1e-18);
  }
}

// A crossing nearer to the end of the sweep than guard_offset cannot be told from a leakage crossing, so it is
// left out rather than taken or thrown. The sweeps that the decks run reach far enough past V_G that it cannot
// happen there; a sweep cut at V_G, as they ran before, shows it.
TEST(LeakageGuard, GuardPointPastTheSweepIsNotTaken) {
  const double inside = vg_guard - fit::guard_offset(phit) - 0.002;
  const double outside = vg_guard - fit::guard_offset(phit) + 0.002;
  auto current = [](double vs) { return 1e-6 * std::exp(-vs / 0.025); };
  for (const double target : {inside, outside}) {
    auto ratio = [&](double vs) { return 1.5 - (vs - target); };
    auto sweep = shaped_sweep(vg_guard, current, ratio);
    const auto kept = static_cast<std::size_t>(std::lround(0.9 / 0.001)) + 1;
    for (auto* values : {&sweep.vs, &sweep.id, &sweep.gms, &sweep.gmg, &sweep.gmd}) values->resize(kept);
    ASSERT_NEAR(sweep.vs.back(), vg_guard, 1e-12);
    std::optional<fit::Crossing> crossing;
    ASSERT_NO_THROW(crossing = fit::find_crossing(sweep, phit));
    EXPECT_EQ(static_cast<bool>(crossing), target == inside) << target;
    EXPECT_TRUE(fit::find_crossing(shaped_sweep(vg_guard, current, ratio), phit)) << target;
  }
}

// AT 100 C
// A fixed 0.15 V is only 4.66 phi_t at 100 C. On the core the current there is about 59 times below that of the
// crossing (i_f = 3 against 0.051), so a fixed offset would refuse every crossing, while 6 phi_t gives about 220.
TEST(LeakageGuard, CoreSweepAt100C) {
  const eracm::kit::Corner ss{"ss", 0.63, 100, {}};
  const double hot = model::thermal_voltage(ss.nom_temperature);
  const auto card = core_card();
  const auto gates = fit::gate_voltages(ss.nom_voltage);
  const auto sweeps = fit::model_sweeps(card, ss, gates);
  const auto result = fit::extract(sweeps, hot, "core at 100 C", ss.nom_voltage);
  ASSERT_EQ(result.crossings.size(), gates.size());
  EXPECT_NEAR(result.is / card.is, 1, 1e-4);
  EXPECT_NEAR(result.vt0, card.vt0, 1e-5);
  for (const auto& crossing : result.crossings) {
    const double fixed = fit::normalised_current(card, ss, ss.nom_voltage, crossing.vg, crossing.vs + 0.15);
    EXPECT_LT(crossing.id / fixed, 60) << crossing.vg;
    EXPECT_GT(crossing.id / crossing.reference, 220) << crossing.vg;
  }
}

// With V_T0 = 0.12 V, as on pmos_slvt at SS, every crossing lies less than 6 phi_t below V_G, so its guard point lies
// past V_G and only a sweep that runs past V_G keeps it. Near the rail the guard point lies past V_D too, where the
// channel conducts in reverse: a crossing is then kept only while the reverse current I_R, constant along the sweep,
// stays below a hundredth of the crossing current. Beyond that I_D is no longer I_F to 1 percent at the crossing,
// and the top two V_G are left out (I_R at 1.6 and 3.4 percent of 3 I_S).
TEST(LeakageGuard, LowThresholdCoreAt100C) {
  const eracm::kit::Corner ss{"ss", 0.63, 100, {}};
  const double hot = model::thermal_voltage(ss.nom_temperature);
  auto card = core_card(-1);
  card.vt0 = 0.12;
  const auto gates = fit::gate_voltages(ss.nom_voltage);
  const auto sweeps = fit::model_sweeps(card, ss, gates);
  const auto result = fit::extract(sweeps, hot, "low-threshold core at 100 C", ss.nom_voltage);

  std::vector<double> refused;
  for (const double vg : gates) {
    const double reverse = -fit::normalised_current(card, ss, ss.nom_voltage, vg, ss.nom_voltage + 0.5);
    if (reverse > 0.01 * 3 * card.is) refused.push_back(vg);
  }
  EXPECT_EQ(refused, std::vector<double>(gates.end() - 2, gates.end()));
  EXPECT_EQ(result.left_out, refused);
  ASSERT_EQ(result.crossings.size(), gates.size() - 2);
  for (const auto& crossing : result.crossings) {
    EXPECT_GT(crossing.vs + fit::guard_offset(hot), crossing.vg) << crossing.vg;
    EXPECT_LE(crossing.vs + fit::guard_offset(hot), fit::source_voltages(crossing.vg, hot).back()) << crossing.vg;
    EXPECT_GE(crossing.id / crossing.reference, fit::guard_factor) << crossing.vg;
  }
}

// Sweeps at 100 C whose crossings lie nearer to V_G, the end of the search, than the guard offset of 193 mV: a
// genuine crossing 94 mV below V_G and a second one 7 mV below V_G. Both guard points lie past V_G and inside the
// sweep. The second crossing lies on the leakage floor, so the guard refuses it and the genuine one is taken, in
// either point order. Alone, the second crossing is refused on the floor and taken on a channel current that falls
// e-fold in phi_t, so the guard has judged it by its own guard point.
const double hot = model::thermal_voltage(100);
const double vg_hot = 0.3;
const double centre_hot = vg_hot - 0.11;
const double genuine_hot = centre_hot + 0.01 * std::log(5.0);
const double second_hot = vg_hot - 0.008;

double hot_current(double vs) { return 1e-6 * std::exp(-(vs - centre_hot) / hot) + 1e-13; }
double hot_bump(double vs) { return 0.8 * std::exp(-std::pow((vs - second_hot) / 0.002, 2)); }
double hot_ratio(double vs) { return 1.2 + 1.8 * logistic((centre_hot - vs) / 0.01) + hot_bump(vs); }

TEST(LeakageGuard, SecondCrossingNearTheEndAt100C) {
  const auto sweep = shaped_sweep(vg_hot, hot_current, hot_ratio, hot);
  std::vector<double> falling;
  for (std::size_t index = 0; index + 1 < sweep.vs.size(); ++index) {
    if (hot_ratio(sweep.vs[index]) > 1.5 && hot_ratio(sweep.vs[index + 1]) <= 1.5) falling.push_back(sweep.vs[index]);
  }
  ASSERT_EQ(falling.size(), 2u);
  EXPECT_NEAR(falling[1], vg_hot - 0.007, 1e-3);
  for (const double vs : {genuine_hot, falling[1]}) {
    EXPECT_GT(vs + fit::guard_offset(hot), vg_hot);
    EXPECT_LT(vs + fit::guard_offset(hot), sweep.vs.back());
  }

  for (const auto& ordered : {sweep, reversed(sweep)}) {
    const auto crossing = fit::find_crossing(ordered, hot);
    ASSERT_TRUE(crossing);
    EXPECT_NEAR(crossing->vs, genuine_hot, 5e-5);
    EXPECT_GT(crossing->id / crossing->reference, fit::guard_factor);
  }

  // The second crossing alone, on the leakage floor and on a channel current
  auto bump_only = [](double vs) { return 1.2 + hot_bump(vs); };
  auto floor = [](double) { return 1e-9; };
  auto channel = [](double vs) { return 1e-6 * std::exp(-(vs - second_hot) / hot); };
  for (const auto& ordered : {shaped_sweep(vg_hot, floor, bump_only, hot),
                              reversed(shaped_sweep(vg_hot, floor, bump_only, hot))}) {
    EXPECT_FALSE(fit::find_crossing(ordered, hot));
  }
  for (const auto& ordered : {shaped_sweep(vg_hot, channel, bump_only, hot),
                              reversed(shaped_sweep(vg_hot, channel, bump_only, hot))}) {
    const auto crossing = fit::find_crossing(ordered, hot);
    ASSERT_TRUE(crossing);
    EXPECT_NEAR(crossing->vs, vg_hot - 0.007, 1e-3);
    EXPECT_GT(crossing->id / crossing->reference, 300);
  }
}

// CROSSING COUNT
std::vector<fit::Sweep> sweeps_with_crossings(int crossing, int without) {
  const auto gates = fit::gate_voltages(nom);
  std::vector<double> chosen(gates.begin(), gates.begin() + crossing + without);
  auto sweeps = fit::model_sweeps(core_card(), tt, chosen);
  // A g_ms ten times too small keeps the ratio above 1.5 along the whole sweep.
  for (int index = crossing; index < crossing + without; ++index) {
    for (auto& value : sweeps[index].gms) value /= 10;
  }
  return sweeps;
}

TEST(CrossingCount, NineFails) {
  const auto sweeps = sweeps_with_crossings(9, 3);
  try {
    fit::extract(sweeps, phit, "nokit_card");
    FAIL() << "nine crossings passed";
  } catch (const fit::FitError& error) {
    EXPECT_NE(std::string(error.what()).find("nokit_card"), std::string::npos);
    EXPECT_NE(std::string(error.what()).find("9"), std::string::npos);
  }
}

TEST(CrossingCount, TenPassesAndCountsTheRest) {
  const auto result = fit::extract(sweeps_with_crossings(10, 3), phit, "ten");
  EXPECT_EQ(result.crossings.size(), 10u);
  ASSERT_EQ(result.left_out.size(), 3u);
  EXPECT_NEAR(result.left_out.front(), fit::gate_voltages(nom)[10], 1e-12);
}

// DEPARTURE
TEST(Departure, LevelAboveTheSweepFails) {
  const auto card = core_card();
  const auto sweep = fit::model_sweeps(card, tt, {nom}).front();
  const double largest = sweep.id.front() / card.is;
  EXPECT_NO_THROW(fit::departure_at(sweep, card.is, largest * 0.999, phit));
  EXPECT_THROW(fit::departure_at(sweep, card.is, largest * 1.001, phit), fit::FitError);
}

// The sweep at V_G = 0.45 V ends past V_D, where I_D = I_F - I_R. In weak inversion q = e^(x + 1) and i = 2q, so
// i_f at the end is 2 e^((V_P - V_S)/phi_t + 1) less the same at V_D.
TEST(Departure, LevelBelowTheSweepFails) {
  const auto card = core_card();
  const double vg = 0.45;
  const auto sweep = fit::model_sweeps(card, tt, {vg}).front();
  const double least = sweep.id.back() / card.is;
  const double vp = (vg - card.vt0) / card.n;
  auto weak = [&](double vs) { return 2 * std::exp((vp - vs) / phit + 1); };
  EXPECT_NEAR(least / (weak(fit::source_voltages(vg, phit).back()) - weak(nom)), 1, 1e-3);
  EXPECT_NO_THROW(fit::departure_at(sweep, card.is, least * 1.001, phit));
  EXPECT_THROW(fit::departure_at(sweep, card.is, least * 0.999, phit), fit::FitError);
}

TEST(Departure, ExtractionFailsWhenALevelIsOutOfReach) {
  auto card = core_card();
  card.vt0 = 0.65;  // i_f reaches about 90 on the V_G = 0.7 V sweep
  const auto sweeps = fit::model_sweeps(card, tt, fit::gate_voltages(nom));
  EXPECT_NO_THROW(fit::extract(sweeps, phit, "low"));
  EXPECT_THROW(fit::extract(sweeps, phit, "low", nom), fit::FitError);
}

// Measured ratio 2 at i_f = 8 against the universal (1 + 3)/2 = 2, and at twice the current 1.
TEST(Departure, HandCalculation) {
  const double is = 1e-7;
  auto current = [&](double vs) { return is * 8 * std::exp(-(vs - 0.1) / 0.05); };
  const auto exact = shaped_sweep(0.4, current, [](double) { return 2.0; });
  EXPECT_NEAR(fit::departure_at(exact, is, 8, phit).ratio, 1, 1e-12);
  const auto doubled = shaped_sweep(0.4, current, [](double) { return 4.0; });
  EXPECT_NEAR(fit::departure_at(doubled, is, 8, phit).ratio, 2, 1e-12);
}

// Off the grid: i_f falls linearly from 200 at V_S = -0.5 V by 1000 per volt and the ratio is 2 + V_S, so
// i_f = 100.37 lies at V_S = -0.40037 V, between points, where the ratio is 1.59963.
TEST(Departure, LinearInterpolationOffTheGrid) {
  const double is = 1e-7;
  auto current = [&](double vs) { return is * (200 - 1000 * (vs + 0.5)); };
  const auto sweep = shaped_sweep(0.4, current, [](double vs) { return 2 + vs; });
  const auto departure = fit::departure_at(sweep, is, 100.37, phit);
  EXPECT_NEAR(departure.measured, 1.59963, 1e-9);
  EXPECT_NEAR(departure.universal, (1 + std::sqrt(101.37)) / 2, 1e-12);
  EXPECT_NEAR(departure.ratio, 1.59963 / departure.universal, 1e-9);
}

// The guard reference is interpolated when the guard point falls between points: the grid is moved by 0.4 mV and
// the current is linear there, so the reference is exactly 1 uA x (1 - V_S) at V_S = -0.0005 V + 6 phi_t.
TEST(LeakageGuard, ReferenceBetweenPoints) {
  auto current = [](double vs) { return vs < 0.1 ? 1e-3 : 1e-6 * (1 - vs); };
  auto sweep = shaped_sweep(vg_guard, current, [](double vs) { return 1.5 - (vs + 0.0005); });
  for (std::size_t index = 0; index < sweep.vs.size(); ++index) {
    sweep.vs[index] += 0.0004;
    sweep.id[index] = current(sweep.vs[index]);
    sweep.gms[index] = sweep.id[index] / (phit * (1.5 - (sweep.vs[index] + 0.0005)));
    sweep.gmg[index] = sweep.gms[index] / 1.02;
  }
  const auto crossing = fit::find_crossing(sweep, phit);
  ASSERT_TRUE(crossing);
  EXPECT_NEAR(crossing->reference, 1e-6 * (1 - (-0.0005 + fit::guard_offset(phit))), 1e-18);
  EXPECT_NEAR(crossing->vs, -0.0005, 1e-12);
}

// SUMMARY
// Hand calculation on ten crossings: I_S from 1 to 4 (median of an even count, spread 4), n from 1.01 to 1.10,
// and V_P = (V_G - 0.3 V)/1.05 exactly, so the slope gives n = 1.05 and V_T0 = 0.3 V.
fit::Extraction ten_crossings(bool reverse) {
  fit::Extraction extraction;
  const double currents[] = {2, 1, 3, 4, 1.5, 2.5, 3.5, 1.2, 2.2, 3.3};
  for (int index = 0; index < 10; ++index) {
    fit::Crossing crossing;
    crossing.vg = 0.2 + 0.05 * index;
    crossing.vs = (crossing.vg - 0.3) / 1.05;
    crossing.is = currents[index] * 1e-7;
    crossing.n = 1.01 + 0.01 * index;
    extraction.crossings.push_back(crossing);
  }
  if (reverse) std::reverse(extraction.crossings.begin(), extraction.crossings.end());
  return extraction;
}

TEST(Summary, HandCalculationInBothOrders) {
  for (const bool reverse : {false, true}) {
    auto extraction = ten_crossings(reverse);
    fit::summarise(extraction, "hand");
    EXPECT_NEAR(extraction.is, 2.35e-7, 1e-20);  // (2.2 + 2.5)/2
    EXPECT_NEAR(extraction.spread, 4, 1e-12);
    EXPECT_NEAR(extraction.n_ratio, 1.055, 1e-12);
    EXPECT_NEAR(extraction.n_slope, 1.05, 1e-12);
    EXPECT_NEAR(extraction.vt0, 0.3, 1e-12);
  }
}

TEST(Summary, NineCrossingsFail) {
  auto extraction = ten_crossings(false);
  extraction.crossings.pop_back();
  EXPECT_THROW(fit::summarise(extraction, "nokit_card"), fit::FitError);
}

// SWEEP TABLES
std::string table_text(const fit::Sweep& sweep) {
  std::ostringstream text;
  text.precision(15);
  text << " v-sweep vs id ids gms gmg gmd\n";
  for (std::size_t row = 0; row < sweep.vs.size(); ++row) {
    text << std::scientific << sweep.vs[row] << " " << sweep.vs[row] << " " << sweep.id[row] << " " << sweep.id[row]
         << " " << sweep.gms[row] << " " << sweep.gmg[row] << " " << sweep.gmd[row] << "\n";
  }
  return text.str();
}

TEST(SweepTable, ReadsAGoodTable) {
  const auto sweep = fit::model_sweeps(core_card(), tt, {0.45}).front();
  const auto parsed = fit::parse_sweep(table_text(sweep), "sweep_vs_nokit", 0.45, phit);
  ASSERT_EQ(parsed.vs.size(), fit::source_voltages(0.45, phit).size());
  ASSERT_EQ(parsed.vs.size(), sweep.vs.size());
  EXPECT_DOUBLE_EQ(parsed.id[100], sweep.id[100]);
}

TEST(SweepTable, TruncatedTableFails) {
  const auto sweep = fit::model_sweeps(core_card(), tt, {0.45}).front();
  auto text = table_text(sweep);
  const auto cut = text.rfind('\n', text.size() - 2);
  EXPECT_THROW(fit::parse_sweep(text.substr(0, cut + 1), "sweep_vs_nokit", 0.45, phit), fit::FitError);  // whole row
  EXPECT_THROW(fit::parse_sweep(text.substr(0, cut + 20), "sweep_vs_nokit", 0.45, phit), std::runtime_error);
}

TEST(SweepTable, GarbledTableFails) {
  const auto sweep = fit::model_sweeps(core_card(), tt, {0.45}).front();
  auto text = table_text(sweep);
  auto garbled = text;
  garbled.replace(garbled.find('\n', 500) + 3, 4, "x.y1");
  EXPECT_THROW(fit::parse_sweep(garbled, "sweep_vs_nokit", 0.45, phit), std::runtime_error);
  EXPECT_THROW(fit::parse_sweep(text, "sweep_vs_nokit", 0.475, phit), fit::FitError);  // V_S off the plan
  EXPECT_THROW(fit::parse_sweep(text, "sweep_vs_nokit", 0.45, model::thermal_voltage(100)), fit::FitError);  // short
  EXPECT_THROW(fit::parse_sweep("", "sweep_vs_nokit", 0.45, phit), std::runtime_error);
}

TEST(SweepTable, NonFiniteOrUnorderedSweepFails) {
  auto sweep = fit::model_sweeps(core_card(), tt, {0.45}).front();
  auto unordered = sweep;
  std::swap(unordered.vs[10], unordered.vs[11]);
  EXPECT_THROW(fit::find_crossing(unordered, phit), fit::FitError);
  auto short_column = sweep;
  short_column.gmg.pop_back();
  EXPECT_THROW(fit::find_crossing(short_column, phit), fit::FitError);
}

// GRIDS
// Every grid starts where it should, ends exactly at the rail and has equal steps, with the count nearest its nominal
// step (25 mV for V_G and the I-V grid, whose count is even, 100 mV for the C-V grid). At 0.7 V each one is the grid
// of the nominal step itself, to the last bit.
void expect_grid(const std::vector<double>& points, double start, double rail, long steps, const std::string& what) {
  ASSERT_EQ(points.size(), static_cast<std::size_t>(steps + 1)) << what;
  EXPECT_EQ(points.front(), start) << what;
  EXPECT_EQ(points.back(), rail) << what;
  const double step = (rail - start) / steps;
  for (long index = 0; index <= steps; ++index) EXPECT_NEAR(points[index], start + index * step, 1e-9) << what;
}

std::vector<double> stepped(double start, double step, long steps) {
  std::vector<double> points;
  for (long index = 0; index <= steps; ++index) points.push_back(std::round((start + index * step) * 1e9) / 1e9);
  return points;
}

TEST(Grids, EveryGridEndsAtTheRail) {
  struct Case {
    double rail;
    long iv, cv, gates;
  };
  for (const Case& c : {Case{0.63, 26, 6, 19}, Case{0.7, 28, 7, 22}, Case{0.77, 30, 8, 25}, Case{1.2, 48, 12, 42}}) {
    const std::string at = " at " + std::to_string(c.rail) + " V";
    expect_grid(fit::iv_grid(c.rail), 0, c.rail, c.iv, "I-V grid" + at);
    expect_grid(fit::cv_grid(c.rail), 0, c.rail, c.cv, "C-V grid" + at);
    expect_grid(fit::gate_voltages(c.rail), fit::gate_start, c.rail, c.gates, "V_G list" + at);
    EXPECT_EQ(c.iv % 2, 0) << at;
  }
  EXPECT_EQ(fit::iv_grid(0.7), stepped(0, 0.025, 28));
  EXPECT_EQ(fit::cv_grid(0.7), stepped(0, 0.1, 7));
  EXPECT_EQ(fit::gate_voltages(0.7), stepped(0.15, 0.025, 22));
}

// The count is the whole count nearest to span/step: a hair below half a step it rounds down, a hair above it rounds
// up. At 0.63 V the I-V grid so takes 26 steps of 24.2 mV and the V_G list 19 steps of 25.3 mV.
TEST(Grids, CountNearestTheNominalStep) {
  EXPECT_EQ(fit::iv_grid(0.5 * 0.05 * 25 - 1e-6).size(), 25u);  // 12.4999 fit steps round to 12
  EXPECT_EQ(fit::iv_grid(0.5 * 0.05 * 25 + 1e-6).size(), 27u);  // 12.5001 round to 13
  EXPECT_EQ(fit::cv_grid(0.65 - 1e-6).size(), 7u);
  EXPECT_EQ(fit::cv_grid(0.65 + 1e-6).size(), 8u);
  EXPECT_EQ(fit::gate_voltages(0.15 + 0.025 * 18.5 - 1e-6).size(), 19u);
  EXPECT_EQ(fit::gate_voltages(0.15 + 0.025 * 18.5 + 1e-6).size(), 20u);
}

TEST(Grids, RailTooLowOrNotANumberFails) {
  EXPECT_THROW(fit::iv_grid(0.02), fit::FitError);  // 0.4 fit steps of 50 mV round to none
  EXPECT_NO_THROW(fit::iv_grid(0.03));               // 0.6 round to one
  EXPECT_THROW(fit::cv_grid(0.04), fit::FitError);
  EXPECT_THROW(fit::gate_voltages(0.16), fit::FitError);
  EXPECT_THROW(fit::iv_grid(std::nan("")), fit::FitError);
  EXPECT_THROW(fit::gate_voltages(-1), fit::FitError);
  EXPECT_THROW(fit::source_voltages(0.4, 0), fit::FitError);
}

// BIAS PLAN
TEST(BiasPlan, GatesAndSources) {
  const auto gates = fit::gate_voltages(nom);
  ASSERT_EQ(gates.size(), 23u);
  EXPECT_DOUBLE_EQ(gates.front(), 0.15);
  EXPECT_NEAR(gates.back(), 0.7, 1e-12);
  // 900 steps below V_G and the whole count of steps at least 6 m phi_t past it at m = 1.5: 231.2 mV at 25 C, so 232
  const auto sources = fit::source_voltages(0.45, phit);
  const double past = fit::guard_offset(phit, fit::ideality_limit);
  const auto above = static_cast<std::size_t>(std::ceil(past / 0.001));
  EXPECT_NEAR(past, 9 * phit, 1e-15);
  EXPECT_EQ(above, 232u);
  ASSERT_EQ(sources.size(), 901 + above);
  EXPECT_NEAR(sources.front(), -0.45, 1e-12);
  EXPECT_NEAR(sources.back(), 0.45 + 0.001 * above, 1e-12);
  EXPECT_GE(sources.back() - 0.45, past);
  EXPECT_LT(sources.back() - 0.45, past + 0.001);
  for (std::size_t index = 1; index < sources.size(); ++index) {
    EXPECT_NEAR(sources[index] - sources[index - 1], 0.001, 1e-12) << index;
  }
  EXPECT_EQ(fit::card_type("nmos_rvt"), 1);
  EXPECT_EQ(fit::card_type("pmos_slvt"), -1);
  EXPECT_THROW(fit::card_type("nokit_rvt"), fit::FitError);
  EXPECT_EQ(fit::card_type("sg13_lv_nmos"), 1);
  EXPECT_EQ(fit::card_type("sg13_lv_pmos"), -1);
  EXPECT_THROW(fit::card_type("sg13__nmos"), fit::FitError);
  EXPECT_THROW(fit::card_type("sg13_lv_nokit"), fit::FitError);
  EXPECT_THROW(fit::card_type("nokit_lv_nmos"), fit::FitError);
}

}  // namespace
