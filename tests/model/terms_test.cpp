#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include "cards.h"
#include "model/model.h"

namespace eracm::model {
namespace {

using testing::n_width_card;
using testing::p_width_card;
using testing::terminals_of;

constexpr double step = 1e-3;  // V each side for the central differences

double relative(double a, double b) {
  double scale = std::fmax(std::fabs(a), std::fabs(b));
  return scale == 0 ? 0 : std::fabs(a - b) / scale;
}

// Current into the drain in type-normalised voltages, positive for both types in forward operation.
double current(const Parameters& card, const Instance& instance, double vd, double vg, double vs) {
  return card.type * evaluate(card, instance, terminals_of(card, vd, vg, vs)).id;
}

std::string error_of(const Parameters& card, const Instance& instance, const Terminals& bias) {
  try {
    evaluate(card, instance, bias);
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return "";
}

// Every term but the slope factor and the ideality off, so that far below threshold
// I_D is exp((V_G - vt0)/(n m phi_t) - V_S/(m phi_t)) times a constant.
Parameters weak_card(Parameters card, double ideality) {
  card.n = 1.14;
  card.ideality = ideality;
  card.sigma = 0;
  card.zeta = 0;
  card.theta = 0;
  card.lambda = 0;
  card.gain = 0;
  return card;
}

// WEAK-INVERSION SLOPES
TEST(ModelTerms, WeakInversionSlopesAreNTimesIdealityAtTheGateAndIdealityAtTheSource) {
  const Instance instance{130e-9, 1, 740e-9};
  const double phit = thermal_voltage(25);
  const double vd = 1.2, vg = -0.15, vs = 0;
  for (const Parameters& width_card : {n_width_card(), p_width_card()}) {
    for (double ideality : {1.19, 1.0}) {
      const Parameters card = weak_card(width_card, ideality);
      const State state = evaluate(card, instance, terminals_of(card, vd, vg, vs));
      ASSERT_LT(state.forward, 1e-4) << "type " << card.type << " is not deep in weak inversion";

      const double gate = (std::log(current(card, instance, vd, vg + step, vs)) -
                           std::log(current(card, instance, vd, vg - step, vs))) / (2 * step);
      const double source = (std::log(current(card, instance, vd, vg, vs + step)) -
                             std::log(current(card, instance, vd, vg, vs - step))) / (2 * step);
      const double gate_slope = 1 / (phit * gate);
      const double source_slope = -1 / (phit * source);
      std::printf("type %+d ideality %.2f: gate slope %.6f against %.6f, source slope %.6f against %.6f\n", card.type,
                  ideality, gate_slope, card.n * ideality, source_slope, ideality);
      EXPECT_NEAR(gate_slope / (1.14 * ideality), 1, 1e-3) << "type " << card.type << " ideality " << ideality;
      EXPECT_NEAR(source_slope / ideality, 1, 1e-3) << "type " << card.type << " ideality " << ideality;
    }
  }
}

// DRAIN-INDUCED BARRIER LOWERING
// Far below threshold with V_S = 0, ln I_D moves with V_D by sigma vdibl asinh(V_D/vdibl)/(n m phi_t), and by
// sigma V_D/(n m phi_t) at vdibl = 0. Both drain voltages are far above phi_t, so the reverse current is below 1e-5.
double barrier_log_ratio(const Parameters& card, double low, double high) {
  const Instance instance{130e-9, 1, 740e-9};
  return std::log(current(card, instance, high, -0.2, 0) / current(card, instance, low, -0.2, 0));
}

TEST(ModelTerms, DrainBarrierLoweringFollowsTheAsinhOfTheDrainVoltage) {
  const double low = 0.4, high = 1.2;
  for (Parameters card : {n_width_card(), p_width_card()}) {
    card.sigma = 0.05;
    card.vdibl = 0.25;
    card.zeta = 0;
    card.theta = 0;
    card.lambda = 0;
    card.gain = 0;
    const double scale = card.n * card.ideality * thermal_voltage(25);
    ASSERT_LT(evaluate(card, {130e-9, 1, 740e-9}, terminals_of(card, high, -0.2, 0)).forward, 1e-4);

    const double soft = card.sigma * card.vdibl * (std::asinh(high / card.vdibl) - std::asinh(low / card.vdibl)) / scale;
    const double linear = card.sigma * (high - low) / scale;
    const double measured = barrier_log_ratio(card, low, high);
    std::printf("type %+d vdibl 0.25 V: ln ratio %.6f against %.6f (linear form %.6f)\n", card.type, measured, soft,
                linear);
    EXPECT_NEAR(measured / soft, 1, 1e-3) << "type " << card.type;

    card.vdibl = 0;
    const double linear_measured = barrier_log_ratio(card, low, high);
    EXPECT_NEAR(linear_measured / linear, 1, 1e-3) << "type " << card.type;

    // far above the drain voltages the asinh form is the linear one
    card.vdibl = 1e3;
    EXPECT_NEAR(barrier_log_ratio(card, low, high) / linear_measured, 1, 1e-6) << "type " << card.type;
  }
}

TEST(ModelTerms, ExchangingSourceAndDrainFlipsCurrentExactlyWithTheAsinhBarrier) {
  const Instance instance{150e-9, 1, 1e-6, 2};
  int compared = 0, nonzero = 0, below_bulk = 0;
  for (const Parameters& card : {n_width_card(), p_width_card()}) {
    ASSERT_GT(card.vdibl, 0);
    for (double vg : {-0.2, 0.3, 0.8, 1.2}) {
      for (double vs : {-0.3, -0.05, 0.0, 0.05, 0.4, 1.2}) {
        for (double vd : {-0.3, -0.05, 0.0, 0.05, 0.4, 1.2, vs + 1e-9}) {
          const Terminals bias = terminals_of(card, vd, vg, vs);
          const State state = evaluate(card, instance, bias);
          const State swapped = evaluate(card, instance, terminals_of(card, vs, vg, vd));
          EXPECT_EQ(swapped.id, -state.id) << "type " << card.type << " vg " << vg << " vs " << vs << " vd " << vd;
          ++compared;
          if (state.id != 0) ++nonzero;
          if (std::min(bias.vd, bias.vs) < 0) ++below_bulk;
        }
      }
    }
  }
  EXPECT_EQ(compared, 2 * 4 * 6 * 7);
  EXPECT_GT(nonzero, compared * 3 / 4);
  EXPECT_GT(below_bulk, compared / 4);
}

// GAIN
TEST(ModelTerms, GainScalesTheCurrentByTheMeanOfTheTwoCharges) {
  const Instance instance{260e-9, 1, 740e-9, 2, 2};
  for (Parameters card : {n_width_card(), p_width_card()}) {
    const double gain = card.gain;
    ASSERT_GT(gain, 0);
    card.zeta = 0;
    card.theta = 0;
    card.lambda = 0;
    Parameters without = card;
    without.gain = 0;

    const Terminals bias = terminals_of(card, 0.3, 1.0, 0.05);
    const State with_gain = evaluate(card, instance, bias);
    const State plain = evaluate(without, instance, bias);
    ASSERT_GT(with_gain.forward, 100) << "type " << card.type << " is not in strong inversion";
    ASSERT_GT(with_gain.q_drain, 1) << "type " << card.type;
    const double factor = 1 + gain * (with_gain.q_source + with_gain.q_drain) / 2;
    std::printf("type %+d gain %.2f: q_source %.6f, q_drain %.6f, current ratio %.9f\n", card.type, gain,
                with_gain.q_source, with_gain.q_drain, with_gain.id / plain.id);
    EXPECT_LE(relative(with_gain.id, plain.id * factor), 1e-12) << "type " << card.type;
    EXPECT_EQ(with_gain.q_source, plain.q_source);
    EXPECT_EQ(with_gain.q_drain, plain.q_drain);

    // x_s = 0 in deep saturation: q_source = 1 and q_drain near 1e-12, so I_D = 3 I_S (w/wref)(lref/l) m (1 + gain/2)
    card.sigma = 0;
    const double vs = 0.1;
    const State pinched = evaluate(card, instance, terminals_of(card, 0.95, card.vt0 + card.n * vs, vs));
    const double hand = 3 * card.is * 0.74 * 2 * 130.0 / 260.0 * (1 + gain / 2);
    EXPECT_NEAR(card.type * pinched.id / hand, 1, 1e-9) << "type " << card.type;
  }
}

// RANGES
TEST(ModelTerms, NewParametersJustPastTheirLimitsThrow) {
  const Terminals bias{0.5, 0.6, 0, 0};
  const Instance instance{130e-9, 1, 740e-9};
  auto with = [](const char* name, double value) {
    Parameters card = n_width_card();
    set(card, name, value);
    return card;
  };
  auto expect_refused = [&](const char* name, double value) {
    const Parameters card = with(name, value);
    const std::string message = error_of(card, instance, bias);
    EXPECT_NE(message.find(std::string("parameter ") + name), std::string::npos)
        << name << " = " << value << " gave '" << message << "'";
    EXPECT_THROW(capacitances(card, instance, bias), std::runtime_error) << name << " = " << value;
  };

  expect_refused("ideality", 0);
  expect_refused("ideality", -1e-15);
  EXPECT_TRUE(std::isfinite(evaluate(with("ideality", 1e-3), instance, bias).id));
  expect_refused("vdibl", -1e-15);
  EXPECT_NO_THROW(evaluate(with("vdibl", 0), instance, bias));
  EXPECT_NO_THROW(evaluate(with("vdibl", 1e-15), instance, bias));
  expect_refused("gain", -1e-15);
  EXPECT_NO_THROW(evaluate(with("gain", 0), instance, bias));
  for (const char* name : {"ideality", "vdibl", "gain"}) {
    expect_refused(name, std::nan(""));
    expect_refused(name, INFINITY);
    expect_refused(name, -INFINITY);
  }
}

// The finite check walks the card in its own order and names each parameter from parameter_names().
TEST(ModelTerms, NonFiniteValueOfEachParameterIsNamed) {
  const Terminals bias{0.5, 0.6, 0, 0};
  int named = 0;
  for (const auto& name : parameter_names()) {
    if (name == "type") continue;
    Parameters card = n_width_card();
    set(card, name, std::numeric_limits<double>::quiet_NaN());
    const std::string message = error_of(card, {130e-9, 1, 740e-9}, bias);
    EXPECT_NE(message.find("parameter " + name + " is not finite"), std::string::npos) << name << ": " << message;
    ++named;
  }
  EXPECT_EQ(named, 22);
}

// PARAMETER ACCESS
TEST(ModelTerms, NewParametersInCardOrderAndByName) {
  const std::vector<std::string> order = {"type",  "is",    "n",      "ideality", "vt0",  "cox",
                                          "sigma", "vdibl", "zeta",   "theta",    "gain", "lambda",
                                          "msat",  "cgso",  "cgdo",   "cj",       "mj",   "pb",
                                          "cjsw",  "mjsw",  "pbsw",   "lref",     "wref"};
  EXPECT_EQ(parameter_names(), order);

  Parameters card;
  EXPECT_EQ(get(card, "ideality"), 1);
  EXPECT_EQ(get(card, "vdibl"), 0);
  EXPECT_EQ(get(card, "gain"), 0);
  set(card, "ideality", 1.23);
  set(card, "vdibl", 0.31);
  set(card, "gain", 0.47);
  EXPECT_EQ(card.ideality, 1.23);
  EXPECT_EQ(card.vdibl, 0.31);
  EXPECT_EQ(card.gain, 0.47);
  EXPECT_EQ(get(card, "ideality"), 1.23);
  EXPECT_EQ(get(card, "vdibl"), 0.31);
  EXPECT_EQ(get(card, "gain"), 0.47);
  EXPECT_THROW(get(card, "Ideality"), std::runtime_error);
  EXPECT_THROW(set(card, "vdibl0", 0.1), std::runtime_error);
}

// STUDY FIELD
// weak_slope is reachable by name and is no card parameter; at 0 it leaves every current as the field unset does.
TEST(ModelTerms, WeakSlopeAtZeroGivesTheCurrentOfTheFieldUnset) {
  const auto& names = parameter_names();
  EXPECT_EQ(std::find(names.begin(), names.end(), "weak_slope"), names.end());
  Parameters named = n_width_card();
  set(named, "weak_slope", 1.5);
  EXPECT_EQ(named.weak_slope, 1.5);
  EXPECT_EQ(get(named, "weak_slope"), 1.5);
  set(named, "weak_slope", 0);
  EXPECT_EQ(get(named, "weak_slope"), 0);

  int compared = 0;
  for (const Parameters& unset : {testing::n_card(), testing::p_card(), n_width_card(), p_width_card()}) {
    Parameters zero = unset;
    set(zero, "weak_slope", 0);
    const Instance instance = unset.wref > 0 ? Instance{130e-9, 1, 740e-9} : Instance{20e-9, 2};
    for (double vg : {-0.2, 0.1, 0.35, 0.6, 1.2}) {
      for (double vd : {0.0, 0.05, 0.7, 1.2}) {
        const Terminals bias = terminals_of(unset, vd, vg, 0.02);
        EXPECT_EQ(evaluate(zero, instance, bias).id, evaluate(unset, instance, bias).id)
            << "type " << unset.type << " vg " << vg << " vd " << vd;
        ++compared;
      }
    }
  }
  EXPECT_EQ(compared, 4 * 5 * 4);
}

}  // namespace
}  // namespace eracm::model
