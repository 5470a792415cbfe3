#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <vector>

#include "cards.h"
#include "model/model.h"

namespace eracm::model {
namespace {

using testing::n_card;
using testing::p_card;
using testing::terminals_of;

constexpr double gate_step = 1e-3;    // V between neighbouring points of the sweep
constexpr double source_step = 1e-4;  // V each side of V_S for the central difference
constexpr int points = 701;           // V_G from 0 to 0.7 V

// Gate charge in type-normalised voltages (v_d, v_g, v_s), as the simulator would see it after the mirror.
using GateCharge = std::function<double(double, double, double)>;

// C_gs = -dQ_G/dV_S along the gate sweep, in type-normalised voltages so both types give positive values.
std::vector<double> gate_source_sweep(const GateCharge& gate_charge, double vd) {
  std::vector<double> values;
  for (int index = 0; index < points; ++index) {
    double vg = index * gate_step;
    double up = gate_charge(vd, vg, source_step);
    double down = gate_charge(vd, vg, -source_step);
    values.push_back(-(up - down) / (2 * source_step));
  }
  return values;
}

// STEP CHECK
// The intrinsic C_gs can rise at most like exp(V_G/(n phi_t)), whose second difference over a step h is
// (h/(n phi_t))^2 times its value. We allow twice that, plus 1e-26 F for the rounding of the central difference.
struct StepReport {
  int violations = 0;
  double worst_ratio = 0;
  double worst_gate = 0;
};

StepReport check_steps(const std::vector<double>& values, double overlap, double slope_factor) {
  double rate = gate_step / (slope_factor * thermal_voltage(25));
  StepReport report;
  for (std::size_t index = 1; index + 1 < values.size(); ++index) {
    double second = std::fabs(values[index + 1] - 2 * values[index] + values[index - 1]);
    double largest = std::max({std::fabs(values[index - 1] - overlap), std::fabs(values[index] - overlap),
                               std::fabs(values[index + 1] - overlap)});
    double bound = 2 * rate * rate * largest + 1e-26;
    double ratio = second / bound;
    if (ratio > 1) ++report.violations;
    if (ratio > report.worst_ratio) {
      report.worst_ratio = ratio;
      report.worst_gate = index * gate_step;
    }
  }
  return report;
}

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

std::string describe(const StepReport& report) {
  std::ostringstream text;
  text << report.violations << " steps past the bound, worst " << report.worst_ratio << " of it at V_G "
       << report.worst_gate << " V";
  return text.str();
}

// SMOOTH LIMIT
TEST(Smoothness, GateSourceCapacitanceHasNoStepFromWeakToStrongInversion) {
  Instance instance{20e-9, 2};
  for (const Parameters& card : {n_card(), p_card()}) {
    for (double vd : {0.7, 0.2, 0.1, 0.05}) {
      auto values = gate_source_sweep(product_gate_charge(card, instance), vd);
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
      StepReport report = check_steps(gate_source_sweep(held, vd), card.cgso * 2, card.n);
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
    EXPECT_EQ(check_steps(gate_source_sweep(held, 0.7), card.cgso * 2, card.n).violations, 0);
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
