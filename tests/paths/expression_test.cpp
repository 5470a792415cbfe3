#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "paths/design.h"
#include "paths/expression.h"
#include "support.h"

namespace {

namespace fs = std::filesystem;
using paths_test::message_of;
using eracm::paths::Expression;
using eracm::paths::PathsError;

const fs::path committed = fs::path(ERACM_SOURCE_DIR) / "liberty" / "tt";

// Every vector of A, B and C against the expected level.
void expect_function(const std::string& text, const std::function<int(int, int, int)>& expected) {
  const Expression expression = Expression::parse(text);
  EXPECT_EQ(expression.text(), text);
  for (int vector = 0; vector < 8; ++vector) {
    const int a = vector & 1, b = (vector >> 1) & 1, c = (vector >> 2) & 1;
    EXPECT_EQ(expression.evaluate({{"A", a}, {"B", b}, {"C", c}}), expected(a, b, c))
        << "\"" << text << "\" at A=" << a << " B=" << b << " C=" << c;
  }
}

std::vector<fs::path> committed_files() {
  std::vector<fs::path> files;
  for (const auto& entry : fs::directory_iterator(committed)) {
    if (entry.path().extension() == ".lib") files.push_back(entry.path());
  }
  std::sort(files.begin(), files.end());
  return files;
}

}  // namespace

// OPERATORS
TEST(PathsExpression, EachOperator) {
  expect_function("!A", [](int a, int, int) { return 1 - a; });
  expect_function("A'", [](int a, int, int) { return 1 - a; });
  expect_function("A & B", [](int a, int b, int) { return a & b; });
  expect_function("A * B", [](int a, int b, int) { return a & b; });
  expect_function("A B", [](int a, int b, int) { return a & b; });
  expect_function("A | B", [](int a, int b, int) { return a | b; });
  expect_function("A + B", [](int a, int b, int) { return a | b; });
  expect_function("A ^ B", [](int a, int b, int) { return a ^ b; });
  expect_function("A&B", [](int a, int b, int) { return a & b; });
  expect_function("A'B'", [](int a, int b, int) { return (1 - a) & (1 - b); });
  expect_function("A !B", [](int a, int b, int) { return a & (1 - b); });
  expect_function("!!A", [](int a, int, int) { return a; });
  expect_function("A''", [](int a, int, int) { return a; });
}

TEST(PathsExpression, PrecedenceAndParentheses) {
  expect_function("A | B & C", [](int a, int b, int c) { return a | (b & c); });
  expect_function("A & B | C", [](int a, int b, int c) { return (a & b) | c; });
  expect_function("A ^ B & C", [](int a, int b, int c) { return a ^ (b & c); });
  expect_function("A | B ^ C", [](int a, int b, int c) { return a | (b ^ c); });
  expect_function("A ^ B | C", [](int a, int b, int c) { return (a ^ b) | c; });
  expect_function("A + B C", [](int a, int b, int c) { return a | (b & c); });
  expect_function("!A & B", [](int a, int b, int) { return (1 - a) & b; });
  expect_function("!(A & B)", [](int a, int b, int) { return 1 - (a & b); });
  expect_function("(A B)'", [](int a, int b, int) { return 1 - (a & b); });
  expect_function("(A | B) & C", [](int a, int b, int c) { return (a | b) & c; });
  expect_function("(A ^ B) C", [](int a, int b, int c) { return (a ^ b) & c; });
  expect_function("((A))", [](int a, int, int) { return a; });
}

TEST(PathsExpression, Constants) {
  for (const auto& [text, level] : std::vector<std::pair<std::string, int>>{
           {"0", 0}, {"1", 1}, {"!0", 1}, {"1'", 0}, {"(1 & 0)", 0}, {"0 | 1", 1}, {"1 ^ 1", 0}}) {
    const Expression expression = Expression::parse(text);
    EXPECT_TRUE(expression.names().empty()) << text;
    EXPECT_EQ(expression.evaluate({}), level) << text;
  }
  expect_function("A & 1", [](int a, int, int) { return a; });
  expect_function("A | 0", [](int a, int, int) { return a; });
  expect_function("A ^ 1", [](int a, int, int) { return 1 - a; });
  expect_function("A | 1", [](int, int, int) { return 1; });
}

TEST(PathsExpression, NamesInOrderOfFirstAppearance) {
  const Expression expression = Expression::parse("B & A1 | !B ^ a[0]");
  EXPECT_EQ(expression.names(), (std::vector<std::string>{"B", "A1", "a[0]"}));
}

// COMMITTED FUNCTIONS
// Every output function of every committed file parses, names only inputs of its cell and gives a level for
// every input vector.
TEST(PathsExpression, CommittedFunctionsGiveTruthTables) {
  const auto files = committed_files();
  ASSERT_GE(files.size(), 21u);
  std::size_t functions = 0;
  for (const auto& file : files) {
    const auto library = eracm::liberty::read_library(file);
    const auto cells = eracm::paths::library_cells(library);
    ASSERT_EQ(cells.size(), library.cells.size()) << file;
    for (const auto& [name, cell] : cells) {
      ASSERT_FALSE(cell.inputs.empty()) << name;
      for (const auto& used : cell.function.names()) {
        EXPECT_NE(std::find(cell.inputs.begin(), cell.inputs.end(), used), cell.inputs.end()) << name << " " << used;
      }
      for (int vector = 0; vector < (1 << cell.inputs.size()); ++vector) {
        std::map<std::string, int> levels;
        for (std::size_t k = 0; k < cell.inputs.size(); ++k) levels[cell.inputs[k]] = (vector >> k) & 1;
        const int level = cell.function.evaluate(levels);
        EXPECT_TRUE(level == 0 || level == 1) << name << " vector " << vector;
      }
      ++functions;
    }
  }
  EXPECT_EQ(functions, files.size());
}

TEST(PathsExpression, CommittedXnor2AndMajorityTables) {
  for (const std::string suffix : {"R", "L", "SL"}) {
    const std::string xnor = "XNOR2xp5_ASAP7_75t_" + suffix;
    const auto xnor_cells = eracm::paths::library_cells(eracm::liberty::read_library(committed / (xnor + ".lib")));
    const auto& xnor_cell = xnor_cells.at(xnor);
    ASSERT_EQ(xnor_cell.inputs, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(xnor_cell.output, "Y");
    for (int a = 0; a < 2; ++a) {
      for (int b = 0; b < 2; ++b) {
        EXPECT_EQ(xnor_cell.function.evaluate({{"A", a}, {"B", b}}), a == b ? 1 : 0) << xnor << " " << a << b;
      }
    }

    const std::string majority = "MAJIxp5_ASAP7_75t_" + suffix;
    const auto majority_cells =
        eracm::paths::library_cells(eracm::liberty::read_library(committed / (majority + ".lib")));
    const auto& majority_cell = majority_cells.at(majority);
    ASSERT_EQ(majority_cell.inputs.size(), 3u);
    for (int vector = 0; vector < 8; ++vector) {
      const int a = vector & 1, b = (vector >> 1) & 1, c = (vector >> 2) & 1;
      const int inverted_majority = a + b + c >= 2 ? 0 : 1;
      EXPECT_EQ(majority_cell.function.evaluate({{"A", a}, {"B", b}, {"C", c}}), inverted_majority)
          << majority << " " << a << b << c;
    }
  }
}

// MALFORMED TEXT
TEST(PathsExpression, MalformedTextFails) {
  const std::vector<std::string> texts = {"",      "   ",   "(A & B", "A & B)", "((A)",  "()",    "A &",
                                          "A |",   "A ^",   "& A",    "| A",    "A + ",  "!",     "A & | B",
                                          "2A",    "A & 3B", "10",    "A # B",  "A ''(", "'A"};
  for (const auto& text : texts) {
    const std::string message = message_of([&] { Expression::parse(text); });
    EXPECT_NE(message.find("function \"" + text + "\""), std::string::npos) << "\"" << text << "\": " << message;
  }
  EXPECT_NE(message_of([] { Expression::parse("(A & B"); }).find("closing parenthesis"), std::string::npos);
  EXPECT_NE(message_of([] { Expression::parse("A & B)"); }).find("unexpected ')'"), std::string::npos);
  EXPECT_NE(message_of([] { Expression::parse("A &"); }).find("operand is missing"), std::string::npos);
  EXPECT_NE(message_of([] { Expression::parse("2A"); }).find("\"2A\" is not a pin name"), std::string::npos);
}

// EVALUATION
TEST(PathsExpression, MissingOrInvalidLevelFails) {
  const Expression expression = Expression::parse("A & B");
  EXPECT_EQ(expression.evaluate({{"A", 1}, {"B", 1}}), 1);
  EXPECT_NE(message_of([&] { expression.evaluate({{"A", 1}}); }).find("no level for B"), std::string::npos);
  EXPECT_NE(message_of([&] { expression.evaluate({{"A", 1}, {"b", 1}}); }).find("no level for B"), std::string::npos);
  EXPECT_NE(message_of([&] { expression.evaluate({{"A", 1}, {"B", 2}}); }).find("B is neither 0 nor 1"),
            std::string::npos);
  EXPECT_NE(message_of([&] { expression.evaluate({{"A", -1}, {"B", 0}}); }).find("A is neither 0 nor 1"),
            std::string::npos);
  EXPECT_NE(message_of([] { Expression().evaluate({}); }).find("never parsed"), std::string::npos);
}
