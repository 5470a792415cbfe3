#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <vector>

#include "fit/fit.h"
#include "model/model.h"
#include "smoothness.h"

namespace eracm::model {
namespace {

// THE SG13G2 CARDS
// The four invariants of the model on the committed cards of models/sg13g2/typ, at their test devices and at twice
// the width, over the 1.2 V rail. A missing or unreadable card library fails every test.
constexpr double rail = 1.2;

std::vector<Parameters> committed_cards() {
  const auto folder = std::filesystem::path(ERACM_SOURCE_DIR) / "models" / "sg13g2" / "typ";
  const auto cards = fit::read_model_cards(folder / "eracm_sg13g2_typ.lib");
  return {cards.at("eracm_sg13_lv_nmos"), cards.at("eracm_sg13_lv_pmos")};
}

Terminals terminals_of(const Parameters& card, double vd, double vg, double vs) {
  if (card.type == 1) return {vd, vg, vs, 0};
  return {rail - vd, rail - vg, rail - vs, rail};
}

std::vector<Instance> instances_of(const Parameters& card) {
  Instance reference;
  reference.length = card.lref;
  reference.width = card.wref;
  Instance wider = reference;
  wider.width = 2 * card.wref;
  wider.fingers = 2;
  return {reference, wider};
}

std::vector<double> grid(double first, double last, double step) {
  std::vector<double> values;
  for (int index = 0; first + index * step <= last + 1e-12; ++index) values.push_back(first + index * step);
  return values;
}

TEST(Sg13g2Cards, CardsArePerWidth) {
  for (const auto& card : committed_cards()) {
    EXPECT_GT(card.wref, 0) << card.type;
    EXPECT_NEAR(card.lref, 130e-9, 1e-15) << card.type;
  }
}

TEST(Sg13g2Cards, ExchangingSourceAndDrainFlipsCurrentExactly) {
  int compared = 0;
  for (const auto& card : committed_cards()) {
    for (const auto& instance : instances_of(card)) {
      for (double vg : grid(-0.1, 1.3, 0.1)) {
        for (double vs : grid(0, 1.2, 0.2)) {
          for (double vd : {0.0, 0.05, 0.3, 0.6, 1.2, vs + 1e-9, vs}) {
            const State state = evaluate(card, instance, terminals_of(card, vd, vg, vs));
            const State swapped = evaluate(card, instance, terminals_of(card, vs, vg, vd));
            EXPECT_EQ(swapped.id, -state.id) << "type " << card.type << " vg " << vg << " vs " << vs << " vd " << vd;
            ++compared;
          }
        }
      }
    }
  }
  EXPECT_EQ(compared, 2 * 2 * 15 * 7 * 7);
}

TEST(Sg13g2Cards, PartitionSumsToInversionCharge) {
  int compared = 0;
  for (Parameters card : committed_cards()) {
    card.cgso = 0;
    card.cgdo = 0;
    for (const auto& instance : instances_of(card)) {
      for (double vg : grid(-0.1, 1.3, 0.1)) {
        for (double vs : grid(0, 1.2, 0.2)) {
          for (double vd : grid(0, 1.2, 0.2)) {
            const State state = evaluate(card, instance, terminals_of(card, vd, vg, vs));
            const double sum = card.type * (state.qs + state.qd);
            ASSERT_LT(state.qi, 0);
            EXPECT_LE(std::fabs(state.qi - sum), 1e-12 * std::fabs(state.qi))
                << "type " << card.type << " vg " << vg << " vs " << vs << " vd " << vd;
            ++compared;
          }
        }
      }
    }
  }
  EXPECT_EQ(compared, 2 * 2 * 15 * 7 * 7);
}

TEST(Sg13g2Cards, GateSourceCapacitanceHasNoStepFromWeakToStrongInversion) {
  constexpr int points = 1201;  // V_G from 0 to 1.2 V
  for (const auto& card : committed_cards()) {
    const auto instance = instances_of(card).front();
    const testing::GateCharge gate_charge = [&](double vd, double vg, double vs) {
      return card.type * evaluate(card, instance, terminals_of(card, vd, vg, vs)).qg;
    };
    for (double vd : {1.2, 0.4, 0.1, 0.05}) {
      const auto values = testing::gate_source_sweep(gate_charge, vd, points);
      const auto report = testing::check_steps(values, card.cgso, card.n);
      EXPECT_EQ(report.violations, 0) << "type " << card.type << " V_D " << vd << ": " << testing::describe(report);
      std::printf("type %+d V_D %.2f V: %s\n", card.type, vd, testing::describe(report).c_str());
    }
  }
}

// The level of the card at each bias, taken back through x(i_f) and forward again, returns to 1e-9.
TEST(Sg13g2Cards, RoundTripOfTheCardsLevels) {
  int compared = 0;
  double worst = 0;
  for (const auto& card : committed_cards()) {
    for (double vg : grid(0, 1.2, 0.05)) {
      for (double vs : {0.0, 0.3}) {
        const State state = evaluate(card, instances_of(card).front(), terminals_of(card, 1.2, vg, vs));
        const double back = level_of_voltage(voltage_of_level(state.forward));
        EXPECT_NEAR(back / state.forward, 1, 1e-9) << "type " << card.type << " vg " << vg << " vs " << vs;
        worst = std::fmax(worst, std::fabs(back / state.forward - 1));
        ++compared;
      }
    }
  }
  EXPECT_EQ(compared, 2 * 25 * 2);
  std::printf("round trip on the SG13G2 cards: worst relative error %.3g over %d biases\n", worst, compared);
}

}  // namespace
}  // namespace eracm::model
