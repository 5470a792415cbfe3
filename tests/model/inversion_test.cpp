#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "model/model.h"

namespace eracm::model {
namespace {

// ROUND TRIP
TEST(Inversion, RoundTripHoldsLevelFromMicroToMega) {
  int count = 0;
  double worst = 0;
  for (int step = -60; step <= 60; ++step) {
    double level = std::pow(10.0, step / 10.0);
    double back = level_of_voltage(voltage_of_level(level));
    EXPECT_NEAR(back / level, 1, 1e-9) << "i_f = " << level;
    worst = std::fmax(worst, std::fabs(back / level - 1));
    ++count;
  }
  EXPECT_EQ(count, 121);
  std::printf("round trip: worst relative error %.3g over %d levels\n", worst, count);
}

TEST(Inversion, RoundTripAtDecadeEnds) {
  for (double level : {1e-6, 1.0, 1e6}) {
    EXPECT_NEAR(level_of_voltage(voltage_of_level(level)) / level, 1, 1e-9) << "i_f = " << level;
  }
}

// RANGE
TEST(Inversion, ChargeIsFinitePositiveAndSolvesTheRelation) {
  double previous = 0;
  for (int step = 0; step <= 104000; ++step) {
    double x = -40 + step * 0.01;
    double q = charge_of_voltage(x);
    ASSERT_TRUE(std::isfinite(q)) << "x = " << x;
    ASSERT_GT(q, 0) << "x = " << x;
    double z = x + 1;
    EXPECT_LE(std::fabs(q + std::log(q) - z), 1e-13 * std::fmax(1, std::fabs(z))) << "x = " << x;
    if (step > 0) {
      EXPECT_GT(q, previous) << "x = " << x;
    }
    previous = q;
  }
}

TEST(Inversion, ChargeStaysFiniteAndPositiveFarOutside) {
  for (double x : {-1e300, -1e6, -1000.0, -700.0, -599.0, 2000.0, 1e6, 1e300}) {
    double q = charge_of_voltage(x);
    EXPECT_TRUE(std::isfinite(q)) << "x = " << x;
    EXPECT_GT(q, 0) << "x = " << x;
  }
}

// HAND VALUES
TEST(Inversion, PinchOffGivesLevelThree) {
  EXPECT_NEAR(charge_of_voltage(0), 1, 1e-15);
  EXPECT_NEAR(level_of_voltage(0), 3, 3e-15);
  EXPECT_NEAR(voltage_of_level(3), 0, 1e-15);
}

TEST(Inversion, WeakInversionFollowsTheExponential) {
  // q = e^(z - q), so q = e^z (1 - e^z) to second order.
  double x = -20;
  double ez = std::exp(x + 1);
  EXPECT_NEAR(charge_of_voltage(x) / (ez * (1 - ez)), 1, 1e-12);
  EXPECT_NEAR(level_of_voltage(x) / (2 * ez), 1, 1e-8);
}

TEST(Inversion, StrongInversionAtLevelMillion) {
  double q = 1e6 / (1 + std::sqrt(1 + 1e6));
  EXPECT_NEAR(voltage_of_level(1e6), q - 1 + std::log(q), 1e-12);
  EXPECT_NEAR(charge_of_voltage(q - 1 + std::log(q)) / q, 1, 1e-12);
}

// GARBLED INPUT
TEST(Inversion, LevelOutsideRangeThrows) {
  EXPECT_THROW(voltage_of_level(0), std::runtime_error);
  EXPECT_THROW(voltage_of_level(-1e-12), std::runtime_error);
  EXPECT_THROW(voltage_of_level(std::nan("")), std::runtime_error);
  EXPECT_THROW(voltage_of_level(INFINITY), std::runtime_error);
  EXPECT_NO_THROW(voltage_of_level(1e-300));
}

}  // namespace
}  // namespace eracm::model
