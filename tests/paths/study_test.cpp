#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "paths/study.h"
#include "support.h"

namespace {

using eracm::cell::Definition;
using eracm::paths::DefinitionFigures;
using eracm::paths::DefinitionPaths;

DefinitionFigures figures(Definition definition, double worst, double optimistic, int misses = 0) {
  DefinitionFigures entry;
  entry.definition = definition;
  entry.worst = worst;
  entry.optimistic = optimistic;
  entry.misses = misses;
  return entry;
}

eracm::paths::TimedPath timed(const std::string& design, double sta, double spice) {
  eracm::paths::TimedPath entry;
  entry.design = design;
  entry.path = design + "_path";
  entry.sta = sta;
  entry.bsimcmg = spice;
  entry.eracm = spice;
  return entry;
}

// Two flavours of two designs; the adder's paths in R err by +12 and -3 percent, c17's in L by -9 and +2 percent.
DefinitionPaths study_result(Definition definition) {
  DefinitionPaths result;
  result.definition = definition;
  for (const auto flavour : {eracm::kit::Flavour::R, eracm::kit::Flavour::L}) {
    eracm::paths::FlavourPaths paths;
    paths.flavour = flavour;
    for (const std::string top : {"adder4", "c17"}) {
      eracm::paths::DesignPaths design;
      design.top = top;
      const bool adder_r = flavour == eracm::kit::Flavour::R && top == "adder4";
      const bool c17_l = flavour == eracm::kit::Flavour::L && top == "c17";
      const double first = adder_r ? 112 : c17_l ? 91 : 101;
      const double second = adder_r ? 97 : c17_l ? 102 : 100;
      design.timed = {timed(top, first, 100), timed(top, second, 100)};
      paths.designs.push_back(design);
    }
    result.flavours.push_back(paths);
  }
  result.capacitance["tt"]["INVx1_ASAP7_75t_R"]["A"] = {0.5, 0.5};
  return result;
}

// CHOICE
TEST(StudyChoice, SmallestWorstMagnitudeInBothOrders) {
  std::vector<DefinitionFigures> list = {figures(Definition::whole_worst, 0.12, -0.01),
                                         figures(Definition::threshold_worst, -0.08, -0.08)};
  EXPECT_EQ(eracm::paths::choose_definition(list), Definition::threshold_worst);
  std::swap(list[0], list[1]);
  EXPECT_EQ(eracm::paths::choose_definition(list), Definition::threshold_worst);
}

TEST(StudyChoice, FewestPathsBeyondTheBoundBeforeTheWorstInBothOrders) {
  std::vector<DefinitionFigures> list = {figures(Definition::seven_tenths, 0.17, -0.08, 63),
                                         figures(Definition::whole_median, 0.19, -0.04, 32)};
  EXPECT_EQ(eracm::paths::choose_definition(list), Definition::whole_median);
  std::swap(list[0], list[1]);
  EXPECT_EQ(eracm::paths::choose_definition(list), Definition::whole_median);
  // One miss more loses to a larger worst error.
  list = {figures(Definition::whole_worst, 0.11, -0.01, 2), figures(Definition::threshold_worst, 0.19, -0.02, 1)};
  EXPECT_EQ(eracm::paths::choose_definition(list), Definition::threshold_worst);
  std::swap(list[0], list[1]);
  EXPECT_EQ(eracm::paths::choose_definition(list), Definition::threshold_worst);
  EXPECT_NE(paths_test::message_of([] {
              eracm::paths::choose_definition({figures(Definition::whole_worst, 0.1, 0, -1)});
            }),
            "no PathsError");
}

TEST(StudyChoice, OptimisticJustPastTheBoundIsNotTaken) {
  const auto smaller_but_optimistic = figures(Definition::threshold_median, 0.05, -0.1001);
  const auto larger = figures(Definition::whole_worst, 0.15, 0.0);
  EXPECT_EQ(eracm::paths::choose_definition({smaller_but_optimistic, larger}), Definition::whole_worst);
  EXPECT_EQ(eracm::paths::choose_definition({larger, smaller_but_optimistic}), Definition::whole_worst);

  const auto just_inside = figures(Definition::threshold_median, 0.05, -0.0999);
  EXPECT_EQ(eracm::paths::choose_definition({larger, just_inside}), Definition::threshold_median);
}

TEST(StudyChoice, TieGoesToTheFirstListed) {
  const auto first = figures(Definition::threshold_worst, 0.14, -0.08);
  const auto second = figures(Definition::threshold_median, 0.14, -0.05);
  EXPECT_EQ(eracm::paths::choose_definition({first, second}), Definition::threshold_worst);
  EXPECT_EQ(eracm::paths::choose_definition({second, first}), Definition::threshold_median);
}

TEST(StudyChoice, NoEligibleDefinitionEmptyListOrNumberThatIsNotFiniteFails) {
  EXPECT_NE(paths_test::message_of([] {
              eracm::paths::choose_definition({figures(Definition::whole_worst, -0.2, -0.2)});
            }).find("optimistic by more than 10 percent"),
            std::string::npos);
  EXPECT_NE(paths_test::message_of([] { eracm::paths::choose_definition({}); }), "no PathsError");
  EXPECT_NE(paths_test::message_of([] {
              eracm::paths::choose_definition({figures(Definition::whole_worst, NAN, 0)});
            }),
            "no PathsError");
}

// FIGURES
TEST(StudyFigures, WorstAndMostOptimisticOverEveryDesignAndFlavour) {
  const auto entry = eracm::paths::definition_figures(study_result(Definition::threshold_worst));
  EXPECT_EQ(entry.misses, 1);  // the adder's +12 percent
  EXPECT_NEAR(entry.worst, 0.12, 1e-12);
  EXPECT_NEAR(entry.optimistic, -0.09, 1e-12);
  EXPECT_TRUE(entry.eligible());
  EXPECT_FALSE(figures(Definition::whole_worst, 0.01, -0.11).eligible());
}

// REPORT
TEST(StudyReport, NamesTheChosenAndTheWrittenDefinition) {
  auto worse = study_result(Definition::whole_worst);
  worse.flavours[0].designs[0].timed[0].sta = 120;  // +20 percent
  worse.capacitance["tt"]["INVx1_ASAP7_75t_R"]["A"] = {0.8, 0.6};
  const auto better = study_result(Definition::threshold_worst);
  const std::string text = eracm::paths::study_report({worse, better}, Definition::whole_worst, "eracm test");
  EXPECT_EQ(text.rfind("Generated by `eracm test`", 0), 0u);
  EXPECT_NE(text.find("| A | 1 | +20.00 % | -9.00 % | no |"), std::string::npos) << text;
  EXPECT_NE(text.find("| B | 1 | +12.00 % | -9.00 % | chosen |"), std::string::npos) << text;
  EXPECT_NE(text.find("The Liberty files carry definition A."), std::string::npos);
  // The worst over the flavours lies in the first flavour for the adder and in the second for c17.
  EXPECT_NE(text.find("| adder4 | tt | +20.00 % (R) | +12.00 % (R) |"), std::string::npos) << text;
  EXPECT_NE(text.find("| c17 | tt | -9.00 % (L) | -9.00 % (L) |"), std::string::npos) << text;
  EXPECT_NE(text.find("| tt | R | 1.000 | 0.729 |"), std::string::npos) << text;  // mean of 0.5/0.8 and 0.5/0.6
}

}  // namespace
