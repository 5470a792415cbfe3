#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <vector>

#include "cards.h"
#include "model/model.h"
#include "smoothness.h"

namespace eracm::model {
namespace {

using testing::check_steps;
using testing::describe;
using testing::gate_source_sweep;
using testing::gate_step;
using testing::GateCharge;
using testing::n_card;
using testing::p_card;
using testing::StepReport;
using testing::terminals_of;

constexpr int points = 701;  // V_G from 0 to 0.7 V

// PLAN'S HARD HOLD
// Negative control only: the drain charge held at q_dsat with a max, as the first plan had it. The check above
// must find the step that this puts into C_gs where q_d crosses q_dsat.
double held_gate_charge(const Parameters& card, double nfin, double vd, double vg, double vs) {
  double phit = thermal_voltage(25);
  double vp = (vg - card.vt0 + card.sigma * (vd + vs)) / card.n;
  double qs = charge_of_voltage((vp - vs) / phit);
  double qd = charge_of_voltage((vp - vd) / phit);
  double radical = std::sqrt((1 + card.zeta) * (1 + card.zeta) + 2 * card.zeta * qs);
  double q_dsat = qs * (1 - 2 / ((1 + card.zeta) + radical));
  double a = qs, b = std::max(qd, q_dsat);
  double inversion =
      -card.cox * nfin * card.n * phit * (3 * (a + b) + 2 * (a * a + a * b + b * b)) / (3 * (2 + a + b));
  return -inversion / card.n + card.cgso * nfin * (vg - vs) + card.cgdo * nfin * (vg - vd);
}

// V_G at which q_d meets q_dsat in the held copy, or -1 when the sweep does not reach it.
double hold_release_gate(const Parameters& card, double vd) {
  double phit = thermal_voltage(25);
  for (int index = 0; index < points; ++index) {
    double vg = index * gate_step;
    double vp = (vg - card.vt0 + card.sigma * vd) / card.n;
    double qs = charge_of_voltage(vp / phit);
    double qd = charge_of_voltage((vp - vd) / phit);
    double radical = std::sqrt((1 + card.zeta) * (1 + card.zeta) + 2 * card.zeta * qs);
    if (qd > qs * (1 - 2 / ((1 + card.zeta) + radical))) return vg;
  }
  return -1;
}

GateCharge product_gate_charge(const Parameters& card, const Instance& instance) {
  return [card, instance](double vd, double vg, double vs) {
    return card.type * evaluate(card, instance, terminals_of(card, vd, vg, vs)).qg;
  };
}


// SMOOTH LIMIT
TEST(Smoothness, GateSourceCapacitanceHasNoStepFromWeakToStrongInversion) {
  Instance instance{20e-9, 2};
  for (const Parameters& card : {n_card(), p_card()}) {
    for (double vd : {0.7, 0.2, 0.1, 0.05}) {
      auto values = gate_source_sweep(product_gate_charge(card, instance), vd, points);
      StepReport report = check_steps(values, card.cgso * instance.nfin, card.n);
      EXPECT_EQ(report.violations, 0) << "type " << card.type << " V_D " << vd << ": " << describe(report);
      std::printf("type %+d V_D %.2f V: %s\n", card.type, vd, describe(report).c_str());
      EXPECT_TRUE(std::all_of(values.begin(), values.end(), [](double c) { return std::isfinite(c) && c > 0; }));
    }
  }
}

TEST(Smoothness, LowDrainSweepsCrossTheOnsetOfSaturation) {
  // At V_D = 0.7 V the device is past vdsat over the whole sweep, so the onset is crossed only at the low drains.
  Instance instance{20e-9, 2};
  for (const Parameters& card : {n_card(), p_card()}) {
    auto ratio = [&](double vd, double vg) {
      return vd / evaluate(card, instance, terminals_of(card, vd, vg, 0)).vdsat;
    };
    for (double vd : {0.1, 0.05}) {
      EXPECT_GT(ratio(vd, 0), 1) << "type " << card.type << " V_D " << vd;
      EXPECT_LT(ratio(vd, 0.7), 1) << "type " << card.type << " V_D " << vd;
    }
    for (double vg = 0; vg <= 0.7 + 1e-12; vg += 0.05) EXPECT_GT(ratio(0.7, vg), 1) << "V_G " << vg;
  }
}

TEST(Smoothness, CheckFindsTheStepOfTheHardHold) {
  for (const Parameters& card : {n_card(), p_card()}) {
    GateCharge held = [card](double d, double g, double s) { return held_gate_charge(card, 2, d, g, s); };
    for (double vd : {0.1, 0.05}) {
      StepReport report = check_steps(gate_source_sweep(held, vd, points), card.cgso * 2, card.n);
      double release = hold_release_gate(card, vd);
      ASSERT_GT(release, 0) << "type " << card.type << " V_D " << vd;
      EXPECT_GT(report.violations, 0) << "type " << card.type << " V_D " << vd << ": " << describe(report);
      std::printf("hard hold, type %+d V_D %.2f V, release at V_G %.3f V: %s\n", card.type, vd, release,
                  describe(report).c_str());
      EXPECT_GT(report.worst_ratio, 10) << "type " << card.type << " V_D " << vd;
      EXPECT_NEAR(report.worst_gate, release, 2 * gate_step) << "type " << card.type << " V_D " << vd;
    }

    // without a release inside the sweep the held copy is as smooth as the product
    EXPECT_LT(hold_release_gate(card, 0.7), 0);
    EXPECT_EQ(check_steps(gate_source_sweep(held, 0.7, points), card.cgso * 2, card.n).violations, 0);
  }
}

TEST(Smoothness, CheckFailsOnPlantedJumpAndPassesAnExponential) {
  double phit = thermal_voltage(25);
  std::vector<double> exponential, jumped;
  for (int index = 0; index < points; ++index) {
    double value = 1e-20 * std::exp(index * gate_step / (1.02 * phit) * 0.999);
    exponential.push_back(value);
    jumped.push_back(value * (index >= 300 ? 1.01 : 1));
  }
  EXPECT_EQ(check_steps(exponential, 0, 1.02).violations, 0);
  EXPECT_GT(check_steps(jumped, 0, 1.02).violations, 0);
  // the same jump placed second, and a rise faster than the exponential, are also found
  std::vector<double> reversed(jumped.rbegin(), jumped.rend());
  EXPECT_GT(check_steps(reversed, 0, 1.02).violations, 0);
  std::vector<double> steep;
  for (int index = 0; index < points; ++index) steep.push_back(1e-20 * std::exp(index * gate_step / (1.02 * phit) * 1.5));
  EXPECT_GT(check_steps(steep, 0, 1.02).violations, 0);
}

}  // namespace
}  // namespace eracm::model
