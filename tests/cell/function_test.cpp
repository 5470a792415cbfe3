#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <functional>
#include <string>

#include "cell/function.h"

namespace {

using eracm::cell::Arc;
using eracm::cell::CellError;
using eracm::cell::Edge;
using eracm::cell::Function;
using eracm::cell::Sense;

const std::filesystem::path cases = std::filesystem::path(ERACM_SOURCE_DIR) / "tests" / "cases" / "cell";

eracm::kit::Netlist test_cells() { return eracm::kit::Netlist::read(cases / "cells.sp"); }

Function from_truth(std::vector<std::string> inputs, const std::function<int(int)>& output) {
  Function function;
  function.cell = "TRUTH";
  function.inputs = std::move(inputs);
  function.output = "Y";
  for (int vector = 0; vector < function.vector_count(); ++vector) function.truth.push_back(output(vector));
  return function;
}

int bit(int vector, int i) { return (vector >> i) & 1; }

// A reader of our own Liberty expressions (! & | and parentheses), to check a sum of products against its table.
class Expression {
 public:
  Expression(std::string text, const std::vector<std::string>& inputs, int vector)
      : text_(std::move(text)), inputs_(inputs), vector_(vector) {}

  int value() {
    const int result = disjunction();
    skip();
    if (position_ != text_.size()) throw std::runtime_error("trailing text in " + text_);
    return result;
  }

 private:
  void skip() {
    while (position_ < text_.size() && text_[position_] == ' ') ++position_;
  }
  int disjunction() {
    int result = conjunction();
    for (skip(); position_ < text_.size() && text_[position_] == '|'; skip()) {
      ++position_;
      result |= conjunction();
    }
    return result;
  }
  int conjunction() {
    int result = factor();
    for (skip(); position_ < text_.size() && text_[position_] == '&'; skip()) {
      ++position_;
      result &= factor();
    }
    return result;
  }
  int factor() {
    skip();
    if (position_ >= text_.size()) throw std::runtime_error("short expression " + text_);
    if (text_[position_] == '!') {
      ++position_;
      return 1 - factor();
    }
    if (text_[position_] == '(') {
      ++position_;
      const int result = disjunction();
      skip();
      if (position_ >= text_.size() || text_[position_] != ')') throw std::runtime_error("unbalanced " + text_);
      ++position_;
      return result;
    }
    if (text_[position_] == '0' || text_[position_] == '1') return text_[position_++] - '0';
    std::size_t end = position_;
    while (end < text_.size() && std::isalnum(static_cast<unsigned char>(text_[end]))) ++end;
    const std::string name = text_.substr(position_, end - position_);
    position_ = end;
    for (std::size_t i = 0; i < inputs_.size(); ++i)
      if (inputs_[i] == name) return bit(vector_, static_cast<int>(i));
    throw std::runtime_error("unknown name " + name + " in " + text_);
  }

  std::string text_;
  const std::vector<std::string>& inputs_;
  int vector_;
  std::size_t position_ = 0;
};

void expect_equivalent(const Function& function) {
  const std::string text = eracm::cell::sum_of_products(function);
  for (int vector = 0; vector < function.vector_count(); ++vector)
    ASSERT_EQ(Expression(text, function.inputs, vector).value(), function.level(vector))
        << text << " at vector " << vector;
}

int terms(const std::string& text) { return 1 + static_cast<int>(std::count(text.begin(), text.end(), '|')); }

// SWITCH-LEVEL EVALUATION
TEST(Function, MajorityFromNetlistWithParasiticNetwork) {
  const Function function = eracm::cell::cell_function(test_cells(), "TESTMAJI");
  EXPECT_EQ(function.inputs, (std::vector<std::string>{"A", "B", "C"}));
  EXPECT_EQ(function.output, "Y");
  EXPECT_EQ(function.stages, 1);
  for (int vector = 0; vector < 8; ++vector) {
    const int majority = bit(vector, 0) + bit(vector, 1) + bit(vector, 2) >= 2;
    EXPECT_EQ(function.level(vector), 1 - majority) << vector;
  }
  EXPECT_EQ(eracm::cell::sum_of_products(function), "(!A & !B) | (!A & !C) | (!B & !C)");
}

TEST(Function, XnorResolvesInternalStages) {
  const Function function = eracm::cell::cell_function(test_cells(), "TESTXNOR2");
  EXPECT_EQ(function.stages, 2);
  EXPECT_EQ(function.truth, (std::vector<int>{1, 0, 0, 1}));
  EXPECT_EQ(eracm::cell::sum_of_products(function), "(A & B) | (!A & !B)");
}

TEST(Function, BufferWithPortsOutOfOrder) {
  const Function function = eracm::cell::cell_function(test_cells(), "TESTBUF");
  EXPECT_EQ(function.inputs, std::vector<std::string>{"A"});
  EXPECT_EQ(function.output, "Y");
  EXPECT_EQ(function.truth, (std::vector<int>{0, 1}));
  EXPECT_EQ(function.stages, 2);
  EXPECT_EQ(eracm::cell::sum_of_products(function), "A");
}

void expect_error(const std::string& cell, const std::vector<std::string>& fragments) {
  try {
    eracm::cell::cell_function(test_cells(), cell);
    FAIL() << cell << " gave a function";
  } catch (const CellError& error) {
    const std::string message = error.what();
    for (const std::string& fragment : fragments)
      EXPECT_NE(message.find(fragment), std::string::npos) << message << " lacks " << fragment;
  }
}

TEST(Function, FloatingOutputNamesCellAndVector) { expect_error("TESTFLOAT", {"TESTFLOAT", "floats", "A=1 B=0"}); }
TEST(Function, OutputOnBothRailsNamesCellAndVector) { expect_error("TESTSHORT", {"TESTSHORT", "A=0 B=1"}); }
TEST(Function, FloatingInternalGateNeverSettles) { expect_error("TESTUNSETTLED", {"TESTUNSETTLED", "A=0", "settle"}); }
TEST(Function, FiveInputsArePastTheLimit) { expect_error("TESTNAND5", {"TESTNAND5", "5 inputs"}); }
TEST(Function, UnconnectedPortIsAnError) { expect_error("TESTOPEN", {"TESTOPEN", "port Z"}); }

TEST(Function, MissingSupplyPortIsAnError) {
  const std::vector<eracm::kit::Transistor> none;
  EXPECT_THROW(eracm::cell::evaluate_function("nokit_cell", {"A", "Y", "VSS"}, none), CellError);
}

// KIT CELLS
struct KitCase {
  std::string cell;
  std::string function;
};

TEST(Function, KitCellsOfTheIssue) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
  const auto netlist = eracm::kit::Netlist::read(std::filesystem::path(root) / "asap7/netlist/asap7sc7p5t_28_R.sp");
  const std::vector<KitCase> kit_cases = {
      {"NAND3xp33_ASAP7_75t_R", "!A | !B | !C"},
      {"BUFx4_ASAP7_75t_R", "A"},
      {"INVx1_ASAP7_75t_R", "!A"},
      {"NAND2xp5_ASAP7_75t_R", "!A | !B"},
      {"XNOR2xp5_ASAP7_75t_R", "(A & B) | (!A & !B)"},
      {"AOI22xp5_ASAP7_75t_R", "(!A1 & !B2) | (!A1 & !B1) | (!A2 & !B2) | (!A2 & !B1)"},
      {"OAI21xp5_ASAP7_75t_R", "(!A1 & !A2) | !B"},
      {"MAJIxp5_ASAP7_75t_R", "(!B & !C) | (!B & !A) | (!C & !A)"},
  };
  for (const KitCase& kit_case : kit_cases) {
    const Function function = eracm::cell::cell_function(netlist, kit_case.cell);
    EXPECT_EQ(eracm::cell::sum_of_products(function), kit_case.function) << kit_case.cell;
    expect_equivalent(function);
  }
  EXPECT_EQ(eracm::cell::cell_function(netlist, "BUFx4_ASAP7_75t_R").stages, 2);
}

// SUM OF PRODUCTS
TEST(SumOfProducts, EveryFunctionOfThreeInputsReadsBack) {
  for (int table = 0; table < 256; ++table) {
    const Function function = from_truth({"A", "B", "C"}, [&](int vector) { return (table >> vector) & 1; });
    expect_equivalent(function);
  }
}

TEST(SumOfProducts, FourInputFunctionsReadBack) {
  for (int table = 0; table < 65536; table += 97) {
    const Function function = from_truth({"A", "B", "C", "D"}, [&](int vector) { return (table >> vector) & 1; });
    expect_equivalent(function);
  }
}

TEST(SumOfProducts, ConsensusTermIsLeftOut) {
  const Function function = from_truth({"A", "B", "C"}, [](int v) {
    return (bit(v, 0) && bit(v, 1)) || (!bit(v, 0) && bit(v, 2));
  });
  EXPECT_EQ(eracm::cell::sum_of_products(function), "(A & B) | (!A & C)");
}

TEST(SumOfProducts, CyclicCoverTakesThreeTerms) {
  // Six primes and no essential one; the minimum cover has three.
  const Function function = from_truth({"A", "B", "C"}, [](int v) { return v != 0 && v != 7; });
  EXPECT_EQ(terms(eracm::cell::sum_of_products(function)), 3);
  expect_equivalent(function);
}

TEST(SumOfProducts, ParityOfFourInputsHasEightTerms) {
  const Function function = from_truth({"A", "B", "C", "D"}, [](int v) { return __builtin_popcount(v) & 1; });
  EXPECT_EQ(terms(eracm::cell::sum_of_products(function)), 8);
}

TEST(SumOfProducts, Constants) {
  EXPECT_EQ(eracm::cell::sum_of_products(from_truth({"A"}, [](int) { return 0; })), "0");
  EXPECT_EQ(eracm::cell::sum_of_products(from_truth({"A"}, [](int) { return 1; })), "1");
}

TEST(SumOfProducts, GarbledTruthTableFails) {
  Function function = from_truth({"A", "B"}, [](int v) { return v == 3; });
  function.truth.pop_back();
  EXPECT_THROW(eracm::cell::sum_of_products(function), CellError);
  function.truth = {0, 1, 2, 0};
  EXPECT_THROW(eracm::cell::sum_of_products(function), CellError);
  Function wide = from_truth({"A", "B", "C", "D", "E"}, [](int) { return 0; });
  EXPECT_THROW(eracm::cell::sum_of_products(wide), CellError);
}

// ARCS
TEST(Arcs, NandHasOneSideStateAPin) {
  const Function nand3 = from_truth({"A", "B", "C"}, [](int v) { return v != 7; });
  const std::vector<Arc> arcs = eracm::cell::find_arcs(nand3);
  ASSERT_EQ(arcs.size(), 3u);
  for (int pin = 0; pin < 3; ++pin) {
    EXPECT_EQ(arcs[static_cast<std::size_t>(pin)].pin, pin);
    EXPECT_EQ(arcs[static_cast<std::size_t>(pin)].sense, Sense::negative_unate);
    EXPECT_EQ(eracm::cell::pin_sense(arcs, pin), Sense::negative_unate);
  }
  EXPECT_EQ(arcs[0].when(nand3), "B & C");
  EXPECT_EQ(arcs[1].label(nand3), "B_A1_C1");
  EXPECT_EQ(arcs[0].output_edge(Edge::rise), Edge::fall);
  EXPECT_EQ(arcs[0].output_edge(Edge::fall), Edge::rise);
  EXPECT_EQ(arcs[2].vector(1), 7);
  EXPECT_EQ(arcs[2].vector(0), 3);
}

TEST(Arcs, MajorityHasTwoSideStatesAPin) {
  const Function function = eracm::cell::cell_function(test_cells(), "TESTMAJI");
  const std::vector<Arc> arcs = eracm::cell::find_arcs(function);
  ASSERT_EQ(arcs.size(), 6u);
  EXPECT_EQ(arcs[0].pin_name, "A");
  EXPECT_EQ(arcs[0].when(function), "B & !C");
  EXPECT_EQ(arcs[0].sdf_cond(function), "B & ~C");
  EXPECT_EQ(arcs[1].when(function), "!B & C");
  EXPECT_EQ(arcs[5].pin_name, "C");
  EXPECT_EQ(arcs[5].when(function), "!A & B");
}

TEST(Arcs, XnorPinsAreNonUnate) {
  const Function function = eracm::cell::cell_function(test_cells(), "TESTXNOR2");
  const std::vector<Arc> arcs = eracm::cell::find_arcs(function);
  ASSERT_EQ(arcs.size(), 4u);
  EXPECT_EQ(arcs[0].when(function), "!B");
  EXPECT_EQ(arcs[0].sense, Sense::negative_unate);
  EXPECT_EQ(arcs[1].when(function), "B");
  EXPECT_EQ(arcs[1].sense, Sense::positive_unate);
  EXPECT_EQ(eracm::cell::pin_sense(arcs, 0), Sense::non_unate);
  EXPECT_EQ(eracm::cell::pin_sense(arcs, 1), Sense::non_unate);
  EXPECT_EQ(arcs[1].output_edge(Edge::rise), Edge::rise);
}

TEST(Arcs, PositiveUnateBuffer) {
  const Function function = eracm::cell::cell_function(test_cells(), "TESTBUF");
  const std::vector<Arc> arcs = eracm::cell::find_arcs(function);
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs[0].sense, Sense::positive_unate);
  EXPECT_EQ(eracm::cell::pin_sense(arcs, 0), Sense::positive_unate);
  EXPECT_EQ(arcs[0].when(function), "");
}

TEST(Arcs, PinThatNeverTogglesTheOutputHasNoSense) {
  const Function function = from_truth({"A", "B"}, [](int v) { return bit(v, 0); });
  const std::vector<Arc> arcs = eracm::cell::find_arcs(function);
  EXPECT_EQ(arcs.size(), 2u);
  EXPECT_THROW(eracm::cell::pin_sense(arcs, 1), CellError);
}

}  // namespace
