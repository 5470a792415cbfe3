#include "measure/measure.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <functional>
#include <string>

namespace {

using eracm::measure::MeasureError;

const std::filesystem::path cases = std::filesystem::path(ERACM_SOURCE_DIR) / "tests/cases/measure";

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const MeasureError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no MeasureError";
  return "";
}

void expect_names(const std::string& message, const std::vector<std::string>& parts) {
  for (const auto& part : parts) EXPECT_NE(message.find(part), std::string::npos) << message << " lacks " << part;
}

// MEASURES
TEST(Measures, GoodFile) {
  const auto measures = eracm::measure::read_measures(cases / "measures_good.txt", "rc_good", {"delay_1", "slew_1"});
  ASSERT_EQ(measures.size(), 3u);
  EXPECT_DOUBLE_EQ(measures.at("delay_1"), 8.415967e-12);
  EXPECT_DOUBLE_EQ(measures.at("slew_1"), 1.2345e-11);
  EXPECT_DOUBLE_EQ(measures.at("cap.in"), 0.5e-15);
}

TEST(Measures, NgspicePrintLayout) {
  const auto measures = eracm::measure::parse_measures("delay_3 = 1.234567890123450e-11\n", "arc", {"delay_3"});
  EXPECT_DOUBLE_EQ(measures.at("delay_3"), 1.23456789012345e-11);
}

TEST(Measures, GarbledLineNamesDeckLineAndText) {
  const std::string text = "delay_1 = 1e-12\nslew_1 1e-12\n";
  expect_names(error_of([&] { eracm::measure::parse_measures(text, "nand3_a_rise", {}); }),
               {"nand3_a_rise", "line 2", "slew_1 1e-12"});
}

TEST(Measures, SecondTokenFails) {
  expect_names(error_of([] { eracm::measure::parse_measures("delay_1 = 8.4e-12 targ= 2.8e-11\n", "deck_a", {}); }),
               {"deck_a", "line 1", "targ"});
}

TEST(Measures, BadNameFails) {
  error_of([] { eracm::measure::parse_measures("1delay = 1\n", "deck_a", {}); });
  error_of([] { eracm::measure::parse_measures(" = 1\n", "deck_a", {}); });
  error_of([] { eracm::measure::parse_measures("de-lay = 1\n", "deck_a", {}); });
}

TEST(Measures, EmptyValueFails) {
  expect_names(error_of([] { eracm::measure::parse_measures("delay_1 =\n", "deck_a", {}); }), {"line 1", "empty"});
}

TEST(Measures, FailedFails) {
  expect_names(error_of([] { eracm::measure::parse_measures("ok = 1\ndelay_1 = failed\n", "deck_b", {}); }),
               {"deck_b", "line 2", "failed"});
}

TEST(Measures, NanAndInfFail) {
  for (const std::string value : {"nan", "NaN", "inf", "-inf", "Infinity", "1e400"}) {
    expect_names(error_of([&] { eracm::measure::parse_measures("delay_1 = " + value + "\n", "deck_c", {}); }),
                 {"deck_c", "line 1", value});
  }
}

TEST(Measures, RepeatedNameFails) {
  expect_names(error_of([] { eracm::measure::parse_measures("a = 1\nb = 2\na = 1\n", "deck_d", {}); }),
               {"deck_d", "line 3", "repeats line 1"});
}

TEST(Measures, MissingExpectedNameFails) {
  expect_names(error_of([] { eracm::measure::parse_measures("a = 1\n", "deck_e", {"a", "slew_2"}); }),
               {"deck_e", "slew_2"});
  expect_names(error_of([] { eracm::measure::parse_measures("", "deck_e", {"a"}); }), {"deck_e", "a"});
}

TEST(Measures, MissingFileFails) {
  expect_names(error_of([] { eracm::measure::read_measures(cases / "absent.txt", "deck_f", {}); }),
               {"deck_f", "absent.txt"});
}

// NUMBERS
TEST(Numbers, ScaleSuffixes) {
  using eracm::measure::parse_number;
  EXPECT_DOUBLE_EQ(parse_number("1.5p", "d", 1), 1.5e-12);
  EXPECT_DOUBLE_EQ(parse_number("2meg", "d", 1), 2e6);
  EXPECT_DOUBLE_EQ(parse_number("2MEG", "d", 1), 2e6);
  EXPECT_DOUBLE_EQ(parse_number("2M", "d", 1), 2e-3);
  EXPECT_DOUBLE_EQ(parse_number("3f", "d", 1), 3e-15);
  EXPECT_DOUBLE_EQ(parse_number("4n", "d", 1), 4e-9);
  EXPECT_DOUBLE_EQ(parse_number("5u", "d", 1), 5e-6);
  EXPECT_DOUBLE_EQ(parse_number("6k", "d", 1), 6e3);
  EXPECT_DOUBLE_EQ(parse_number("7g", "d", 1), 7e9);
  EXPECT_DOUBLE_EQ(parse_number("8T", "d", 1), 8e12);
  EXPECT_DOUBLE_EQ(parse_number("-1.25e-3", "d", 1), -1.25e-3);
  EXPECT_DOUBLE_EQ(parse_number("+.5", "d", 1), 0.5);
  EXPECT_DOUBLE_EQ(parse_number("1e-3k", "d", 1), 1.0);
}

TEST(Numbers, LargestFiniteValues) {
  using eracm::measure::parse_number;
  EXPECT_DOUBLE_EQ(parse_number("1.7e308", "d", 1), 1.7e308);
  EXPECT_THROW(parse_number("1.8e308", "d", 1), MeasureError);
  EXPECT_DOUBLE_EQ(parse_number("1e302meg", "d", 1), 1e308);
  EXPECT_THROW(parse_number("1e303meg", "d", 1), MeasureError);
}

TEST(Numbers, AnythingElseFails) {
  using eracm::measure::parse_number;
  for (const std::string word : {"1.5pF", "1.5x", "1e", "e5", "-", ".", "1..2", "0x10", "1,5", ""}) {
    EXPECT_THROW(parse_number(word, "d", 1), MeasureError) << word;
  }
}

// TABLES
TEST(Tables, GoodTable) {
  const auto table = eracm::measure::read_table(cases / "table_good.txt", "sweep_nmos_rvt",
                                                {"v-sweep", "@n1[ids]", "@n1[didsdvs]"});
  ASSERT_EQ(table.size(), 3u);
  ASSERT_EQ(table.at("v-sweep").size(), 3u);
  EXPECT_DOUBLE_EQ(table.at("v-sweep")[2], 0.2);
  EXPECT_DOUBLE_EQ(table.at("@n1[ids]")[1], 2e-9);
  EXPECT_DOUBLE_EQ(table.at("@n1[didsdvs]")[2], -5e-8);
}

TEST(Tables, ShortRowFails) {
  expect_names(error_of([] { eracm::measure::read_table(cases / "table_short_row.txt", "sweep_short", {}); }),
               {"sweep_short", "line 3", "2 values"});
}

TEST(Tables, LongRowFails) {
  expect_names(error_of([] { eracm::measure::parse_table("a b\n1 2\n3 4 5\n", "sweep_long", {}); }),
               {"sweep_long", "line 3"});
}

TEST(Tables, NonNumberNanAndInfFail) {
  for (const std::string value : {"abc", "nan", "inf", "-inf"}) {
    expect_names(error_of([&] { eracm::measure::parse_table("a b\n1 2\n3 " + value + "\n", "sweep_bad", {}); }),
                 {"sweep_bad", "line 3", value});
  }
}

TEST(Tables, MissingColumnFails) {
  expect_names(error_of([] { eracm::measure::parse_table("a b\n1 2\n", "sweep_missing", {"a", "@n1[cgg]"}); }),
               {"sweep_missing", "@n1[cgg]"});
}

TEST(Tables, RepeatedColumnFails) {
  // wrdata without wr_singlescale repeats the scale before every vector
  expect_names(error_of([] { eracm::measure::parse_table("v-sweep a v-sweep b\n0 1 0 2\n", "sweep_scale", {}); }),
               {"sweep_scale", "line 1", "v-sweep"});
}

TEST(Tables, NumericHeaderFails) {
  expect_names(error_of([] { eracm::measure::parse_table("0 1\n1 2\n", "sweep_names", {}); }),
               {"sweep_names", "line 1", "wr_vecnames"});
}

TEST(Tables, EmptyOrHeaderOnlyFails) {
  expect_names(error_of([] { eracm::measure::parse_table("\n\n", "sweep_empty", {}); }), {"sweep_empty", "empty"});
  expect_names(error_of([] { eracm::measure::parse_table("a b\n", "sweep_rows", {}); }), {"sweep_rows", "no rows"});
}

TEST(Tables, MissingFileFails) {
  expect_names(error_of([] { eracm::measure::read_table(cases / "absent.txt", "sweep_file", {}); }),
               {"sweep_file", "absent.txt"});
}

// LOG
TEST(Log, CleanLogPasses) {
  EXPECT_NO_THROW(eracm::measure::scan_log("Circuit: rc\nNo. of Data Rows : 214\nno errors were seen\n", "rc"));
}

TEST(Log, ErrorLineFails) {
  const std::string log = "Circuit: rc\n\nError: measure  bogus  trig(TRIG) : out of interval\n";
  expect_names(error_of([&] { eracm::measure::scan_log(log, "rc_bad"); }),
               {"rc_bad", "line 3", "Error: measure  bogus"});
}

TEST(Log, LowerCaseErrorColonFails) {
  expect_names(error_of([] { eracm::measure::scan_log("ok\nosdi: error: cannot open file\n", "rc_osdi"); }),
               {"rc_osdi", "line 2", "cannot open"});
}

}  // namespace
