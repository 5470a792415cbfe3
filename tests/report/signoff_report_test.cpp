#include "report/signoff_report.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>

using namespace eracm::report;

namespace {

const std::string cases = ERACM_SOURCE_DIR "/tests/cases/signoff/";
const std::string fixtures = ERACM_SOURCE_DIR "/tests/fixtures/signoff/";

const std::string point_text = "the table gives 21.5 ps at slew 14.14 ps (a straight ramp), load 2.036 fF; ngspice 20.1 to 21.3 ps";

std::string item(const std::string& name, const std::string& fields) {
  return "{\"name\": \"" + name + "\", " + fields + "}";
}

std::string timed(const std::string& name, const std::string& times = "[20.125, 21.25]",
                  const std::string& text = point_text, const std::string& status = "pass") {
  return item(name, "\"status\": \"" + status + "\", \"text\": \"" + text + "\", \"table_ps\": 21.5, \"ngspice_ps\": " + times);
}

std::string report(const std::string& items) { return "{\"checks\": {\"arcs\": {\"items\": [" + items + "]}}}"; }

const std::string delay_name = "NAND2xp5_ASAP7_75t_R/tt/delay/A-Y/rise";

std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const SignoffReportError& error) {
    return error.what();
  }
  return "no SignoffReportError";
}

std::string message_of_text(const std::string& text) {
  return message_of([&] { parse_arcs_items(text, "case"); });
}

}  // namespace

// CASE FILE
TEST(SignoffReport, ReadsEveryItemOfTheArcsCheck) {
  const auto items = read_arcs_items(cases + "arcs.json");
  ASSERT_EQ(items.size(), 4u);

  EXPECT_EQ(items[0].name, "INVx1_ASAP7_75t_R/tt/capacitance/A");
  EXPECT_EQ(items[0].cell, "INVx1_ASAP7_75t_R");
  EXPECT_EQ(items[0].kind, "capacitance");
  EXPECT_EQ(items[0].arc, "A");
  EXPECT_EQ(items[0].edge, "");
  EXPECT_FALSE(items[0].timed());
  EXPECT_TRUE(items[0].passed);
  EXPECT_TRUE(std::isnan(items[0].table_ps));
  EXPECT_TRUE(std::isnan(items[0].ngspice_max_ps));

  const ArcsItem& delay = items[1];
  EXPECT_EQ(delay.cell, "NAND2xp5_ASAP7_75t_R");
  EXPECT_EQ(delay.corner, "tt");
  EXPECT_EQ(delay.kind, "delay");
  EXPECT_EQ(delay.arc, "A-Y");
  EXPECT_EQ(delay.edge, "rise");
  EXPECT_EQ(delay.point, "grid");
  EXPECT_EQ(delay.waveform, "a straight ramp");
  EXPECT_TRUE(delay.timed());
  EXPECT_TRUE(delay.passed);
  EXPECT_DOUBLE_EQ(delay.slew_ps, 14.14);
  EXPECT_DOUBLE_EQ(delay.load_ff, 2.036);
  EXPECT_DOUBLE_EQ(delay.table_ps, 21.5);
  EXPECT_DOUBLE_EQ(delay.ngspice_min_ps, 20.125);
  EXPECT_DOUBLE_EQ(delay.ngspice_max_ps, 21.25);

  const ArcsItem& slew = items[2];
  EXPECT_EQ(slew.cell, "AOI22xp5_ASAP7_75t_R");
  EXPECT_EQ(slew.kind, "slew");
  EXPECT_EQ(slew.arc, "A1-Y@A2&!B2&!B1");
  EXPECT_EQ(slew.edge, "fall");
  EXPECT_EQ(slew.point, "between");
  EXPECT_FALSE(slew.passed);
  EXPECT_DOUBLE_EQ(slew.slew_ps, 8.536);
  EXPECT_DOUBLE_EQ(slew.load_ff, 9.833);
  EXPECT_DOUBLE_EQ(slew.table_ps, 40);
  EXPECT_DOUBLE_EQ(slew.ngspice_min_ps, 43.5);
  EXPECT_DOUBLE_EQ(slew.ngspice_max_ps, 44.0);

  const ArcsItem& bend = items[3];
  EXPECT_EQ(bend.arc, "A-Y~pos");
  EXPECT_EQ(bend.edge, "fall");
  EXPECT_EQ(bend.point, "bend2");
  EXPECT_EQ(bend.waveform, "two ramps");
  EXPECT_DOUBLE_EQ(bend.slew_ps, 40);
  EXPECT_DOUBLE_EQ(bend.load_ff, 0.72);
  EXPECT_DOUBLE_EQ(bend.ngspice_min_ps, 30);
  EXPECT_DOUBLE_EQ(bend.ngspice_max_ps, 30);
}

// FIXTURE
// Two items cut from build/signoff/eracm/report.json of a full `signoff run signoff/eracm.toml` (signoff 1.6c,
// verdict OPEN), run on the tree of commit a23099a, whose liberty/tt/AOI22xp5_ASAP7_75t_R.lib the report's inputs
// list with sha256 cb78df8e27e22b47. The numbers are as the report wrote them.
TEST(SignoffReport, ReadsItemsCutFromASignoffRun) {
  const auto items = read_arcs_items(fixtures + "aoi22_r_a2_rise.json");
  ASSERT_EQ(items.size(), 2u);
  for (const ArcsItem& entry : items) {
    EXPECT_EQ(entry.cell, "AOI22xp5_ASAP7_75t_R");
    EXPECT_EQ(entry.corner, "tt");
    EXPECT_EQ(entry.arc, "A2-Y");
    EXPECT_EQ(entry.edge, "rise");
    EXPECT_EQ(entry.point, "grid");
    EXPECT_EQ(entry.waveform, "a straight ramp");
    EXPECT_TRUE(entry.passed);
    EXPECT_DOUBLE_EQ(entry.slew_ps, 20);
    EXPECT_DOUBLE_EQ(entry.load_ff, 5.76);
  }
  EXPECT_EQ(items[0].kind, "delay");
  EXPECT_DOUBLE_EQ(items[0].table_ps, 59.1616);
  EXPECT_DOUBLE_EQ(items[0].ngspice_min_ps, 46.76710107582286);
  EXPECT_DOUBLE_EQ(items[0].ngspice_max_ps, 58.88338852954929);
  EXPECT_EQ(items[1].kind, "slew");
  EXPECT_DOUBLE_EQ(items[1].table_ps, 106.2575);
  EXPECT_DOUBLE_EQ(items[1].ngspice_min_ps, 81.52195844726968);
  EXPECT_DOUBLE_EQ(items[1].ngspice_max_ps, 107.07916561504965);
}

// GARBLED JSON
// The comma missing at the end of line 25 shows where the next key starts, on line 26.
TEST(SignoffReport, GarbledJsonNamesItsLine) {
  const std::string garbled = message_of([] { read_arcs_items(cases + "garbled.json"); });
  EXPECT_NE(garbled.find("garbled.json:26: not JSON"), std::string::npos) << garbled;

  const std::string truncated = message_of([] { read_arcs_items(cases + "truncated.json"); });
  EXPECT_NE(truncated.find("truncated.json:33: not JSON"), std::string::npos) << truncated;

  EXPECT_NE(message_of_text("{\n \"checks\": {\n  \"arcs\": [1,,2]\n }\n}\n").find("case:3: not JSON"), std::string::npos);
  EXPECT_NE(message_of_text("{\"checks\": {\"arcs\": {\"items\": []}}}\n\n").find("case: the arcs check has no item"),
            std::string::npos);
  EXPECT_NE(message_of_text(report("\n" + item(delay_name, "\"table_ps\": NaN"))).find("case:2: not JSON"),
            std::string::npos);
  EXPECT_NE(message_of_text(report("\n\n" + item(delay_name, "\"table_ps\": Infinity"))).find("case:3: not JSON"),
            std::string::npos);
  EXPECT_NE(message_of_text("").find("case:1: not JSON"), std::string::npos);
  EXPECT_NE(message_of_text("{\"checks\": {}}\n{").find("case:2: not JSON"), std::string::npos);
  EXPECT_NE(message_of([] { read_arcs_items(cases + "missing.json"); }).find("missing.json: cannot read"), std::string::npos);
}

// MISSING PARTS
TEST(SignoffReport, MissingFieldNamesTheItem) {
  EXPECT_NE(message_of([] { read_arcs_items(cases + "missing_field.json"); })
                .find("missing_field.json: item 3 of arcs (AOI22xp5_ASAP7_75t_R/tt/slew/A1-Y@A2&!B2&!B1/fall/between) has "
                      "no ngspice_ps"),
            std::string::npos);

  const std::string fields = "\"status\": \"pass\", \"text\": \"" + point_text + "\"";
  EXPECT_NE(message_of_text(report(item(delay_name, fields + ", \"ngspice_ps\": [1, 2]")))
                .find("case: item 1 of arcs (" + delay_name + ") has no table_ps"),
            std::string::npos);
  EXPECT_NE(message_of_text(report(timed(delay_name) + ", {\"status\": \"pass\", \"text\": \"\"}"))
                .find("case: item 2 of arcs has no name"),
            std::string::npos);
  EXPECT_NE(message_of_text(report(item(delay_name, "\"text\": \"" + point_text + "\""))).find("has no status"),
            std::string::npos);
  EXPECT_NE(message_of_text(report(item(delay_name, "\"status\": \"pass\""))).find("has no text"), std::string::npos);
  EXPECT_NE(message_of_text(report(item("INVx1_ASAP7_75t_R/tt/capacitance/A", "\"status\": \"pass\"")))
                .find("case: item 1 of arcs (INVx1_ASAP7_75t_R/tt/capacitance/A) has no text"),
            std::string::npos);
}

TEST(SignoffReport, MissingSectionsFail) {
  EXPECT_NE(message_of_text("{\"verdict\": \"PASS\"}").find("case: the report has no checks"), std::string::npos);
  EXPECT_NE(message_of_text("{\"checks\": {\"lock\": {\"items\": []}}}").find("case: checks has no arcs check"),
            std::string::npos);
  EXPECT_NE(message_of_text("{\"checks\": {\"arcs\": {\"status\": \"n/a\"}}}").find("case: the arcs check has no items"),
            std::string::npos);
  EXPECT_NE(message_of_text(report("")).find("case: the arcs check has no item"), std::string::npos);
  EXPECT_EQ(parse_arcs_items(report(timed(delay_name)), "case").size(), 1u);
}

// WRONG TYPES
TEST(SignoffReport, WrongTypeNamesTheItem) {
  EXPECT_NE(message_of([] { read_arcs_items(cases + "wrong_type.json"); })
                .find("wrong_type.json: item 4 of arcs (XNOR2xp5_ASAP7_75t_R/tt/delay/A-Y~pos/fall/bend2): table_ps is a "
                      "string, not a number"),
            std::string::npos);

  EXPECT_NE(message_of_text(report(timed(delay_name, "\"20.1 to 21.3\"")))
                .find("case: item 1 of arcs (" + delay_name + "): ngspice_ps is a string, not an array"),
            std::string::npos);
  EXPECT_NE(message_of_text(report(timed(delay_name, "[20.125, \"21.25\"]"))).find("ngspice_ps[1] is a string, not a number"),
            std::string::npos);
  EXPECT_NE(message_of_text(report(timed(delay_name, "[true, 21.25]"))).find("ngspice_ps[0] is a boolean, not a number"),
            std::string::npos);
  EXPECT_NE(message_of_text(report(timed(delay_name, "[null, 21.25]"))).find("ngspice_ps[0] is a null, not a number"),
            std::string::npos);
  EXPECT_NE(message_of_text(report(item(delay_name, "\"status\": true, \"text\": \"\""))).find("status is a boolean, not a string"),
            std::string::npos);
  EXPECT_NE(message_of_text(report("{\"name\": 7, \"status\": \"pass\"}")).find("case: item 1 of arcs: name is a number, not a string"),
            std::string::npos);
  EXPECT_NE(message_of_text(report(timed(delay_name) + ", [1, 2]")).find("case: item 2 of arcs is an array, not an object"),
            std::string::npos);
  EXPECT_NE(message_of_text("{\"checks\": {\"arcs\": {\"items\": {}}}}").find("case: the items of arcs are an object, not an array"),
            std::string::npos);
  EXPECT_NE(message_of_text("{\"checks\": {\"arcs\": []}}").find("case: the arcs check is an array, not an object"),
            std::string::npos);
  EXPECT_NE(message_of_text("{\"checks\": []}").find("case: checks is an array, not an object"), std::string::npos);
  EXPECT_NE(message_of_text("[]").find("case: the report is an array, not an object"), std::string::npos);
}

// TIMES AND NAMES OUT OF FORM
TEST(SignoffReport, NgspiceTimesMustBeTwoInOrder) {
  EXPECT_NE(message_of_text(report(timed(delay_name, "[]"))).find("ngspice_ps is empty, so ngspice gave no time"),
            std::string::npos);
  EXPECT_NE(message_of_text(report(timed(delay_name, "[21.25]"))).find("ngspice_ps holds 1 times, not 2"), std::string::npos);
  EXPECT_NE(message_of_text(report(timed(delay_name, "[20, 21, 22]"))).find("ngspice_ps holds 3 times, not 2"),
            std::string::npos);

  // just past equal, in both orders
  EXPECT_NE(message_of_text(report(timed(delay_name, "[21.250001, 21.25]"))).find("runs from the greater time to the less"),
            std::string::npos);
  const auto rising = parse_arcs_items(report(timed(delay_name, "[21.25, 21.250001]")), "case");
  EXPECT_DOUBLE_EQ(rising[0].ngspice_min_ps, 21.25);
  EXPECT_DOUBLE_EQ(rising[0].ngspice_max_ps, 21.250001);
  const auto equal = parse_arcs_items(report(timed(delay_name, "[21.25, 21.25]")), "case");
  EXPECT_DOUBLE_EQ(equal[0].ngspice_min_ps, equal[0].ngspice_max_ps);
}

TEST(SignoffReport, StatusOtherThanPassOrFailFails) {
  EXPECT_FALSE(parse_arcs_items(report(timed(delay_name, "[20.125, 21.25]", point_text, "fail")), "case")[0].passed);
  EXPECT_NE(message_of_text(report(timed(delay_name, "[20.125, 21.25]", point_text, "open")))
                .find("case: item 1 of arcs (" + delay_name + "): status 'open' is neither pass nor fail"),
            std::string::npos);
  EXPECT_THROW(parse_arcs_items(report(timed(delay_name, "[20.125, 21.25]", point_text, "PASS")), "case"), SignoffReportError);
}

TEST(SignoffReport, NameOfAnotherFormFails) {
  for (const std::string name : {"NAND2xp5_ASAP7_75t_R/tt/delay", "NAND2xp5_ASAP7_75t_R/tt/delay/A-Y",
                                 "NAND2xp5_ASAP7_75t_R/tt/delay/A-Y/up", "NAND2xp5_ASAP7_75t_R/tt/slew/A-Y/rise/halfway",
                                 "NAND2xp5_ASAP7_75t_R/tt/delay/A-Y/rise/between/bend1", "NAND2xp5_ASAP7_75t_R//delay/A-Y/rise",
                                 "NAND2xp5_ASAP7_75t_R/tt/delay/A-Y/rise/", "NAND2xp5_ASAP7_75t_R/tt/delay/A-Y/rise/bend"}) {
    EXPECT_NE(message_of_text(report(timed(name))).find("case: item 1 of arcs (" + name + "): the name is not"),
              std::string::npos)
        << name;
  }
  EXPECT_NE(message_of_text(report(item("", "\"status\": \"pass\""))).find("case: item 1 of arcs has an empty name"),
            std::string::npos);
  EXPECT_EQ(parse_arcs_items(report(timed("NAND2xp5_ASAP7_75t_R/tt/delay/A-Y/rise/bend12")), "case")[0].point, "bend12");
}

TEST(SignoffReport, RepeatedNameFails) {
  EXPECT_NE(message_of_text(report(timed(delay_name) + ", " + timed("NAND2xp5_ASAP7_75t_R/tt/slew/A-Y/rise") + ", " +
                                   timed(delay_name)))
                .find("case: item 3 of arcs repeats the name " + delay_name + " of item 1"),
            std::string::npos);
}

TEST(SignoffReport, TextWithoutItsGridPointFails) {
  const std::string prefix = "case: item 1 of arcs (" + delay_name + "): ";
  EXPECT_NE(message_of_text(report(timed(delay_name, "[20.125, 21.25]", "the table gives 21.5 ps; ngspice 20.1 to 21.3 ps")))
                .find(prefix + "the text names no grid point"),
            std::string::npos);
  EXPECT_NE(message_of_text(report(timed(delay_name, "[20.125, 21.25]",
                                         "the table gives 21.5 ps at slew 14.14 ps, load 2.036 fF; ngspice 20.1 to 21.3 ps")))
                .find(prefix + "the text names no grid point"),
            std::string::npos);
  EXPECT_NE(message_of_text(report(timed(delay_name, "[20.125, 21.25]",
                                         "the table gives 21.5 ps at slew 14.1x ps (a straight ramp), load 2.036 fF; ngspice")))
                .find(prefix + "slew '14.1x' in the text is not a positive number"),
            std::string::npos);
  EXPECT_NE(message_of_text(report(timed(delay_name, "[20.125, 21.25]",
                                         "the table gives 21.5 ps at slew 14.14 ps (a straight ramp), load 0 fF; ngspice")))
                .find(prefix + "load '0' in the text is not a positive number"),
            std::string::npos);
  EXPECT_NE(message_of_text(report(timed(delay_name, "[20.125, 21.25]",
                                         "the table gives 21.5 ps at slew 14.14 ps (a straight ramp), load 2.036 pF; ngspice")))
                .find(prefix + "the text names no grid point"),
            std::string::npos);

  // a three-state output names its starting level after the load
  const auto three_state = parse_arcs_items(
      report(timed(delay_name, "[20.125, 21.25]",
                   "the table gives 21.5 ps at slew 14.14 ps (a straight ramp), load 2.036 fF, Y starting at 0.7 V; ngspice")),
      "case");
  EXPECT_DOUBLE_EQ(three_state[0].load_ff, 2.036);
}
