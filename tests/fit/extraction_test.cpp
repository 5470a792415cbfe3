#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <optional>
#include <sstream>

#include "fit/detail.h"
#include "fit/fit.h"

namespace {

namespace fit = eracm::fit;
namespace model = eracm::model;

constexpr double nom = 0.7;
const double phit = model::thermal_voltage(25);

model::Parameters core_card(int type = 1) {
  model::Parameters parameters;
  parameters.type = type;
  parameters.is = 3.85e-7;
  parameters.n = 1.015;
  parameters.vt0 = 0.32;
  parameters.cox = 5e-17;
  return parameters;
}

// A sweep whose ratio I_D/(phi_t g_ms) is exactly ratio(V_S), for the selection rules alone.
template <typename Current, typename Ratio>
fit::Sweep shaped_sweep(double vg, Current current, Ratio ratio) {
  fit::Sweep sweep;
  sweep.vg = vg;
  sweep.vs = fit::source_voltages(vg);
  for (const double vs : sweep.vs) {
    const double id = current(vs);
    const double gms = id / (phit * ratio(vs));
    sweep.id.push_back(id);
    sweep.gms.push_back(gms);
    sweep.gmg.push_back(gms / 1.02);
    sweep.gmd.push_back(gms * 0.01);
  }
  return sweep;
}

fit::Sweep reversed(fit::Sweep sweep) {
  for (auto* values : {&sweep.vs, &sweep.id, &sweep.gms, &sweep.gmg, &sweep.gmd}) {
    std::reverse(values->begin(), values->end());
  }
  return sweep;
}

double logistic(double u) { return 1 / (1 + std::exp(-u)); }

// HAND CALCULATION
// At x = 0 the core gives i_f = 3, so I_F = 3 I_S and I_F/(phi_t g_ms) = (1 + sqrt(4))/2 = 1.5 exactly.
TEST(HandCalculation, CoreAtPinchOff) {
  const auto card = core_card();
  const double vg = 0.5;
  const double vp = (vg - card.vt0) / card.n;
  const double id = fit::normalised_current(card, nom, nom, vg, vp);
  EXPECT_NEAR(id / card.is, 3.0, 1e-7);  // i_r at V_D = 0.7 V is about 1e-8

  const double step = 1e-6;
  const double gms = -(fit::normalised_current(card, nom, nom, vg, vp + step) -
                       fit::normalised_current(card, nom, nom, vg, vp - step)) / (2 * step);
  EXPECT_NEAR(id / (phit * gms), 1.5, 1e-6);
  EXPECT_NEAR(gms, 2 * card.is / phit, 2 * card.is / phit * 1e-6);  // g_ms = 2 I_S/phi_t (sqrt(1 + i_f) - 1)
}

// CORE DEVICE
// The bracket is 1 mV wide, 0.039 in x, and the ratio and the current are interpolated linearly inside it. The
// curvature of i_f(x) near i_f = 3 leaves I_S about 3e-5 low, so the bound is 1e-4. n from g_ms/g_mg is exact but
// for the central differences and i_r at V_D = 0.7 V.
TEST(Extraction, RecoversTheCoreDevice) {
  const auto card = core_card();
  const auto sweeps = fit::model_sweeps(card, nom, fit::gate_voltages(nom));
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
  const auto n_type = fit::extract(fit::model_sweeps(core_card(1), nom, gates), phit, "n", nom);
  const auto p_type = fit::extract(fit::model_sweeps(core_card(-1), nom, gates), phit, "p", nom);
  // The mirror V -> 0.7 V - V rounds in the last bit, which moves the figures by about 1e-9.
  EXPECT_NEAR(p_type.is / n_type.is, 1, 1e-8);
  EXPECT_NEAR(p_type.n_ratio, n_type.n_ratio, 1e-8);
  EXPECT_NEAR(p_type.vt0, n_type.vt0, 1e-8);

  const auto terminals = fit::terminals_of(-1, nom, 0.7, 0.45, 0.1);
  EXPECT_DOUBLE_EQ(terminals.vd, 0.0);
  EXPECT_DOUBLE_EQ(terminals.vg, 0.25);
  EXPECT_DOUBLE_EQ(terminals.vs, 0.6);
  EXPECT_DOUBLE_EQ(terminals.vb, 0.7);
  EXPECT_GT(fit::normalised_current(core_card(-1), nom, 0.7, 0.6, 0), 0);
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

  const auto result = fit::extract(fit::model_sweeps(card, nom, fit::gate_voltages(nom)), phit, "dibl", nom);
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

// The deepest crossing that can be taken lies guard_offset before the end of the sweep, and its guard current is
// then read in the last interval. Both are interpolated there.
TEST(Crossing, GuardCurrentInTheLastInterval) {
  const double vg = 0.4;
  const double target = vg - fit::guard_offset - 0.0004;
  auto current = [](double vs) { return vs > 0.35 ? 1e-9 * (2 - vs) : 1e-6 * (2 - vs); };
  auto ratio = [&](double vs) { return 1.5 - 2 * (vs - target); };
  const auto crossing = fit::find_crossing(shaped_sweep(vg, current, ratio), phit);
  ASSERT_TRUE(crossing);
  EXPECT_NEAR(crossing->vs, target, 1e-12);
  EXPECT_NEAR(crossing->id, current(target), 1e-18);
  EXPECT_NEAR(crossing->reference, current(vg - 0.0004), 1e-21);
}

TEST(Crossing, RisingCrossingIsNotTaken) {
  auto current = [](double vs) { return 1e-5 * std::exp(-vs / 0.05); };
  auto ratio = [](double vs) { return 1.5 + 2 * vs; };  // rises through 1.5 at V_S = 0
  EXPECT_FALSE(fit::find_crossing(shaped_sweep(0.4, current, ratio), phit));
}

// LEAKAGE GUARD
// The channel current falls e-fold in 25 mV of V_S above a leakage floor of 1 pA. The genuine crossing sits at
// V_S = -0.2 V + 10 mV ln 5, where 0.15 V deeper the current is about e^6 smaller. A leakage bump makes the ratio
// fall through 1.5 a second time near V_S = 0.21 V, on the floor, where the current 0.15 V deeper is nearly the
// same.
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
// left out rather than taken or thrown.
TEST(LeakageGuard, GuardPointPastTheSweepIsNotTaken) {
  const double inside = vg_guard - fit::guard_offset - 0.002;
  const double outside = vg_guard - fit::guard_offset + 0.002;
  auto current = [](double vs) { return 1e-6 * std::exp(-vs / 0.025); };
  for (const double target : {inside, outside}) {
    auto ratio = [&](double vs) { return 1.5 - (vs - target); };
    const auto sweep = shaped_sweep(vg_guard, current, ratio);
    std::optional<fit::Crossing> crossing;
    ASSERT_NO_THROW(crossing = fit::find_crossing(sweep, phit));
    EXPECT_EQ(static_cast<bool>(crossing), target == inside) << target;
  }
}

// CROSSING COUNT
std::vector<fit::Sweep> sweeps_with_crossings(int crossing, int without) {
  const auto gates = fit::gate_voltages(nom);
  std::vector<double> chosen(gates.begin(), gates.begin() + crossing + without);
  auto sweeps = fit::model_sweeps(core_card(), nom, chosen);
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
  const auto sweep = fit::model_sweeps(card, nom, {nom}).front();
  const double largest = sweep.id.front() / card.is;
  EXPECT_NO_THROW(fit::departure_at(sweep, card.is, largest * 0.999, phit));
  EXPECT_THROW(fit::departure_at(sweep, card.is, largest * 1.001, phit), fit::FitError);
}

TEST(Departure, LevelBelowTheSweepFails) {
  const auto card = core_card();
  // At V_G = 0.45 V the sweep ends at V_DS = 0.25 V with i_f near 2e-5.
  const auto sweep = fit::model_sweeps(card, nom, {0.45}).front();
  EXPECT_NO_THROW(fit::departure_at(sweep, card.is, 1e-4, phit));
  EXPECT_THROW(fit::departure_at(sweep, card.is, 1e-7, phit), fit::FitError);
}

TEST(Departure, ExtractionFailsWhenALevelIsOutOfReach) {
  auto card = core_card();
  card.vt0 = 0.65;  // i_f reaches about 90 on the V_G = 0.7 V sweep
  const auto sweeps = fit::model_sweeps(card, nom, fit::gate_voltages(nom));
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
// the current is linear there, so the reference at V_S = -0.0005 V + 0.15 V is exactly 0.8505 uA.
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
  EXPECT_NEAR(crossing->reference, 0.8505e-6, 1e-18);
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
  const auto sweep = fit::model_sweeps(core_card(), nom, {0.45}).front();
  const auto parsed = fit::parse_sweep(table_text(sweep), "sweep_vs_nokit", 0.45);
  ASSERT_EQ(parsed.vs.size(), 901u);
  EXPECT_DOUBLE_EQ(parsed.id[100], sweep.id[100]);
}

TEST(SweepTable, TruncatedTableFails) {
  const auto sweep = fit::model_sweeps(core_card(), nom, {0.45}).front();
  auto text = table_text(sweep);
  const auto cut = text.rfind('\n', text.size() - 2);
  EXPECT_THROW(fit::parse_sweep(text.substr(0, cut + 1), "sweep_vs_nokit", 0.45), fit::FitError);  // whole row
  EXPECT_THROW(fit::parse_sweep(text.substr(0, cut + 20), "sweep_vs_nokit", 0.45), std::runtime_error);  // mid row
}

TEST(SweepTable, GarbledTableFails) {
  const auto sweep = fit::model_sweeps(core_card(), nom, {0.45}).front();
  auto text = table_text(sweep);
  auto garbled = text;
  garbled.replace(garbled.find('\n', 500) + 3, 4, "x.y1");
  EXPECT_THROW(fit::parse_sweep(garbled, "sweep_vs_nokit", 0.45), std::runtime_error);
  EXPECT_THROW(fit::parse_sweep(text, "sweep_vs_nokit", 0.475), fit::FitError);  // V_S off the plan
  EXPECT_THROW(fit::parse_sweep("", "sweep_vs_nokit", 0.45), std::runtime_error);
}

TEST(SweepTable, NonFiniteOrUnorderedSweepFails) {
  auto sweep = fit::model_sweeps(core_card(), nom, {0.45}).front();
  auto unordered = sweep;
  std::swap(unordered.vs[10], unordered.vs[11]);
  EXPECT_THROW(fit::find_crossing(unordered, phit), fit::FitError);
  auto short_column = sweep;
  short_column.gmg.pop_back();
  EXPECT_THROW(fit::find_crossing(short_column, phit), fit::FitError);
}

// BIAS PLAN
TEST(BiasPlan, GatesAndSources) {
  const auto gates = fit::gate_voltages(nom);
  ASSERT_EQ(gates.size(), 23u);
  EXPECT_DOUBLE_EQ(gates.front(), 0.15);
  EXPECT_NEAR(gates.back(), 0.7, 1e-12);
  const auto sources = fit::source_voltages(0.45);
  ASSERT_EQ(sources.size(), 901u);
  EXPECT_NEAR(sources.front(), -0.45, 1e-12);
  EXPECT_NEAR(sources.back(), 0.45, 1e-12);
  EXPECT_EQ(fit::card_type("nmos_rvt"), 1);
  EXPECT_EQ(fit::card_type("pmos_slvt"), -1);
  EXPECT_THROW(fit::card_type("nokit_rvt"), fit::FitError);
}

}  // namespace
