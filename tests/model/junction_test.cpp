#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "cards.h"
#include "model/model.h"

namespace eracm::model {
namespace {

using testing::n_width_card;
using testing::p_width_card;
using testing::terminals_of;

// CLOSED FORMS
// Charge from 0 V to the forward bias u and capacitance of C = c0 (1 - u/pb)^-mj, for u below the knee.
double power_law_charge(double zero_bias, double grading, double potential, double forward) {
  return zero_bias * potential / (1 - grading) * (1 - std::pow(1 - forward / potential, 1 - grading));
}

double power_law_capacitance(double zero_bias, double grading, double potential, double forward) {
  return zero_bias * std::pow(1 - forward / potential, -grading);
}

bool agrees(double value, double reference, double tolerance) {
  return std::fabs(value - reference) <= tolerance * std::fabs(reference);
}

struct Part {
  double zero_bias, grading, potential;
};

// DRAWN DEVICE
// A 740 nm by 130 nm device of the SG13G2 kit's drawing, one finger: ad = w z1 and pd = 2 (w + z1) with z1 = 340 nm,
// and a smaller source, so that no two of the four values are equal.
Instance drawn_device() {
  Instance instance{130e-9, 1, 740e-9};
  instance.area_drain = 2.516e-13;
  instance.perimeter_drain = 2.16e-6;
  instance.area_source = 1.406e-13;
  instance.perimeter_source = 1.12e-6;
  return instance;
}

// HAND CALCULATION
// At mj = 1/2 the power law is C = c0 / sqrt(1 - u/pb), Q = 2 c0 pb (1 - sqrt(1 - u/pb)), and past the knee
// k = pb/2 the line has C(k) = c0 sqrt(2) and dC/du = c0 sqrt(2) / pb.
TEST(Junction, PartAgainstAHandCalculation) {
  const double c0 = 1e-3, pb = 0.8;
  const double knee = pb / 2;
  struct Case {
    double forward, charge, capacitance;
  };
  const Case cases[] = {
      {-1.2, 2 * c0 * pb * (1 - std::sqrt(1 + 1.2 / pb)), c0 / std::sqrt(1 + 1.2 / pb)},
      {0.3, 2 * c0 * pb * (1 - std::sqrt(1 - 0.3 / pb)), c0 / std::sqrt(1 - 0.3 / pb)},
      {0.6, 2 * c0 * pb * (1 - std::sqrt(0.5)) + c0 * std::sqrt(2.0) * (0.6 - knee) +
                c0 * std::sqrt(2.0) / pb * (0.6 - knee) * (0.6 - knee) / 2,
       c0 * std::sqrt(2.0) + c0 * std::sqrt(2.0) / pb * (0.6 - knee)},
  };
  for (const Case& test : cases) {
    const JunctionPart part = junction_part(c0, 0.5, pb, test.forward);
    std::printf("mj 0.5, pb 0.8 V, u %+.1f V: Q %.10g C/m^2 against %.10g, C %.10g F/m^2 against %.10g\n",
                test.forward, part.charge, test.charge, part.capacitance, test.capacitance);
    EXPECT_NEAR(part.charge / test.charge, 1, 1e-12) << "u " << test.forward;
    EXPECT_NEAR(part.capacitance / test.capacitance, 1, 1e-12) << "u " << test.forward;
  }
  EXPECT_LT(junction_part(c0, 0.5, pb, -1.2).charge, 0);

  // a grading other than 1/2, on the perimeter part of the n-type card
  const Part side{5.2e-11, 0.28, 0.66};
  for (double forward : {-1.2, 0.3}) {
    const JunctionPart part = junction_part(side.zero_bias, side.grading, side.potential, forward);
    EXPECT_NEAR(part.charge / power_law_charge(side.zero_bias, side.grading, side.potential, forward), 1, 1e-12)
        << "u " << forward;
    EXPECT_NEAR(part.capacitance / power_law_capacitance(side.zero_bias, side.grading, side.potential, forward), 1,
                1e-12)
        << "u " << forward;
  }
}

// The drain line at V_DB = 1.2 V. ad Q_area is about twice pd Q_perimeter, and area and perimeter exchanged give a
// charge millions of times larger.
TEST(Junction, DrainLineAgainstAHandCalculation) {
  const Parameters card = n_width_card();
  ASSERT_GT(card.cj, 0);
  ASSERT_GT(card.cjsw, 0);
  const Terminals bias{1.2, 0.6, 0, 0};
  Instance bare{130e-9, 1, 740e-9};
  Instance drawn = bare;
  drawn.area_drain = 2.516e-13;
  drawn.perimeter_drain = 2.16e-6;
  const State with = evaluate(card, drawn, bias);
  const State without = evaluate(card, bare, bias);
  const double measured = with.qd - without.qd;

  const double area_charge = power_law_charge(card.cj, card.mj, card.pb, -1.2);
  const double perimeter_charge = power_law_charge(card.cjsw, card.mjsw, card.pbsw, -1.2);
  const double expected = -(drawn.area_drain * area_charge + drawn.perimeter_drain * perimeter_charge);
  const double exchanged = -(drawn.area_drain * perimeter_charge + drawn.perimeter_drain * area_charge);
  const double capacitance = drawn.area_drain * power_law_capacitance(card.cj, card.mj, card.pb, -1.2) +
                             drawn.perimeter_drain * power_law_capacitance(card.cjsw, card.mjsw, card.pbsw, -1.2);
  std::printf("V_DB 1.2 V: qd with the junction less qd without %.10g C, hand %.10g C (area %.4g C, perimeter "
              "%.4g C); exchanged %.4g C; cjd %.10g F, hand %.10g F\n",
              measured, expected, -drawn.area_drain * area_charge, -drawn.perimeter_drain * perimeter_charge,
              exchanged, with.cjd, capacitance);

  EXPECT_GT(expected, 0);
  EXPECT_TRUE(agrees(measured, expected, 1e-9)) << measured << " against " << expected;
  EXPECT_TRUE(agrees(with.qjd, expected, 1e-9)) << with.qjd << " against " << expected;
  EXPECT_TRUE(agrees(with.cjd, capacitance, 1e-9)) << with.cjd << " against " << capacitance;
  EXPECT_EQ(with.qjs, 0);
  EXPECT_EQ(with.cjs, 0);
  EXPECT_EQ(without.qjd, 0);

  // the same comparison refuses the usual mistakes
  EXPECT_FALSE(agrees(measured, exchanged, 1e-9));
  EXPECT_FALSE(agrees(measured, 2 * expected, 1e-9));
  EXPECT_FALSE(agrees(measured, expected / 2, 1e-9));
  EXPECT_FALSE(agrees(measured, -expected, 1e-9));
  EXPECT_FALSE(agrees(with.cjd, 2 * capacitance, 1e-9));
}

// CONTINUITY AT THE KNEE
TEST(Junction, ChargeAndCapacitanceAreContinuousAtTheKnee) {
  const Parameters n = n_width_card(), p = p_width_card();
  const std::vector<Part> parts = {{1e-3, 0.5, 0.8},   {n.cj, n.mj, n.pb},       {n.cjsw, n.mjsw, n.pbsw},
                                   {p.cj, p.mj, p.pb}, {p.cjsw, p.mjsw, p.pbsw}, {1e-3, 0.05, 0.3},
                                   {1e-3, 0.95, 1.1}};
  for (const Part& part : parts) {
    const auto at = [&](double forward) {
      return junction_part(part.zero_bias, part.grading, part.potential, forward);
    };
    const double knee = junction_knee * part.potential;
    const JunctionPart below = at(std::nextafter(knee, 0.0));
    const JunctionPart above = at(knee);
    EXPECT_NEAR(below.charge / above.charge, 1, 1e-9) << "mj " << part.grading << " pb " << part.potential;
    EXPECT_NEAR(below.capacitance / above.capacitance, 1, 1e-9) << "mj " << part.grading << " pb " << part.potential;

    // the line meets the slope of the power law too; one-sided differences are good to about 1e-5 here
    const double step = 1e-6 * part.potential;
    const double slope_below = (at(knee - step).capacitance - at(knee - 2 * step).capacitance) / step;
    const double slope_above = (at(knee + 2 * step).capacitance - at(knee + step).capacitance) / step;
    const double slope = part.zero_bias * part.grading / part.potential *
                         std::pow(1 - junction_knee, -part.grading - 1);
    EXPECT_NEAR(slope_below / slope, 1, 1e-4) << "mj " << part.grading << " pb " << part.potential;
    EXPECT_NEAR(slope_above / slope, 1, 1e-4) << "mj " << part.grading << " pb " << part.potential;

    EXPECT_EQ(at(0).charge, 0);
    EXPECT_EQ(at(0).capacitance, part.zero_bias);
  }
}

// Reverse bias, below the knee and past it, with no difference straddling the knee.
TEST(Junction, CapacitanceIsTheDerivativeOfTheCharge) {
  const Parameters n = n_width_card();
  const std::vector<Part> parts = {{1e-3, 0.5, 0.8}, {n.cj, n.mj, n.pb}, {n.cjsw, n.mjsw, n.pbsw}};
  const double step = 1e-6;
  int below = 0, past = 0, reverse = 0;
  for (const Part& part : parts) {
    const double knee = junction_knee * part.potential;
    for (double ratio : {-2.0, -0.5, 0.25, 0.45, 0.55, 0.9, 1.5}) {
      const double forward = ratio * part.potential;
      ASSERT_GT(std::fabs(forward - knee), 2 * step);
      const double difference =
          (junction_part(part.zero_bias, part.grading, part.potential, forward + step).charge -
           junction_part(part.zero_bias, part.grading, part.potential, forward - step).charge) /
          (2 * step);
      const double capacitance = junction_part(part.zero_bias, part.grading, part.potential, forward).capacitance;
      EXPECT_NEAR(difference / capacitance, 1, 1e-7) << "mj " << part.grading << " u " << forward;
      if (forward < 0) ++reverse;
      if (forward > 0 && forward < knee) ++below;
      if (forward > knee) ++past;
    }
  }
  EXPECT_EQ(reverse, 6);
  EXPECT_EQ(below, 6);
  EXPECT_EQ(past, 9);
}

// INVARIANTS
// Normalised (V_D, V_G, V_S) in reverse and forward bias on either junction, V_S above V_D and below it.
const std::vector<std::vector<double>> junction_biases = {
    {1.2, 0.6, 0.1}, {0.05, 0.8, 0.3}, {-0.4, 0.3, 0.2}, {0.3, 0.0, -0.4}, {-0.2, 0.7, -0.3}};

TEST(Junction, ChargeSumsToZeroAndChannelTermsStayAsTheyWere) {
  int compared = 0;
  for (const Parameters& card : {n_width_card(), p_width_card()}) {
    ASSERT_GT(card.cj, 0);
    const Instance drawn = drawn_device();
    const Instance bare{130e-9, 1, 740e-9};
    for (const auto& bias : junction_biases) {
      const Terminals terminals = terminals_of(card, bias[0], bias[1], bias[2]);
      const State with = evaluate(card, drawn, terminals);
      const State without = evaluate(card, bare, terminals);
      const std::string where = "type " + std::to_string(card.type) + " vd " + std::to_string(bias[0]) + " vs " +
                                std::to_string(bias[2]);

      const double total = with.qg + with.qd + with.qs + with.qb;
      const double size = std::fabs(with.qg) + std::fabs(with.qd) + std::fabs(with.qs) + std::fabs(with.qb);
      EXPECT_LE(std::fabs(total), 1e-14 * size) << where;
      EXPECT_NE(with.qjd, 0) << where;
      EXPECT_NE(with.qjs, 0) << where;
      EXPECT_NEAR((with.qd - without.qd) / with.qjd, 1, 1e-9) << where;
      EXPECT_NEAR((with.qs - without.qs) / with.qjs, 1, 1e-9) << where;
      EXPECT_NEAR((without.qb - with.qb) / (with.qjd + with.qjs), 1, 1e-9) << where;

      EXPECT_EQ(with.id, without.id) << where;
      EXPECT_EQ(with.qg, without.qg) << where;
      EXPECT_EQ(with.qi, without.qi) << where;
      const Capacitances gate_with = capacitances(card, drawn, terminals);
      const Capacitances gate_without = capacitances(card, bare, terminals);
      EXPECT_EQ(gate_with.cgg, gate_without.cgg) << where;
      EXPECT_EQ(gate_with.cgs, gate_without.cgs) << where;
      EXPECT_EQ(gate_with.cgd, gate_without.cgd) << where;
      ++compared;
    }
  }
  EXPECT_EQ(compared, 10);
}

// cjd = dqjd/dV_D in raw terminal volts for both types, since the type sign enters twice.
TEST(Junction, StateCapacitanceIsTheDerivativeOfTheStateCharge) {
  const double step = 1e-6;
  for (const Parameters& card : {n_width_card(), p_width_card()}) {
    const Instance drawn = drawn_device();
    for (const auto& bias : junction_biases) {
      Terminals terminals = terminals_of(card, bias[0], bias[1], bias[2]);
      const State centre = evaluate(card, drawn, terminals);
      Terminals drain_up = terminals, drain_down = terminals, source_up = terminals, source_down = terminals;
      drain_up.vd += step;
      drain_down.vd -= step;
      source_up.vs += step;
      source_down.vs -= step;
      const double drain = (evaluate(card, drawn, drain_up).qjd - evaluate(card, drawn, drain_down).qjd) / (2 * step);
      const double source =
          (evaluate(card, drawn, source_up).qjs - evaluate(card, drawn, source_down).qjs) / (2 * step);
      EXPECT_GT(centre.cjd, 0);
      EXPECT_NEAR(drain / centre.cjd, 1, 1e-6) << "type " << card.type << " vd " << bias[0];
      EXPECT_NEAR(source / centre.cjs, 1, 1e-6) << "type " << card.type << " vs " << bias[2];
    }
  }
}

// Source and drain exchanged together with as/ad and ps/pd, with V_S above V_D and below it.
TEST(Junction, ExchangingSourceAndDrainExchangesTheJunctions) {
  for (const Parameters& card : {n_width_card(), p_width_card()}) {
    const Instance drawn = drawn_device();
    Instance exchanged = drawn;
    std::swap(exchanged.area_source, exchanged.area_drain);
    std::swap(exchanged.perimeter_source, exchanged.perimeter_drain);
    for (const auto& bias : junction_biases) {
      const State state = evaluate(card, drawn, terminals_of(card, bias[0], bias[1], bias[2]));
      const State mirror = evaluate(card, exchanged, terminals_of(card, bias[2], bias[1], bias[0]));
      const std::string where = "type " + std::to_string(card.type) + " vd " + std::to_string(bias[0]);
      EXPECT_EQ(mirror.qjd, state.qjs) << where;
      EXPECT_EQ(mirror.qjs, state.qjd) << where;
      EXPECT_EQ(mirror.cjd, state.cjs) << where;
      EXPECT_EQ(mirror.cjs, state.cjd) << where;
      EXPECT_NE(state.qjd, state.qjs) << where;
    }
  }
}

TEST(Junction, TwoDevicesDoubleTheJunctions) {
  for (const Parameters& card : {n_width_card(), p_width_card()}) {
    const Instance single = drawn_device();
    Instance pair = single;
    pair.multiplier = 2;
    for (const auto& bias : junction_biases) {
      const Terminals terminals = terminals_of(card, bias[0], bias[1], bias[2]);
      const State one = evaluate(card, single, terminals);
      const State two = evaluate(card, pair, terminals);
      EXPECT_DOUBLE_EQ(two.qjd, 2 * one.qjd) << "type " << card.type << " vd " << bias[0];
      EXPECT_DOUBLE_EQ(two.qjs, 2 * one.qjs) << "type " << card.type << " vd " << bias[0];
      EXPECT_DOUBLE_EQ(two.cjd, 2 * one.cjd) << "type " << card.type << " vd " << bias[0];
      EXPECT_DOUBLE_EQ(two.cjs, 2 * one.cjs) << "type " << card.type << " vd " << bias[0];
    }
  }
}

// The n-type card with type -1, at the mirrored voltages, holds the opposite junction charges; a reverse-biased
// n-type drain holds positive charge and a p-type drain negative.
TEST(Junction, PTypeMirrorsTheNTypeSign) {
  const Parameters n = n_width_card();
  Parameters mirrored = n;
  mirrored.type = -1;
  const Instance drawn = drawn_device();
  for (const auto& bias : junction_biases) {
    const State n_state = evaluate(n, drawn, terminals_of(n, bias[0], bias[1], bias[2]));
    const State p_state = evaluate(mirrored, drawn, terminals_of(mirrored, bias[0], bias[1], bias[2]));
    EXPECT_NEAR(p_state.qjd / -n_state.qjd, 1, 1e-12) << "vd " << bias[0];
    EXPECT_NEAR(p_state.qjs / -n_state.qjs, 1, 1e-12) << "vs " << bias[2];
    EXPECT_NEAR(p_state.cjd / n_state.cjd, 1, 1e-12) << "vd " << bias[0];
  }

  const State n_reverse = evaluate(n, drawn, terminals_of(n, 0.7, 0.3, 0.7));
  const State p_reverse = evaluate(p_width_card(), drawn, terminals_of(p_width_card(), 0.7, 0.3, 0.7));
  EXPECT_GT(n_reverse.qjd, 0);
  EXPECT_LT(p_reverse.qjd, 0);
  const State n_forward = evaluate(n, drawn, terminals_of(n, -0.3, 0.3, -0.3));
  EXPECT_LT(n_forward.qjd, 0);
}

// REFUSALS
TEST(Junction, ValuesPastTheirLimitsAreRefused) {
  const Terminals bias{1.2, 0.6, 0, 0};
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double infinity = std::numeric_limits<double>::infinity();
  auto with = [](const char* name, double value) {
    Parameters card = n_width_card();
    set(card, name, value);
    return card;
  };
  auto refused = [&](const Parameters& card, const Instance& instance) {
    try {
      evaluate(card, instance, bias);
    } catch (const std::runtime_error&) {
      EXPECT_THROW(capacitances(card, instance, bias), std::runtime_error);
      return true;
    }
    return false;
  };
  const Instance drawn = drawn_device();

  // card parameters
  const std::vector<std::pair<const char*, double>> past = {
      {"cj", -1e-30}, {"cjsw", -1e-30}, {"mj", 0},   {"mj", 1},    {"mj", -0.5}, {"mjsw", 0},
      {"mjsw", 1},    {"mjsw", 1.5},    {"pb", 0},   {"pb", -0.7}, {"pbsw", 0},  {"cj", nan},
      {"mjsw", nan},  {"pbsw", nan},    {"cj", infinity}};
  const std::vector<std::pair<const char*, double>> inside = {
      {"cj", 0},      {"cjsw", 0},        {"mj", 1e-9}, {"mj", 1 - 1e-9},
      {"mjsw", 1e-9}, {"mjsw", 1 - 1e-9}, {"pb", 1e-9}, {"pbsw", 1e-9}};
  for (const auto& [name, value] : past) EXPECT_TRUE(refused(with(name, value), drawn)) << name << " = " << value;
  for (const auto& [name, value] : inside) {
    EXPECT_FALSE(refused(with(name, value), drawn)) << name << " = " << value;
    EXPECT_TRUE(std::isfinite(evaluate(with(name, value), drawn, bias).qjd)) << name << " = " << value;
  }

  // instance areas and perimeters
  double Instance::*const geometry[] = {&Instance::area_source, &Instance::area_drain, &Instance::perimeter_source,
                                        &Instance::perimeter_drain};
  for (double Instance::*field : geometry) {
    for (double value : {-1e-30, -2.516e-13, nan, infinity}) {
      Instance instance = drawn;
      instance.*field = value;
      EXPECT_TRUE(refused(n_width_card(), instance)) << value;
    }
    Instance zero = drawn;
    zero.*field = 0;
    EXPECT_FALSE(refused(n_width_card(), zero));
  }

  // the part alone
  EXPECT_THROW(junction_part(-1e-30, 0.5, 0.8, -1.2), std::runtime_error);
  EXPECT_THROW(junction_part(1e-3, 0, 0.8, -1.2), std::runtime_error);
  EXPECT_THROW(junction_part(1e-3, 1, 0.8, -1.2), std::runtime_error);
  EXPECT_THROW(junction_part(1e-3, 0.5, 0, -1.2), std::runtime_error);
  EXPECT_THROW(junction_part(1e-3, 0.5, -0.8, -1.2), std::runtime_error);
  EXPECT_THROW(junction_part(nan, 0.5, 0.8, -1.2), std::runtime_error);
  EXPECT_THROW(junction_part(1e-3, nan, 0.8, -1.2), std::runtime_error);
  EXPECT_THROW(junction_part(1e-3, 0.5, nan, -1.2), std::runtime_error);
  EXPECT_THROW(junction_part(1e-3, 0.5, 0.8, nan), std::runtime_error);
  EXPECT_THROW(junction_part(1e-3, 0.5, 0.8, -infinity), std::runtime_error);
  EXPECT_NO_THROW(junction_part(0, 0.5, 0.8, -1.2));
  EXPECT_NO_THROW(junction_part(1e-3, 1e-9, 0.8, -1.2));
  EXPECT_NO_THROW(junction_part(1e-3, 1 - 1e-9, 0.8, -1.2));
  EXPECT_NO_THROW(junction_part(1e-3, 0.5, 1e-9, -1.2));
  EXPECT_TRUE(std::isfinite(junction_part(1e-3, 1 - 1e-9, 0.8, 0.6).charge));
}

}  // namespace
}  // namespace eracm::model
