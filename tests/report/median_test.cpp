#include "report/median.h"

#include <gtest/gtest.h>

#include <functional>
#include <sstream>

using namespace eracm::report;
using eracm::kit::Flavour;

namespace {

const std::string cases = ERACM_SOURCE_DIR "/tests/cases/median/";
const std::string locked_limits = ERACM_SOURCE_DIR "/signoff/eracm.limits.toml";
const std::string header = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";

std::string row(const std::string& cell, const std::string& table, const std::string& index, double own, double kit) {
  std::ostringstream text;
  text << cell << ",A-Y,combinational," << table << "," << index << "," << own << "," << kit << "\n";
  return text.str();
}

const CellVerdict& verdict_of(const MedianGate& gate, const std::string& cell) {
  for (const auto& verdict : gate.cells) {
    if (verdict.cell == cell) return verdict;
  }
  throw std::runtime_error("no verdict for " + cell);
}

const FlavourVerdict& verdict_of(const MedianGate& gate, eracm::kit::Flavour flavour) {
  for (const auto& verdict : gate.flavours) {
    if (verdict.median.flavour == flavour) return verdict;
  }
  throw std::runtime_error("no verdict for flavour " + eracm::kit::suffix(flavour));
}

FlavourMedian flavour_median(eracm::kit::Flavour flavour, double median) {
  FlavourMedian result;
  result.flavour = flavour;
  result.cells = 1;
  result.entries = 4;
  result.median = median;
  return result;
}

std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const MedianError& error) {
    return error.what();
  }
  return "no MedianError";
}

}  // namespace

// HAND CALCULATIONS
TEST(KitMedian, ErrorIsRelativeToTheKit) {
  EXPECT_NEAR(entry_error(80, 100), 0.20, 1e-12);
  EXPECT_NEAR(entry_error(120, 100), 0.20, 1e-12);
  EXPECT_NEAR(entry_error(-0.5, -0.4), 0.25, 1e-12);
  EXPECT_NEAR(entry_error(0.002, 0), 2.0, 1e-9);        // 1e-15 s floor
  EXPECT_NEAR(entry_error(0.0015, 0.0005), 1.0, 1e-9);  // floor above |kit|
}

TEST(KitMedian, MedianOfAnEvenCountIsTheMeanOfTheMiddleTwo) {
  EXPECT_DOUBLE_EQ(median_of({5}, "case"), 5);
  EXPECT_DOUBLE_EQ(median_of({3, 1, 2}, "case"), 2);
  EXPECT_DOUBLE_EQ(median_of({4, 1, 3, 2}, "case"), 2.5);
  EXPECT_DOUBLE_EQ(median_of({10, 0}, "case"), 5);
  EXPECT_THROW(median_of({}, "case"), MedianError);
}

// AOI22xp5: 0.10, 0.20, 0.30 (the setup row of 4.0 is a constraint and left out), so 20 percent.
// OAI21xp5: 0.05, 0.10, 0.15, 0.50, so (0.10 + 0.15) / 2 = 12.5 percent.
// All seven: 0.05 0.10 0.10 0.15 0.20 0.30 0.50, so 15 percent.
TEST(KitMedian, HandCalculationOfTheCaseFile) {
  const auto medians = read_kit_medians(cases + "hand.csv");
  ASSERT_EQ(medians.cells.size(), 2u);
  EXPECT_EQ(medians.entries, 7u);
  EXPECT_EQ(medians.constraints, 1u);
  EXPECT_NEAR(medians.overall, 0.15, 1e-12);

  const auto& aoi = medians.cells[0];
  EXPECT_EQ(aoi.cell, "AOI22xp5_ASAP7_75t_R");
  EXPECT_EQ(aoi.entries, 3u);
  EXPECT_NEAR(aoi.median, 0.20, 1e-12);
  EXPECT_EQ(aoi.worst.table, "fall_transition");
  EXPECT_EQ(aoi.worst.index, "1 1");
  EXPECT_EQ(aoi.worst.line, 5u);
  EXPECT_NEAR(aoi.worst.error, 0.30, 1e-12);

  const auto& oai = medians.cells[1];
  EXPECT_EQ(oai.cell, "OAI21xp5_ASAP7_75t_R");
  EXPECT_EQ(oai.entries, 4u);
  EXPECT_NEAR(oai.median, 0.125, 1e-12);
  EXPECT_EQ(oai.worst.table, "cell_fall");
  EXPECT_EQ(oai.worst.index, "2 1");
  EXPECT_DOUBLE_EQ(oai.worst.own_ps, 60);
  EXPECT_DOUBLE_EQ(oai.worst.kit_ps, 40);
}

TEST(KitMedian, QuotedFieldsAreRead) {
  const auto medians = parse_kit_medians(
      header + "INVx1_ASAP7_75t_R,\"A-Y@\"\"x\"\",y\",combinational,cell_rise,0 0,110,100\n", "case");
  ASSERT_EQ(medians.cells.size(), 1u);
  EXPECT_EQ(medians.cells[0].worst.arc, "A-Y@\"x\",y");
}

// BOUND
TEST(KitMedian, LockedBoundIsRead) {
  EXPECT_DOUBLE_EQ(read_reference_bound(locked_limits), 25);
}

TEST(KitMedian, CellJustPastTheBoundFailsAndJustUnderPasses) {
  const double bound = read_reference_bound(locked_limits);
  const auto medians = parse_kit_medians(header + row("NAND2xp5_ASAP7_75t_R", "cell_rise", "0 0", 125.01, 100) +
                                             row("NAND2xp5_ASAP7_75t_L", "cell_rise", "0 0", 124.99, 100) +
                                             row("NAND2xp5_ASAP7_75t_SL", "cell_rise", "0 0", 125, 100) +
                                             row("INVx1_ASAP7_75t_R", "cell_fall", "0 0", 74.99, 100) +
                                             row("INVx1_ASAP7_75t_L", "cell_fall", "0 0", 75.01, 100),
                                         "case");
  const auto gate = judge_kit_medians(medians, bound, {}, "tt");
  EXPECT_FALSE(verdict_of(gate, "NAND2xp5_ASAP7_75t_R").passed);
  EXPECT_TRUE(verdict_of(gate, "NAND2xp5_ASAP7_75t_L").passed);
  EXPECT_TRUE(verdict_of(gate, "NAND2xp5_ASAP7_75t_SL").passed);  // at the bound
  EXPECT_FALSE(verdict_of(gate, "INVx1_ASAP7_75t_R").passed);
  EXPECT_TRUE(verdict_of(gate, "INVx1_ASAP7_75t_L").passed);
  EXPECT_FALSE(gate.passed());

  const auto failures = gate.failures();
  ASSERT_EQ(failures.size(), 2u);
  EXPECT_NE(failures[0].find("INVx1_ASAP7_75t_R at tt: median 25.01 % of 1 entries"), std::string::npos) << failures[0];
  EXPECT_NE(failures[1].find("NAND2xp5_ASAP7_75t_R at tt: median 25.01 % of 1 entries"), std::string::npos) << failures[1];
  EXPECT_NE(failures[1].find("cell_rise 0 0"), std::string::npos) << failures[1];

  const auto under = parse_kit_medians(header + row("NAND2xp5_ASAP7_75t_L", "cell_rise", "0 0", 124.99, 100), "case");
  EXPECT_TRUE(judge_kit_medians(under, bound, {"NAND2xp5_ASAP7_75t_L"}, "tt").passed());
}

// WORST
TEST(KitMedian, WorstEntryInBothOrders) {
  const auto first = parse_kit_medians(header + row("INVx1_ASAP7_75t_R", "cell_rise", "1 2", 150, 100) +
                                           row("INVx1_ASAP7_75t_R", "cell_fall", "3 4", 110, 100),
                                       "case");
  EXPECT_EQ(first.cells[0].worst.table, "cell_rise");
  EXPECT_EQ(first.cells[0].worst.index, "1 2");

  const auto second = parse_kit_medians(header + row("INVx1_ASAP7_75t_R", "cell_rise", "1 2", 110, 100) +
                                            row("INVx1_ASAP7_75t_R", "cell_fall", "3 4", 150, 100),
                                        "case");
  EXPECT_EQ(second.cells[0].worst.table, "cell_fall");
  EXPECT_EQ(second.cells[0].worst.index, "3 4");
  EXPECT_NEAR(second.cells[0].worst.error, 0.5, 1e-12);

  const auto tie = parse_kit_medians(header + row("INVx1_ASAP7_75t_R", "cell_rise", "1 2", 150, 100) +
                                         row("INVx1_ASAP7_75t_R", "cell_fall", "3 4", 150, 100),
                                     "case");
  EXPECT_EQ(tie.cells[0].worst.line, 2u);
}

TEST(KitMedian, WorstCellInBothOrders) {
  CellMedian larger{"AOI22xp5_ASAP7_75t_R", 4, 0.30, {}};
  CellMedian smaller{"OAI21xp5_ASAP7_75t_R", 4, 0.10, {}};
  EXPECT_EQ(worst_cell({larger, smaller}).cell, "AOI22xp5_ASAP7_75t_R");
  EXPECT_EQ(worst_cell({smaller, larger}).cell, "AOI22xp5_ASAP7_75t_R");

  larger.cell = "OAI21xp5_ASAP7_75t_R";
  smaller.cell = "AOI22xp5_ASAP7_75t_R";
  EXPECT_EQ(worst_cell({smaller, larger}).cell, "OAI21xp5_ASAP7_75t_R");
  EXPECT_EQ(worst_cell({larger, smaller}).cell, "OAI21xp5_ASAP7_75t_R");
  EXPECT_THROW(worst_cell({}), MedianError);

  const CellMedian tie{"NAND2xp5_ASAP7_75t_R", 4, 0.30, {}};
  EXPECT_EQ(worst_cell({larger, tie}).cell, "OAI21xp5_ASAP7_75t_R");
  EXPECT_EQ(worst_cell({tie, larger}).cell, "NAND2xp5_ASAP7_75t_R");

  const auto first = parse_kit_medians(header + row("AOI22xp5_ASAP7_75t_R", "cell_rise", "0 0", 130, 100) +
                                           row("OAI21xp5_ASAP7_75t_R", "cell_rise", "0 0", 110, 100),
                                       "case");
  EXPECT_EQ(worst_cell(first.cells).cell, "AOI22xp5_ASAP7_75t_R");
  const auto second = parse_kit_medians(header + row("AOI22xp5_ASAP7_75t_R", "cell_rise", "0 0", 110, 100) +
                                            row("OAI21xp5_ASAP7_75t_R", "cell_rise", "0 0", 130, 100),
                                        "case");
  EXPECT_EQ(worst_cell(second.cells).cell, "OAI21xp5_ASAP7_75t_R");
}

// REVIEW CASE
// XNOR2xp5 40 percent off in every flavour, the 21 other cells 8 percent: one median over every entry is
// 8 percent and passes, while the three XNOR2xp5 cells must fail.
TEST(KitMedian, OneCellOffInEveryFlavourFailsUnderAPassingOverallMedian) {
  const std::vector<std::string> names = {"AOI22xp5", "OAI21xp5", "MAJIxp5",  "XNOR2xp5",
                                          "NAND3xp33", "BUFx4",   "INVx1",    "NAND2xp5"};
  std::string text = header;
  std::vector<std::string> configured;
  for (const auto& flavour : {"R", "L", "SL"}) {
    for (const auto& name : names) {
      const std::string cell = name + "_ASAP7_75t_" + flavour;
      configured.push_back(cell);
      const double own = name == "XNOR2xp5" ? 140 : 108;
      for (const auto& table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        text += row(cell, table, "0 0", own, 100);
      }
    }
  }

  const auto medians = parse_kit_medians(text, "case");
  EXPECT_EQ(medians.entries, 96u);
  EXPECT_NEAR(medians.overall, 0.08, 1e-12);
  EXPECT_LE(100 * medians.overall, read_reference_bound(locked_limits));

  const auto gate = judge_kit_medians(medians, read_reference_bound(locked_limits), configured, "tt");
  EXPECT_FALSE(gate.passed());
  std::vector<std::string> failing;
  for (const auto& cell : gate.cells) {
    if (!cell.passed) failing.push_back(cell.cell);
  }
  EXPECT_EQ(failing, (std::vector<std::string>{"XNOR2xp5_ASAP7_75t_L", "XNOR2xp5_ASAP7_75t_R", "XNOR2xp5_ASAP7_75t_SL"}));
  EXPECT_EQ(gate.cells.size(), 24u);
  for (const auto& line : gate.failures()) EXPECT_NE(line.find("median 40.00 % of 4 entries"), std::string::npos) << line;
}

// CONFIGURATION
TEST(KitMedian, ConfiguredCellWithoutEntryFails) {
  const double bound = read_reference_bound(locked_limits);
  const auto medians = read_kit_medians(cases + "hand.csv");
  const auto gate = judge_kit_medians(medians, bound, {"AOI22xp5_ASAP7_75t_R", "OAI21xp5_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_R"}, "tt");
  EXPECT_FALSE(gate.passed());
  const auto& missing = verdict_of(gate, "MAJIxp5_ASAP7_75t_R");
  EXPECT_FALSE(missing.compared);
  EXPECT_FALSE(missing.passed);
  EXPECT_TRUE(verdict_of(gate, "AOI22xp5_ASAP7_75t_R").passed);
  ASSERT_EQ(gate.failures().size(), 1u);
  EXPECT_NE(gate.failures()[0].find("MAJIxp5_ASAP7_75t_R at tt: no delay or slew entry"), std::string::npos);

  // a cell with constraint entries only was not compared either
  const auto constraints = parse_kit_medians(header + row("INVx1_ASAP7_75t_R", "cell_rise", "0 0", 101, 100) +
                                                 row("DFFHQNx1_ASAP7_75t_R", "rise_constraint", "0 0", 101, 100),
                                             "case");
  EXPECT_FALSE(judge_kit_medians(constraints, bound, {"INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"}, "tt").passed());
  EXPECT_TRUE(judge_kit_medians(constraints, bound, {"INVx1_ASAP7_75t_R"}, "tt").passed());
}

TEST(KitMedian, CommandLinePrintsTheTableAndSetsTheStatus) {
  std::ostringstream passing;
  EXPECT_EQ(run_kit_median(cases + "hand.csv", locked_limits, {"AOI22xp5_ASAP7_75t_R", "OAI21xp5_ASAP7_75t_R"}, "tt", passing), 0);
  EXPECT_NE(passing.str().find("20.00"), std::string::npos) << passing.str();
  EXPECT_NE(passing.str().find("12.50"), std::string::npos) << passing.str();
  EXPECT_NE(passing.str().find("15.00"), std::string::npos) << passing.str();
  EXPECT_NE(passing.str().find("1 constraint entry is not judged"), std::string::npos) << passing.str();
  EXPECT_NE(passing.str().find("kit-median: corner tt: PASS"), std::string::npos) << passing.str();

  std::ostringstream failing;
  EXPECT_EQ(run_kit_median(cases + "hand.csv", locked_limits, {"AOI22xp5_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"}, "tt", failing), 1);
  EXPECT_NE(failing.str().find("BUFx4_ASAP7_75t_R at tt: no delay or slew entry"), std::string::npos) << failing.str();
  EXPECT_NE(failing.str().find("kit-median: corner tt: FAIL, 1 of 3 cells"), std::string::npos) << failing.str();

  std::ostringstream unused;
  EXPECT_THROW(run_kit_median(cases + "hand.csv", locked_limits, {}, "tt", unused), MedianError);
  EXPECT_THROW(run_kit_median(cases + "hand.csv", cases + "limits_without_entry.toml", {"AOI22xp5_ASAP7_75t_R"}, "tt", unused),
               MedianError);
}

// FLAVOURS
// R: INVx1 0.10 0.30 and NAND2xp5 0.40 0.05, so (0.10 + 0.30) / 2 = 20 percent over 2 cells.
// L: INVx1 0.15 0.02 0.60, so 15 percent. SL has a constraint row only and forms no row.
TEST(KitMedian, HandCalculationOfTwoFlavourMedians) {
  const double r = median_of({entry_error(110, 100), entry_error(13, 10), entry_error(56, 40), entry_error(21, 20)}, "case");
  const double l = median_of({entry_error(115, 100), entry_error(49, 50), entry_error(16, 10)}, "case");
  EXPECT_NEAR(r, 0.20, 1e-12);
  EXPECT_NEAR(l, 0.15, 1e-12);

  const auto medians = read_kit_medians(cases + "flavours.csv");
  EXPECT_EQ(medians.entries, 7u);
  EXPECT_EQ(medians.constraints, 1u);
  EXPECT_NEAR(medians.overall, 0.15, 1e-12);
  ASSERT_EQ(medians.flavours.size(), 2u);

  const auto& regular = medians.flavours[0];
  EXPECT_EQ(regular.flavour, Flavour::R);
  EXPECT_EQ(regular.cells, 2u);
  EXPECT_EQ(regular.entries, 4u);
  EXPECT_NEAR(regular.median, r, 1e-12);
  EXPECT_EQ(regular.worst.cell, "NAND2xp5_ASAP7_75t_R");
  EXPECT_EQ(regular.worst.line, 4u);
  EXPECT_NEAR(regular.worst.error, 0.40, 1e-12);

  const auto& low = medians.flavours[1];
  EXPECT_EQ(low.flavour, Flavour::L);
  EXPECT_EQ(low.cells, 1u);
  EXPECT_EQ(low.entries, 3u);
  EXPECT_NEAR(low.median, l, 1e-12);
  EXPECT_EQ(low.worst.cell, "INVx1_ASAP7_75t_L");
  EXPECT_EQ(low.worst.line, 8u);

  // the R flavour median is neither cell's median
  ASSERT_EQ(medians.cells.size(), 3u);
  EXPECT_NEAR(medians.cells[2].median, 0.225, 1e-12);
  EXPECT_NEAR(medians.cells[1].median, 0.20, 1e-12);
  EXPECT_EQ(medians.cells[1].cell, "INVx1_ASAP7_75t_R");
}

TEST(KitMedian, FlavourJustPastTheBoundFailsAndJustUnderPasses) {
  const double bound = read_reference_bound(locked_limits);
  const auto medians = parse_kit_medians(header + row("INVx1_ASAP7_75t_R", "cell_rise", "0 0", 110, 100) +
                                             row("NAND2xp5_ASAP7_75t_R", "cell_rise", "0 0", 125.01, 100) +
                                             row("NAND2xp5_ASAP7_75t_R", "cell_fall", "0 0", 74.99, 100) +
                                             row("INVx1_ASAP7_75t_L", "cell_rise", "0 0", 110, 100) +
                                             row("NAND2xp5_ASAP7_75t_L", "cell_rise", "0 0", 124.99, 100) +
                                             row("NAND2xp5_ASAP7_75t_L", "cell_fall", "0 0", 75.01, 100) +
                                             row("INVx1_ASAP7_75t_SL", "cell_rise", "0 0", 110, 100) +
                                             row("NAND2xp5_ASAP7_75t_SL", "cell_rise", "0 0", 125, 100) +
                                             row("NAND2xp5_ASAP7_75t_SL", "cell_fall", "0 0", 130, 100),
                                         "case");
  const auto gate = judge_kit_medians(medians, bound, {}, "tt");
  ASSERT_EQ(gate.flavours.size(), 3u);
  EXPECT_FALSE(verdict_of(gate, Flavour::R).passed);
  EXPECT_TRUE(verdict_of(gate, Flavour::L).passed);
  EXPECT_TRUE(verdict_of(gate, Flavour::SL).passed);  // at the bound
  EXPECT_NEAR(verdict_of(gate, Flavour::SL).median.median, 0.25, 1e-12);
  EXPECT_FALSE(gate.passed());

  const auto failures = gate.flavour_failures();
  ASSERT_EQ(failures.size(), 1u);
  EXPECT_NE(failures[0].find("flavour R at tt: median 25.01 % of 3 entries, above 25 %, over 2 cells, worst NAND2xp5_ASAP7_75t_R"),
            std::string::npos)
      << failures[0];

  const auto under = parse_kit_medians(header + row("INVx1_ASAP7_75t_L", "cell_rise", "0 0", 110, 100) +
                                           row("NAND2xp5_ASAP7_75t_L", "cell_rise", "0 0", 124.99, 100) +
                                           row("NAND2xp5_ASAP7_75t_L", "cell_fall", "0 0", 75.01, 100),
                                       "case");
  const auto passing = judge_kit_medians(under, bound, {"INVx1_ASAP7_75t_L", "NAND2xp5_ASAP7_75t_L"}, "tt");
  EXPECT_TRUE(passing.passed());
  EXPECT_TRUE(passing.flavour_failures().empty());
}

TEST(KitMedian, WorstFlavourInBothOrders) {
  const auto regular = flavour_median(Flavour::R, 0.12);
  const auto low = flavour_median(Flavour::L, 0.21);
  const auto super_low = flavour_median(Flavour::SL, 0.17);
  EXPECT_EQ(worst_flavour({regular, low, super_low}).flavour, Flavour::L);
  EXPECT_EQ(worst_flavour({super_low, low, regular}).flavour, Flavour::L);
  EXPECT_EQ(worst_flavour({regular, super_low}).flavour, Flavour::SL);
  EXPECT_EQ(worst_flavour({super_low, regular}).flavour, Flavour::SL);
  EXPECT_THROW(worst_flavour({}), MedianError);

  const auto tie = flavour_median(Flavour::R, 0.21);
  EXPECT_EQ(worst_flavour({tie, low}).flavour, Flavour::R);
  EXPECT_EQ(worst_flavour({low, tie}).flavour, Flavour::L);

  const auto first = parse_kit_medians(header + row("INVx1_ASAP7_75t_R", "cell_rise", "0 0", 130, 100) +
                                           row("INVx1_ASAP7_75t_L", "cell_rise", "0 0", 110, 100),
                                       "case");
  EXPECT_EQ(worst_flavour(first.flavours).flavour, Flavour::R);
  const auto second = parse_kit_medians(header + row("INVx1_ASAP7_75t_R", "cell_rise", "0 0", 110, 100) +
                                            row("INVx1_ASAP7_75t_L", "cell_rise", "0 0", 130, 100),
                                        "case");
  EXPECT_EQ(worst_flavour(second.flavours).flavour, Flavour::L);

  // worst entry of a flavour across its cells, the first in file order on a tie
  const auto later = parse_kit_medians(header + row("INVx1_ASAP7_75t_R", "cell_rise", "0 0", 110, 100) +
                                           row("BUFx4_ASAP7_75t_R", "cell_fall", "1 1", 150, 100),
                                       "case");
  EXPECT_EQ(later.flavours[0].worst.cell, "BUFx4_ASAP7_75t_R");
  const auto earlier = parse_kit_medians(header + row("INVx1_ASAP7_75t_R", "cell_rise", "0 0", 150, 100) +
                                             row("BUFx4_ASAP7_75t_R", "cell_fall", "1 1", 110, 100),
                                         "case");
  EXPECT_EQ(earlier.flavours[0].worst.cell, "INVx1_ASAP7_75t_R");
  const auto tied = parse_kit_medians(header + row("INVx1_ASAP7_75t_R", "cell_rise", "0 0", 150, 100) +
                                          row("BUFx4_ASAP7_75t_R", "cell_fall", "1 1", 150, 100),
                                      "case");
  EXPECT_EQ(tied.flavours[0].worst.line, 2u);
  EXPECT_EQ(tied.flavours[0].worst.cell, "INVx1_ASAP7_75t_R");
}

// A flavour cannot fail while every one of its cells passes, as a pooled median lies between the least
// and greatest median of its cells. The nearest case is a flavour that fails while most of its cells,
// and the median of their medians, pass.
TEST(KitMedian, FlavourFailsWhileMostOfItsCellsPass) {
  const double bound = read_reference_bound(locked_limits);
  std::string text = header + row("INVx1_ASAP7_75t_R", "cell_rise", "0 0", 105, 100) +
                     row("INVx1_ASAP7_75t_SL", "cell_rise", "0 0", 110, 100) +
                     row("BUFx4_ASAP7_75t_SL", "cell_rise", "0 0", 110, 100);
  const std::vector<double> xnor = {140, 135, 145, 130, 150};
  for (std::size_t i = 0; i < xnor.size(); ++i) {
    text += row("XNOR2xp5_ASAP7_75t_SL", "cell_rise", "0 " + std::to_string(i), xnor[i], 100);
  }

  const auto medians = parse_kit_medians(text, "case");
  const auto gate = judge_kit_medians(medians, bound, {}, "tt");
  EXPECT_TRUE(verdict_of(gate, "INVx1_ASAP7_75t_SL").passed);
  EXPECT_TRUE(verdict_of(gate, "BUFx4_ASAP7_75t_SL").passed);
  EXPECT_FALSE(verdict_of(gate, "XNOR2xp5_ASAP7_75t_SL").passed);
  EXPECT_NEAR(verdict_of(gate, "XNOR2xp5_ASAP7_75t_SL").median.median, 0.40, 1e-12);

  // SL entries 0.10 0.10 0.40 0.35 0.45 0.30 0.50, cell medians 0.10 0.10 0.40
  const double pooled = median_of({0.10, 0.10, 0.40, 0.35, 0.45, 0.30, 0.50}, "case");
  const double of_cells = median_of({0.10, 0.10, 0.40}, "case");
  EXPECT_NEAR(pooled, 0.35, 1e-12);
  EXPECT_LE(100 * of_cells, bound);

  const auto& super_low = verdict_of(gate, Flavour::SL);
  EXPECT_FALSE(super_low.passed);
  EXPECT_NEAR(super_low.median.median, pooled, 1e-12);
  EXPECT_EQ(super_low.median.cells, 3u);
  EXPECT_EQ(super_low.median.worst.line, 9u);
  EXPECT_TRUE(verdict_of(gate, Flavour::R).passed);
  EXPECT_FALSE(gate.passed());

  std::ostringstream log;
  write_kit_medians(gate, log);
  EXPECT_NE(log.str().find("Failing flavours:\n  flavour SL at tt: median 35.00 % of 7 entries, above 25 %, over 3 cells, "
                           "worst XNOR2xp5_ASAP7_75t_SL A-Y cell_rise 0 4 (line 9)"),
            std::string::npos)
      << log.str();
  EXPECT_NE(log.str().find("1 of 2 flavours above 25 %, worst flavour SL at 35.00 %"), std::string::npos) << log.str();

  // every cell at the bound with unequal entries leaves the flavour at the bound
  const auto at_bound = parse_kit_medians(header + row("INVx1_ASAP7_75t_L", "cell_rise", "0 0", 110, 100) +
                                              row("INVx1_ASAP7_75t_L", "cell_fall", "0 0", 140, 100) +
                                              row("BUFx4_ASAP7_75t_L", "cell_rise", "0 0", 124, 100) +
                                              row("BUFx4_ASAP7_75t_L", "cell_fall", "0 0", 126, 100),
                                          "case");
  const auto at_bound_gate = judge_kit_medians(at_bound, bound, {}, "tt");
  EXPECT_TRUE(at_bound_gate.passed());
  EXPECT_NEAR(at_bound.flavours[0].median, 0.25, 1e-12);
}

TEST(KitMedian, CommandLinePrintsTheFlavourRows) {
  std::ostringstream out;
  EXPECT_EQ(run_kit_median(cases + "flavours.csv", locked_limits,
                           {"INVx1_ASAP7_75t_L", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"}, "tt", out),
            0);
  const std::string text = out.str();
  const auto last_cell = text.find("NAND2xp5_ASAP7_75t_R        2");
  const auto regular = text.find("flavour R                   4     20.00  pass     over 2 cells, worst NAND2xp5_ASAP7_75t_R");
  const auto low = text.find("flavour L                   3     15.00  pass     over 1 cell, worst INVx1_ASAP7_75t_L");
  const auto overall = text.find("all cells                   7     15.00");
  ASSERT_NE(last_cell, std::string::npos) << text;
  ASSERT_NE(regular, std::string::npos) << text;
  ASSERT_NE(low, std::string::npos) << text;
  ASSERT_NE(overall, std::string::npos) << text;
  EXPECT_LT(last_cell, regular);
  EXPECT_LT(regular, low);
  EXPECT_LT(low, overall);
  EXPECT_EQ(text.find("flavour SL"), std::string::npos) << text;
  EXPECT_NE(text.find("kit-median: corner tt: PASS, 0 of 3 cells above 25 % or not compared, 0 of 2 flavours above 25 %, worst flavour R "
                      "at 20.00 %"),
            std::string::npos)
      << text;
}

// CORNERS
// The sign-off writes one file a corner and no corner in its rows.
TEST(KitMedian, CornerFromTheFileNameOrTheOption) {
  EXPECT_EQ(corner_of_kit_csv("build/signoff/eracm/models/reference.ff.csv", ""), "ff");
  EXPECT_EQ(corner_of_kit_csv("reference.ss.csv", ""), "ss");
  EXPECT_EQ(corner_of_kit_csv("reference.ss.csv", "ss"), "ss");
  EXPECT_EQ(corner_of_kit_csv(cases + "hand.csv", "ff"), "ff");
}

TEST(KitMedian, MissingConflictingOrGarbledCornerFails) {
  const std::string unnamed = message_of([] { corner_of_kit_csv(cases + "hand.csv", ""); });
  EXPECT_NE(unnamed.find("hand.csv: the name is not reference.<corner>.csv, so --corner must name the corner"),
            std::string::npos)
      << unnamed;
  const std::string conflict = message_of([] { corner_of_kit_csv("models/reference.ff.csv", "ss"); });
  EXPECT_NE(conflict.find("models/reference.ff.csv: the file is of corner ff, and --corner names ss"), std::string::npos)
      << conflict;
  const std::string garbled = message_of([] { corner_of_kit_csv("models/reference.nokit.csv", ""); });
  EXPECT_NE(garbled.find("models/reference.nokit.csv: unknown corner \"nokit\""), std::string::npos) << garbled;
  EXPECT_NE(message_of([] { corner_of_kit_csv(cases + "hand.csv", "nokit"); }).find("unknown corner \"nokit\""),
            std::string::npos);
  EXPECT_NE(message_of([] { corner_of_kit_csv("models/reference..csv", ""); }).find("--corner must name the corner"),
            std::string::npos);
  EXPECT_NE(message_of([] { judge_kit_medians(read_kit_medians(cases + "hand.csv"), 25, {}, "nokit"); })
                .find("hand.csv: unknown corner \"nokit\""),
            std::string::npos);
}

// INVx1 R: 5, 10, 20 and 40 percent, median 15. NAND2xp5 R: 30, 26 and 50 percent, median 30. Flavour R over the
// seven entries: 26 percent.
TEST(KitMedian, FastCornerFileNamesItsCorner) {
  std::ostringstream out;
  EXPECT_EQ(run_kit_median(cases + "reference.ff.csv", locked_limits, {"INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"},
                           "", out),
            1);
  const std::string text = out.str();
  EXPECT_NE(text.find("Kit median per cell and flavour at corner ff of " + cases + "reference.ff.csv, bound 25 %"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("INVx1_ASAP7_75t_R           4     15.00  pass"), std::string::npos) << text;
  EXPECT_NE(text.find("  NAND2xp5_ASAP7_75t_R at ff: median 30.00 % of 3 entries, above 25 %"), std::string::npos)
      << text;
  EXPECT_NE(text.find("  flavour R at ff: median 26.00 % of 7 entries, above 25 %"), std::string::npos) << text;
  EXPECT_NE(text.find("kit-median: corner ff: FAIL, 1 of 2 cells above 25 % or not compared, 1 of 1 flavour above "
                      "25 %, worst flavour R at 26.00 %"),
            std::string::npos)
      << text;

  std::ostringstream unused;
  EXPECT_NE(message_of([&] {
              run_kit_median(cases + "reference.ff.csv", locked_limits, {"INVx1_ASAP7_75t_R"}, "ss", unused);
            }).find("the file is of corner ff, and --corner names ss"),
            std::string::npos);
  EXPECT_TRUE(unused.str().empty());
}

// GARBLED INPUTS
TEST(KitMedian, CellWithoutFlavourEndingFails) {
  EXPECT_NE(message_of([] { read_kit_medians(cases + "no_flavour.csv"); })
                .find("no_flavour.csv:3: cell TESTMAJIxp5 has no _ASAP7_75t_R, _L or _SL ending"),
            std::string::npos);

  const std::string good = row("INVx1_ASAP7_75t_R", "cell_rise", "0 0", 110, 100);
  for (const auto& cell : {"INVx1", "INVx1_ASAP7_75t_XL", "INVx1_ASAP7_75t_", "INVx1_ASAP7_75t_r", "_ASAP7_75t_R",
                           "INVx1_ASAP7_75t_R2"}) {
    EXPECT_NE(message_of([&] { parse_kit_medians(header + good + row(cell, "cell_rise", "0 0", 110, 100), "case"); })
                  .find("case:3: cell " + std::string(cell) + " has no"),
              std::string::npos)
        << cell;
  }
  EXPECT_THROW(parse_kit_medians(header + good + row("DFFHQNx1", "rise_constraint", "0 0", 110, 100), "case"), MedianError);
}

TEST(KitMedian, GarbledRowAmongFlavoursFails) {
  const std::string good = row("INVx1_ASAP7_75t_R", "cell_rise", "0 0", 110, 100) +
                           row("INVx1_ASAP7_75t_L", "cell_rise", "0 0", 110, 100) +
                           row("INVx1_ASAP7_75t_SL", "cell_rise", "0 0", 110, 100);
  EXPECT_EQ(parse_kit_medians(header + good, "case").flavours.size(), 3u);
  EXPECT_NE(message_of([&] { parse_kit_medians(header + good + "INVx1_ASAP7_75t_SL,A-Y,combinational,cell_fall,0 0,11x,100\n", "case"); })
                .find("case:5: own_ps '11x'"),
            std::string::npos);
  EXPECT_NE(message_of([&] { parse_kit_medians(header + good + "INVx1_ASAP7_75t_L,A-Y,combinational,cell_fall,0 0,110\n", "case"); })
                .find("case:5: 6 fields"),
            std::string::npos);
  EXPECT_THROW(parse_kit_medians(header + good + "INVx1_ASAP7_75t_R,A-Y,combinational,cell_power,0 0,110,100\n", "case"),
               MedianError);
}

TEST(KitMedian, GarbledCsvFails) {
  EXPECT_NE(message_of([] { read_kit_medians(cases + "missing.csv"); }).find("missing.csv: cannot read"), std::string::npos);
  EXPECT_NE(message_of([] { read_kit_medians(cases + "missing_column.csv"); }).find("missing_column.csv:1: no column kit_ps"),
            std::string::npos);
  EXPECT_NE(message_of([] { read_kit_medians(cases + "not_a_number.csv"); }).find("not_a_number.csv:3: own_ps '12.x'"),
            std::string::npos);
  EXPECT_NE(message_of([] { read_kit_medians(cases + "header_only.csv"); }).find("header_only.csv:1: the table has no entry"),
            std::string::npos);
  EXPECT_NE(message_of([] { read_kit_medians(cases + "empty.csv"); }).find("empty.csv:1: no header line"), std::string::npos);

  const std::string good = row("INVx1_ASAP7_75t_R", "cell_rise", "0 0", 110, 100);
  EXPECT_THROW(parse_kit_medians(header + good + "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,nan,100\n", "case"),
               MedianError);
  EXPECT_THROW(parse_kit_medians(header + good + "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,110,inf\n", "case"),
               MedianError);
  EXPECT_THROW(parse_kit_medians(header + good + "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,110,\n", "case"),
               MedianError);
  EXPECT_THROW(parse_kit_medians(header + good + "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,110\n", "case"),
               MedianError);
  EXPECT_THROW(parse_kit_medians(header + good + "INVx1_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,110,100,7\n", "case"),
               MedianError);
  EXPECT_THROW(parse_kit_medians(header + good + "INVx1_ASAP7_75t_R,\"A-Y,combinational,cell_rise,0 0,110,100\n", "case"),
               MedianError);
  EXPECT_THROW(parse_kit_medians(header + good + "INVx1_ASAP7_75t_R,A-Y,combinational,cell_power,0 0,110,100\n", "case"),
               MedianError);
  EXPECT_THROW(parse_kit_medians(header + good + ",A-Y,combinational,cell_rise,0 0,110,100\n", "case"), MedianError);
  EXPECT_THROW(parse_kit_medians(header + good + "\n", "case"), MedianError);
  EXPECT_THROW(parse_kit_medians(header + row("DFFHQNx1_ASAP7_75t_R", "rise_constraint", "0 0", 110, 100), "case"),
               MedianError);
  EXPECT_THROW(parse_kit_medians("cell,arc,timing_type,table,index,own_ps,kit_ps,kit_ps\n" + good, "case"), MedianError);
}

TEST(KitMedian, GarbledLimitsFail) {
  EXPECT_NE(message_of([] { read_reference_bound(cases + "limits_without_entry.toml"); })
                .find("limits_without_entry.toml: no reference_plain_pct under [limits]"),
            std::string::npos);
  const std::string garbled = message_of([] { read_reference_bound(cases + "limits_garbled_value.toml"); });
  EXPECT_NE(garbled.find("limits_garbled_value.toml:5: not TOML"), std::string::npos) << garbled;
  EXPECT_NE(garbled.find("in 'reference_plain_pct = 25 percent'"), std::string::npos) << garbled;
  const std::string repeated = message_of([] { read_reference_bound(cases + "limits_repeated.toml"); });
  EXPECT_NE(repeated.find("limits_repeated.toml:4: not TOML"), std::string::npos) << repeated;
  EXPECT_NE(repeated.find("in 'reference_plain_pct = 30'"), std::string::npos) << repeated;
  EXPECT_NE(message_of([] { read_reference_bound(cases + "limits_other_section.toml"); })
                .find("limits_other_section.toml: no reference_plain_pct under [limits]"),
            std::string::npos);
  EXPECT_NE(message_of([] { read_reference_bound(cases + "missing.toml"); }).find("missing.toml: cannot read"),
            std::string::npos);

  EXPECT_DOUBLE_EQ(parse_reference_bound("[limits]  # bars\nreference_plain_pct = 12.5  # tighter\n", "case"), 12.5);
  EXPECT_DOUBLE_EQ(parse_reference_bound("[limits]\n\"reference_plain_pct\" = 25\n", "case"), 25);
  EXPECT_THROW(parse_reference_bound("reference_plain_pct = 25\n", "case"), MedianError);
  EXPECT_THROW(parse_reference_bound("[limits]\nreference_plain_pct = 0\n", "case"), MedianError);
  EXPECT_THROW(parse_reference_bound("[limits]\nreference_plain_pct = -25\n", "case"), MedianError);
  EXPECT_THROW(parse_reference_bound("[limits]\nreference_plain_pct = inf\n", "case"), MedianError);
  EXPECT_THROW(parse_reference_bound("[limits]\nreference_plain_pct = nan\n", "case"), MedianError);
  EXPECT_THROW(parse_reference_bound("[limits]\nreference_plain_pct =\n", "case"), MedianError);
  EXPECT_THROW(parse_reference_bound("[limits\nreference_plain_pct = 25\n", "case"), MedianError);
  EXPECT_THROW(parse_reference_bound("", "case"), MedianError);

  // just past the least positive bound
  EXPECT_DOUBLE_EQ(parse_reference_bound("[limits]\nreference_plain_pct = 1e-300\n", "case"), 1e-300);
  EXPECT_NE(message_of([] { parse_reference_bound("[limits]\nreference_plain_pct = -1e-300\n", "case"); })
                .find("case:2: reference_plain_pct '-1e-300' is not a positive number"),
            std::string::npos);
}

TEST(KitMedian, LimitsOfTheWrongTypeFailWithTheirLine) {
  EXPECT_NE(message_of([] { parse_reference_bound("[limits]\narc_error_pct = 5\nreference_plain_pct = \"25\"\n", "case"); })
                .find("case:3: reference_plain_pct is a string, not a number"),
            std::string::npos);
  EXPECT_NE(message_of([] { parse_reference_bound("[limits]\nreference_plain_pct = true\n", "case"); })
                .find("case:2: reference_plain_pct is a boolean, not a number"),
            std::string::npos);
  EXPECT_NE(message_of([] { parse_reference_bound("[limits]\nreference_plain_pct = [25]\n", "case"); })
                .find("case:2: reference_plain_pct is an array, not a number"),
            std::string::npos);
  EXPECT_NE(message_of([] { parse_reference_bound("kind = \"models\"\n[[limits]]\nreference_plain_pct = 25\n", "case"); })
                .find("case:2: limits is an array, not a table"),
            std::string::npos);
  EXPECT_NE(message_of([] { parse_reference_bound("limits = 25\n", "case"); }).find("case:1: limits is an integer, not a table"),
            std::string::npos);
}

TEST(KitMedian, GarbledTomlNamesItsLine) {
  EXPECT_NE(message_of([] { parse_reference_bound("[limits]\narc_error_pct = 5\n\nreference_plain_pct = 25 %\n", "case"); })
                .find("case:4: not TOML"),
            std::string::npos);
  EXPECT_NE(message_of([] { parse_reference_bound("[limits]\nreference_plain_pct = 25\n[limits]\narc_error_pct = 5\n", "case"); })
                .find("case:3: not TOML"),
            std::string::npos);
  EXPECT_NE(message_of([] { parse_reference_bound("[limits]\nreference_plain_pct = 1e400\n", "case"); }).find("case:2: not TOML"),
            std::string::npos);
  EXPECT_NE(message_of([] { parse_reference_bound("[limits]\nreference_plain_pct = \"25\n", "case"); }).find("case:2: not TOML"),
            std::string::npos);
}

// The main configuration reaches the limits through its include key, which this reader leaves to the sign-off.
TEST(KitMedian, IncludeKeyIsNotFollowed) {
  EXPECT_NE(message_of([] { parse_reference_bound("include = \"signoff/eracm.limits.toml\"\n", "case"); })
                .find("case: no [limits] section, and its include key is not followed"),
            std::string::npos);
  EXPECT_THROW(read_reference_bound(ERACM_SOURCE_DIR "/signoff/eracm.toml"), MedianError);
  EXPECT_DOUBLE_EQ(read_reference_bound(locked_limits), 25);
}
