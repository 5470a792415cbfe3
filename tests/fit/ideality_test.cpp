#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <optional>
#include <string>
#include <vector>

#include "fit/fit.h"
#include "support.h"

namespace {

namespace fit = eracm::fit;
namespace model = eracm::model;

constexpr double nom = 0.7;
const double phit = model::thermal_voltage(25);
const eracm::kit::Corner tt{"tt", nom, 25, {}};
const eracm::kit::Corner ss{"ss", 0.63, 100, {}};
const double hot = model::thermal_voltage(ss.nom_temperature);

double universal(double level) { return (1 + std::sqrt(1 + level)) / 2; }

// The core with an ideality and no other term
model::Parameters ideal_card(double ideality, int type = 1) {
  model::Parameters parameters;
  parameters.type = type;
  parameters.is = 3.85e-7;
  parameters.n = 1.015;
  parameters.ideality = ideality;
  parameters.vt0 = 0.32;
  parameters.cox = 5e-17;
  return parameters;
}

template <typename Current, typename Ratio>
fit::Sweep shaped_sweep(double vg, double vd, Current current, Ratio ratio, double thermal = phit) {
  return eracm::fit_test::shaped_sweep(vg, vd, current, ratio, thermal);
}

using eracm::fit_test::reversed;

std::vector<fit::Sweep> reversed_order(std::vector<fit::Sweep> sweeps) {
  std::reverse(sweeps.begin(), sweeps.end());
  return sweeps;
}

bool mentions(const fit::FitError& error, const std::string& fragment) {
  return std::string(error.what()).find(fragment) != std::string::npos;
}

// HAND CALCULATION
// The model scales phi_t by m, so I_F/(phi_t g_ms) is m times the universal curve at every level. At i_f = 0.1 the
// ratio over the curve is m, 3.971 m phi_t past V_P (q = sqrt(1.1) - 1 and x = q - 1 + ln q). The crossing at 1.5 m
// is the universal curve at 1.5, where q = 1, V_S = V_P and I = 3 I_S.
TEST(IdealityHandCalculation, ReadingAndCrossingOfACard) {
  const double m = 1.2;
  const auto card = ideal_card(m);
  const double vg = 0.45;
  const double vp = (vg - card.vt0) / card.n;
  const auto sweep = fit::model_sweeps(card, tt, {vg}).front();

  const auto reading = fit::read_ideality(sweep, card.is, phit, m);
  ASSERT_TRUE(reading);
  const double q = std::sqrt(1 + fit::ideality_level) - 1;
  EXPECT_NEAR(q - 1 + std::log(q), -3.971, 1e-3);
  EXPECT_NEAR(reading->ratio, m, 1e-3);
  EXPECT_NEAR(reading->vs, vp - m * phit * (q - 1 + std::log(q)), 1e-5);
  EXPECT_DOUBLE_EQ(reading->vg, vg);

  const auto crossing = fit::find_crossing(sweep, phit, m);
  ASSERT_TRUE(crossing);
  EXPECT_NEAR(crossing->vs, vp, 1e-5);
  EXPECT_NEAR(crossing->id / (3 * card.is), 1, 1e-4);
  EXPECT_NEAR(crossing->is / card.is, 1, 1e-4);
  RecordProperty("reading", std::to_string(reading->ratio));
}

// Read from the sweeps, m settles at the card's, and with it I_S, n and V_T0 are the card's.
// The reverse current I_R = i_r I_S is constant along a sweep, so I_D = 0.1 I_S where i_f = 0.1 + i_r, and the
// reading is m (0.1/i_f) u(i_f)/u(0.1) with u the universal curve. On the sweep at V_G = 0.7 V, V_DS is 6.6 m phi_t
// at the level, i_r is 1.4e-4 and the reading 1.4e-3 low.
TEST(IdealityExtraction, ReadsTheIdealityOfTheCard) {
  const auto card = ideal_card(1.2);
  const auto gates = fit::gate_voltages(nom);
  const auto sweeps = fit::model_sweeps(card, tt, gates);
  const auto result = fit::extract(sweeps, phit, "ideality 1.2", std::nullopt, std::nullopt);

  EXPECT_NEAR(result.ideality, 1.2, 1e-3);
  EXPECT_NEAR(result.ideality_read, result.ideality, fit::ideality_settled);
  EXPECT_EQ(result.readings.size(), gates.size());
  EXPECT_TRUE(result.unread.empty());
  double lowest = 1.2;
  for (const auto& reading : result.readings) {
    const double reverse = -fit::normalised_current(card, tt, nom, reading.vg, nom + 1) / card.is;
    const double forward = fit::ideality_level + reverse;
    const double expected = 1.2 * fit::ideality_level / forward * universal(forward) / universal(fit::ideality_level);
    EXPECT_NEAR(reading.ratio, expected, 1e-4) << reading.vg;
    lowest = std::min(lowest, reading.ratio);
  }
  EXPECT_NEAR(lowest / 1.2, 1 - 1.4e-3, 1e-4);
  EXPECT_EQ(result.crossings.size(), gates.size());
  EXPECT_NEAR(result.is / card.is, 1, 1e-4);
  EXPECT_NEAR(result.n_ratio, card.n, 1e-5);
  EXPECT_NEAR(result.vt0, card.vt0, 1e-4);
  RecordProperty("ideality", std::to_string(result.ideality));
  RecordProperty("is_relative_error", std::to_string(result.is / card.is - 1));
}

// DRAIN LIMIT
// i_f falls linearly through 0.1 at V_S = 0.1003 V, off the 1 mV grid, so the reading's V_S is exact, and the
// current drops to a floor at `step`. The ratio is m times the universal curve at the level.
const double shaped_is = 1e-7;
const double level_vs = 0.1003;
const double shaped_gate = 0.4;

fit::Sweep reading_sweep(double m, double vd, double step, double floor_level, double thermal = phit) {
  auto current = [=](double vs) {
    return shaped_is * (vs < step ? fit::ideality_level - 0.4 * (vs - level_vs) : floor_level);
  };
  auto ratio = [=](double) { return m * universal(fit::ideality_level); };
  return shaped_sweep(shaped_gate, vd, current, ratio, thermal);
}

// V_D 1 uV either side of 5 phi_t past the reading, at 25 C and 100 C. The limit is 5 phi_t and not 5 m phi_t.
TEST(IdealityDrain, JustAboveFivePhitIsReadJustBelowIsRefused) {
  const double m = 1.2;
  for (const double thermal : {phit, hot}) {
    const double limit = level_vs + fit::ideality_drain_phit * thermal;
    for (const double vd : {limit + 1e-6, limit - 1e-6}) {
      const auto sweep = reading_sweep(m, vd, level_vs + 0.04, 1e-5, thermal);
      for (const auto& ordered : {sweep, reversed(sweep)}) {
        const auto reading = fit::read_ideality(ordered, shaped_is, thermal, m);
        ASSERT_EQ(static_cast<bool>(reading), vd > limit) << thermal << " " << vd;
        if (!reading) continue;
        EXPECT_NEAR(reading->vs, level_vs, 1e-12);
        EXPECT_NEAR(reading->ratio, m, 1e-12);
      }
    }
  }
}

// LEAKAGE GUARD
// The current is flat past the level, so the reading's current 0.1 I_S is exactly factor times the reference.
TEST(IdealityGuard, JustAboveTheLimitPasses) {
  const auto sweep = reading_sweep(1.2, nom, level_vs + 0.04, fit::ideality_level / 100.5);
  for (const auto& ordered : {sweep, reversed(sweep)}) {
    const auto reading = fit::read_ideality(ordered, shaped_is, phit, 1.2);
    ASSERT_TRUE(reading);
    EXPECT_NEAR(reading->ratio, 1.2, 1e-12);
  }
}

TEST(IdealityGuard, JustBelowTheLimitFails) {
  const auto sweep = reading_sweep(1.2, nom, level_vs + 0.04, fit::ideality_level / 99.5);
  EXPECT_FALSE(fit::read_ideality(sweep, shaped_is, phit, 1.2));
  EXPECT_FALSE(fit::read_ideality(reversed(sweep), shaped_is, phit, 1.2));
}

// The current keeps falling slowly, to 0.026 I_S at 7.2 phi_t, and drops to the floor 1.5 mV before or after the
// guard point 6 m phi_t past the reading. Only with the floor before it is the reading kept.
TEST(IdealityGuard, GuardPointLiesSixMPhitPastTheReading) {
  for (const double m : {1.0, 1.2}) {
    const double guard_point = level_vs + fit::guard_offset(phit, m);
    EXPECT_NEAR(guard_point - level_vs, 6 * m * phit, 1e-15);
    for (const double step : {guard_point - 0.0015, guard_point + 0.0015}) {
      const auto sweep = reading_sweep(m, nom, step, 1e-5);
      EXPECT_EQ(static_cast<bool>(fit::read_ideality(sweep, shaped_is, phit, m)), step < guard_point)
          << m << " " << step;
    }
  }
}

// The current falls through 0.1 I_S, rises above it again and falls through it a second time, with another ratio
// there. The first level in rising V_S is read, in either point order.
TEST(IdealityGuard, FirstLevelInRisingSourceVoltage) {
  const double second = level_vs + 0.06;
  auto current = [&](double vs) {
    if (vs < level_vs + 0.03) return shaped_is * (fit::ideality_level - 0.4 * (vs - level_vs));
    if (vs < level_vs + 0.05) return shaped_is * 0.01;
    if (vs < level_vs + 0.08) return shaped_is * (fit::ideality_level - 0.4 * (vs - second));
    return shaped_is * 1e-5;
  };
  auto ratio = [&](double vs) { return (vs < level_vs + 0.04 ? 1.2 : 1.4) * universal(fit::ideality_level); };
  const auto sweep = shaped_sweep(shaped_gate, nom, current, ratio);
  for (const auto& ordered : {sweep, reversed(sweep)}) {
    const auto reading = fit::read_ideality(ordered, shaped_is, phit, 1.2);
    ASSERT_TRUE(reading);
    EXPECT_NEAR(reading->vs, level_vs, 1e-12);
    EXPECT_NEAR(reading->ratio, 1.2, 1e-12);
  }
}

// CROSSING AT 1.5 m
// The ratio falls linearly, 2 - 2 (V_S + 0.2003 V), through 1.5 at V_S = 0.0497 V and through 1.8 at -0.1003 V, so
// the crossing at m = 1.2 lies deeper in V_S and at the larger current. The current is linear in V_S on either side
// of a drop of 1e4 at `step`, so crossing and guard current are both exact.
double falling_ratio(double vs) { return 2 - 2 * (vs + 0.2003); }

fit::Sweep crossing_sweep(double step) {
  auto current = [=](double vs) { return (vs < step ? 1e-5 : 1e-9) * (1 - vs); };
  return shaped_sweep(shaped_gate, nom, current, falling_ratio);
}

TEST(IdealityCrossing, CrossingAtOnePointFiveM) {
  const auto sweep = crossing_sweep(0.06);
  for (const auto& ordered : {sweep, reversed(sweep)}) {
    const auto plain = fit::find_crossing(ordered, phit, 1.0);
    const auto scaled = fit::find_crossing(ordered, phit, 1.2);
    ASSERT_TRUE(plain);
    ASSERT_TRUE(scaled);
    EXPECT_NEAR(plain->vs, 0.0497, 1e-12);
    EXPECT_NEAR(scaled->vs, -0.1003, 1e-12);
    EXPECT_NEAR(plain->id, 1e-5 * (1 - 0.0497), 1e-18);
    EXPECT_NEAR(scaled->id, 1e-5 * (1 + 0.1003), 1e-18);
    EXPECT_GT(scaled->id, plain->id);
    EXPECT_NEAR(scaled->is, scaled->id / 3, 1e-20);
    EXPECT_NEAR(plain->reference, 1e-9 * (1 - (0.0497 + 6 * phit)), 1e-21);
    EXPECT_NEAR(scaled->reference, 1e-9 * (1 - (-0.1003 + 7.2 * phit)), 1e-21);
  }
}

// At m = 1.2 the guard point lies 7.2 phi_t (185 mV) past the crossing. The drop 1.5 mV before it keeps the
// crossing and 1.5 mV after it refuses it; at 6 phi_t the guard point would lie 31 mV before either.
TEST(IdealityCrossing, GuardPointSixMPhitFurther) {
  const double guard_point = -0.1003 + fit::guard_offset(phit, 1.2);
  for (const double step : {guard_point - 0.0015, guard_point + 0.0015}) {
    const auto sweep = crossing_sweep(step);
    EXPECT_EQ(static_cast<bool>(fit::find_crossing(sweep, phit, 1.2)), step < guard_point) << step;
    EXPECT_EQ(static_cast<bool>(fit::find_crossing(reversed(sweep), phit, 1.2)), step < guard_point) << step;
  }
}

// On the card with m = 1.2, the crossing at 1.5 lies where the universal curve is 1.25, at i_f = 1.25, so I_S taken
// at m = 1 is 1.25/3 of the card's. At 1.8 it is the card's, at a larger current on every sweep.
TEST(IdealityCrossing, CardCrossesAtThreeIsOnlyAtItsIdeality) {
  const auto card = ideal_card(1.2);
  const auto gates = fit::gate_voltages(nom);
  const auto sweeps = fit::model_sweeps(card, tt, gates);
  const auto plain = fit::extract(sweeps, phit, "m 1", std::nullopt, 1.0);
  const auto scaled = fit::extract(sweeps, phit, "m 1.2", std::nullopt, 1.2);
  EXPECT_NEAR(plain.is / card.is, 1.25 / 3, 1e-3);
  EXPECT_NEAR(scaled.is / card.is, 1, 1e-4);
  ASSERT_EQ(plain.crossings.size(), gates.size());
  ASSERT_EQ(scaled.crossings.size(), gates.size());
  for (std::size_t index = 0; index < gates.size(); ++index) {
    EXPECT_GT(scaled.crossings[index].id, 2 * plain.crossings[index].id) << gates[index];
    EXPECT_LT(scaled.crossings[index].vs, plain.crossings[index].vs) << gates[index];
  }
  EXPECT_DOUBLE_EQ(plain.ideality, 1.0);
  EXPECT_DOUBLE_EQ(scaled.ideality, 1.2);
}

// MEDIAN
// Each sweep reads its own m_k exactly. Its ratio is 3 in strong inversion, falls by 45 per volt to 1.2 at
// V_P + 20 mV, so that every crossing from m = 1 to 1.5 lies on that slope, and lies at m_k times the universal curve
// at 0.1 from V_P + 40 mV on. The current falls e-fold in 30 mV, and V_P = (V_G - 0.3 V)/1.05.
constexpr double median_slope = 0.03;  // V

double pinch(double vg) { return (vg - 0.3) / 1.05; }

fit::Sweep median_sweep(double vg, double m, double vd = nom) {
  const double vp = pinch(vg);
  const double weak = m * universal(fit::ideality_level);
  auto current = [=](double vs) { return 1e-6 * std::exp(-(vs - vp) / median_slope); };
  auto ratio = [=](double vs) {
    if (vs < vp - 0.02) return 3.0;
    if (vs < vp + 0.02) return 3 - 45 * (vs - (vp - 0.02));
    if (vs < vp + 0.04) return 1.2 + (weak - 1.2) * (vs - (vp + 0.02)) / 0.02;
    return weak;
  };
  return shaped_sweep(vg, vd, current, ratio);
}

std::vector<fit::Sweep> median_sweeps(const std::vector<double>& idealities) {
  std::vector<fit::Sweep> sweeps;
  for (std::size_t index = 0; index < idealities.size(); ++index) {
    sweeps.push_back(median_sweep(0.2 + 0.025 * index, idealities[index]));
  }
  return sweeps;
}

// The crossing at 1.5 m lies at V_P - 20 mV + (3 - 1.5 m)/45, where the current is 1 uA e^(-(that - V_P)/30 mV).
double median_is(double m) { return 1e-6 * std::exp(-(-0.02 + (3 - 1.5 * m) / 45) / median_slope) / 3; }

TEST(IdealityMedian, OddCountInBothOrders) {
  const std::vector<double> idealities = {1.10, 1.25, 1.18, 1.05, 1.30, 1.21, 1.15, 1.12, 1.28, 1.08, 1.20};
  const auto sweeps = median_sweeps(idealities);
  for (const auto& ordered : {sweeps, reversed_order(sweeps)}) {
    const auto result = fit::extract(ordered, phit, "median", std::nullopt, std::nullopt);
    EXPECT_NEAR(result.ideality, 1.18, 1e-12);
    EXPECT_NEAR(result.ideality_read, 1.18, 1e-12);
    EXPECT_NEAR(result.is / median_is(1.18), 1, 5e-4);
    ASSERT_EQ(result.readings.size(), idealities.size());
    for (const auto& reading : result.readings) {
      const auto index = static_cast<std::size_t>(std::lround((reading.vg - 0.2) / 0.025));
      EXPECT_NEAR(reading.ratio, idealities[index], 1e-12) << reading.vg;
    }
  }
}

TEST(IdealityMedian, EvenCountInBothOrders) {
  const std::vector<double> idealities = {1.10, 1.25, 1.18, 1.05, 1.30, 1.21, 1.15, 1.12, 1.28, 1.08, 1.20, 1.14};
  const auto sweeps = median_sweeps(idealities);
  const auto forward = fit::extract(sweeps, phit, "median", std::nullopt, std::nullopt);
  const auto backward = fit::extract(reversed_order(sweeps), phit, "median", std::nullopt, std::nullopt);
  EXPECT_NEAR(forward.ideality, (1.15 + 1.18) / 2, 1e-12);
  EXPECT_NEAR(backward.ideality, forward.ideality, 1e-15);
  EXPECT_NEAR(backward.is / forward.is, 1, 1e-12);
  EXPECT_NEAR(forward.is / median_is(1.165), 1, 5e-4);
}

// FAILURES
TEST(IdealityFailure, SweepWithoutItsDrainFailsWhenMIsRead) {
  const auto card = ideal_card(1.2);
  auto sweeps = fit::model_sweeps(card, tt, fit::gate_voltages(nom));
  ASSERT_NO_THROW(fit::extract(sweeps, phit, "nokit_card", std::nullopt, std::nullopt));
  sweeps[8].vd = 0;
  try {
    fit::extract(sweeps, phit, "nokit_card", std::nullopt, std::nullopt);
    FAIL() << "a sweep without V_D passed";
  } catch (const fit::FitError& error) {
    EXPECT_TRUE(mentions(error, "nokit_card")) << error.what();
    EXPECT_TRUE(mentions(error, "V_G = 0.35 V")) << error.what();
  }

  // Missing or garbled V_D, and a V_D known but below the reading
  for (const double vd : {0.0, -0.7, std::nan("")}) {
    sweeps[8].vd = vd;
    EXPECT_THROW(fit::read_ideality(sweeps[8], card.is, phit, 1.2), fit::FitError) << vd;
  }
  sweeps[8].vd = 1e-9;
  std::optional<fit::IdealityReading> reading;
  EXPECT_NO_THROW(reading = fit::read_ideality(sweeps[8], card.is, phit, 1.2));
  EXPECT_FALSE(reading);
}

TEST(IdealityFailure, GarbledIdealityOrIsFails) {
  const auto sweep = fit::model_sweeps(ideal_card(1.2), tt, {0.45}).front();
  for (const double m : {0.0, -1.2, std::nan(""), HUGE_VAL}) {
    EXPECT_THROW(fit::find_crossing(sweep, phit, m), fit::FitError) << m;
  }
  EXPECT_THROW(fit::extract({sweep}, phit, "nokit_card", std::nullopt, 0.0), fit::FitError);
  EXPECT_THROW(fit::read_ideality(sweep, 0, phit, 1.2), fit::FitError);
  EXPECT_THROW(fit::read_ideality(sweep, -1e-7, phit, 1.2), fit::FitError);
}

// Twelve sweeps, of which some have a V_D below the reading: ten readings pass, nine fail.
std::vector<fit::Sweep> sweeps_with_readings(int readings) {
  auto sweeps = median_sweeps({1.10, 1.25, 1.18, 1.05, 1.30, 1.21, 1.15, 1.12, 1.28, 1.08, 1.20, 1.14});
  for (std::size_t index = readings; index < sweeps.size(); ++index) sweeps[index].vd = 0.05;
  return sweeps;
}

TEST(IdealityFailure, TenReadingsPass) {
  const auto result = fit::extract(sweeps_with_readings(10), phit, "ten", std::nullopt, std::nullopt);
  EXPECT_EQ(result.readings.size(), 10u);
  ASSERT_EQ(result.unread.size(), 2u);
  EXPECT_NEAR(result.unread.front(), 0.2 + 0.025 * 10, 1e-12);
  EXPECT_EQ(result.crossings.size(), 12u);
  EXPECT_NEAR(result.ideality, (1.15 + 1.18) / 2, 1e-12);
}

TEST(IdealityFailure, NineReadingsFail) {
  try {
    fit::extract(sweeps_with_readings(9), phit, "nokit_card", std::nullopt, std::nullopt);
    FAIL() << "nine readings passed";
  } catch (const fit::FitError& error) {
    EXPECT_TRUE(mentions(error, "nokit_card")) << error.what();
    EXPECT_TRUE(mentions(error, "9 sweeps")) << error.what();
  }
}

// Eleven readings m_k = M + 0.01 (k - 5), whose median M lies 1e-3 either side of the limit.
std::vector<fit::Sweep> sweeps_around(double centre) {
  std::vector<double> idealities;
  for (int k = 0; k < 11; ++k) idealities.push_back(centre + 0.01 * ((k * 7) % 11 - 5));
  return median_sweeps(idealities);
}

TEST(IdealityFailure, MedianJustBelowTheLimitPasses) {
  const auto result = fit::extract(sweeps_around(fit::ideality_limit - 1e-3), phit, "below", std::nullopt,
                                   std::nullopt);
  EXPECT_NEAR(result.ideality, 1.499, 1e-12);
  EXPECT_EQ(result.crossings.size(), 11u);
}

TEST(IdealityFailure, MedianJustAboveTheLimitFails) {
  try {
    fit::extract(sweeps_around(fit::ideality_limit + 1e-3), phit, "nokit_card", std::nullopt, std::nullopt);
    FAIL() << "a median of 1.501 passed";
  } catch (const fit::FitError& error) {
    EXPECT_TRUE(mentions(error, "nokit_card")) << error.what();
    EXPECT_TRUE(mentions(error, "1.501")) << error.what();
  }
}

// With an ideality given, sweeps without their V_D are taken at it and give no reading, whether one or all of them
// lack it.
TEST(IdealityFailure, GivenIdealityNeedsNoDrain) {
  const auto card = ideal_card(1.2);
  const auto gates = fit::gate_voltages(nom);
  auto sweeps = fit::model_sweeps(card, tt, gates);
  sweeps[8].vd = 0;
  for (int pass = 0; pass < 2; ++pass) {
    fit::Extraction result;
    ASSERT_NO_THROW(result = fit::extract(sweeps, phit, "given", std::nullopt, 1.2)) << pass;
    EXPECT_TRUE(result.readings.empty()) << pass;
    EXPECT_TRUE(result.unread.empty()) << pass;
    EXPECT_DOUBLE_EQ(result.ideality, 1.2) << pass;
    EXPECT_EQ(result.crossings.size(), gates.size()) << pass;
    EXPECT_NEAR(result.is / card.is, 1, 1e-4) << pass;
    for (auto& sweep : sweeps) sweep.vd = 0;
  }
}

// With an ideality given, the readings are only reported, so a median above the limit is reported and not an error.
TEST(IdealityFailure, GivenIdealityReportsAMedianAboveTheLimit) {
  const auto sweeps = sweeps_around(1.6);
  fit::Extraction result;
  ASSERT_NO_THROW(result = fit::extract(sweeps, phit, "given", std::nullopt, 1.0));
  EXPECT_DOUBLE_EQ(result.ideality, 1.0);
  EXPECT_NEAR(result.ideality_read, 1.6, 1e-12);
  EXPECT_EQ(result.readings.size(), 11u);
}

// AT 100 C
// A p-type core with m = 1.2 and V_T0 = 0.158 V at SS (0.63 V). On the sweep at V_G = 0.63 V the net current reaches
// 0.1 I_S at V_DS of 33.9 mV, 1.05 phi_t, where I_R is 0.074 I_S, 43 percent of I_F, and the ratio over the
// universal curve would read 0.70, as m (0.1/i_f) u(i_f)/u(0.1) gives. The reading is refused there, and taken on
// the sweep at V_G = 0.3 V, 340 mV from V_D. The guard refuses it as well: its guard point lies past V_D, where
// |I_D| is I_R.
TEST(IdealityAt100C, ReadingNearTheDrainIsRefused) {
  const double m = 1.2;
  auto card = ideal_card(m, -1);
  card.vt0 = 0.158;
  const double low_gate = 0.3;
  const double rail = ss.nom_voltage;
  const auto sweeps = fit::model_sweeps(card, ss, {low_gate, rail});

  // V_S of i_f = 0.1 by bisection on the model
  auto level_source = [&](double vg) {
    double low = vg - 0.9, high = rail;
    for (int step = 0; step < 100; ++step) {
      const double middle = (low + high) / 2;
      (fit::normalised_current(card, ss, rail, vg, middle) > fit::ideality_level * card.is ? low : high) = middle;
    }
    return (low + high) / 2;
  };
  const double near_drain = rail - level_source(rail);
  EXPECT_NEAR(near_drain, 0.0339, 5e-4);
  EXPECT_LT(near_drain, fit::ideality_drain_phit * hot);

  EXPECT_FALSE(fit::read_ideality(sweeps[1], card.is, hot, m));
  const double reverse = -fit::normalised_current(card, ss, rail, rail, rail + 1) / card.is;
  const double forward = fit::ideality_level + reverse;
  const double would_read = fit::departure_at(sweeps[1], card.is, fit::ideality_level, hot).ratio;
  EXPECT_NEAR(reverse, 0.074, 1e-3);
  EXPECT_GT(reverse, fit::ideality_level / fit::guard_factor);
  EXPECT_NEAR(would_read, m * fit::ideality_level / forward * universal(forward) / universal(fit::ideality_level),
              1e-3);
  EXPECT_LT(would_read, 0.6 * m);

  const auto reading = fit::read_ideality(sweeps[0], card.is, hot, m);
  ASSERT_TRUE(reading);
  EXPECT_NEAR(reading->ratio, m, 1e-3);
  EXPECT_NEAR(reading->vs, level_source(low_gate), 1e-5);
  EXPECT_GT(rail - reading->vs, 0.3);
  RecordProperty("vds_near_drain", std::to_string(near_drain));
  RecordProperty("refused_ratio", std::to_string(would_read));
}

// The same device over the whole V_G list: the sweeps whose level lies within 5 phi_t of V_D are unread, and m
// reads as the card's from the rest.
TEST(IdealityAt100C, ExtractionLeavesTheTopSweepsUnread) {
  const double m = 1.2;
  auto card = ideal_card(m, -1);
  card.vt0 = 0.158;
  const auto gates = fit::gate_voltages(ss.nom_voltage);
  const auto sweeps = fit::model_sweeps(card, ss, gates);
  const auto result = fit::extract(sweeps, hot, "low-threshold core at 100 C", std::nullopt, std::nullopt);
  EXPECT_NEAR(result.ideality, m, 1e-3);
  ASSERT_FALSE(result.unread.empty());
  EXPECT_DOUBLE_EQ(result.unread.back(), ss.nom_voltage);
  EXPECT_EQ(result.readings.size() + result.unread.size(), gates.size());
  for (const auto& reading : result.readings) {
    EXPECT_GE(ss.nom_voltage - reading.vs, fit::ideality_drain_phit * hot) << reading.vg;
  }
  RecordProperty("readings", static_cast<int>(result.readings.size()));
}

}  // namespace
