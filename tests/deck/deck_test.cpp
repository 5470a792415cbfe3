#include "deck/deck.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <functional>
#include <limits>
#include <string>

namespace {

using eracm::deck::DeckError;

std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const DeckError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no DeckError";
  return "";
}

const std::string inverter_template =
    "* inverter arc {{cell}}\n"
    "vin a 0 pwl(0 0 {{slew}} {{vdd}})\n"
    "cload y 0 {{load}}\n"
    ".print tran v(y)  $ {{cell}} again\n";

// EXPANSION
TEST(Expand, RoundTrip) {
  const eracm::deck::Values values = {
      {"cell", "INVx1_ASAP7_75t_R"}, {"slew", "1e-11"}, {"vdd", "0.7"}, {"load", "7.2e-16"}};
  const auto text = eracm::deck::expand(inverter_template, values, "inverter.sp");
  EXPECT_EQ(text,
            "* inverter arc INVx1_ASAP7_75t_R\n"
            "vin a 0 pwl(0 0 1e-11 0.7)\n"
            "cload y 0 7.2e-16\n"
            ".print tran v(y)  $ INVx1_ASAP7_75t_R again\n");
  EXPECT_EQ(text.find("{{"), std::string::npos);
}

TEST(Expand, TextWithoutFields) {
  EXPECT_EQ(eracm::deck::expand("plain { text }\n", {}, "plain.sp"), "plain { text }\n");
}

TEST(Expand, FieldWithoutValueFails) {
  const eracm::deck::Values values = {{"cell", "INVx1_ASAP7_75t_R"}, {"slew", "1e-11"}, {"vdd", "0.7"}};
  const auto message = error_of([&] { eracm::deck::expand(inverter_template, values, "inverter.sp"); });
  EXPECT_NE(message.find("inverter.sp"), std::string::npos) << message;
  EXPECT_NE(message.find("load"), std::string::npos) << message;
}

TEST(Expand, UnusedValueFails) {
  const eracm::deck::Values values = {
      {"cell", "INVx1_ASAP7_75t_R"}, {"slew", "1e-11"}, {"vdd", "0.7"}, {"load", "7.2e-16"}, {"laod", "1"}};
  const auto message = error_of([&] { eracm::deck::expand(inverter_template, values, "inverter.sp"); });
  EXPECT_NE(message.find("inverter.sp"), std::string::npos) << message;
  EXPECT_NE(message.find("laod"), std::string::npos) << message;
}

TEST(Expand, UnclosedOrBadFieldFails) {
  EXPECT_NE(error_of([] { eracm::deck::expand("v1 a 0 {{vdd\n", {{"vdd", "1"}}, "open.sp"); }).find("open.sp"),
            std::string::npos);
  EXPECT_NE(error_of([] { eracm::deck::expand("v1 a 0 {{ vdd }}\n", {{"vdd", "1"}}, "space.sp"); }).find("space.sp"),
            std::string::npos);
}

TEST(Expand, MissingTemplateFileFails) {
  const auto message = error_of([] { eracm::deck::expand_file("nokit_absent.sp", {}); });
  EXPECT_NE(message.find("nokit_absent.sp"), std::string::npos) << message;
}

TEST(Expand, TemplateFolderIsInTheSourceTree) {
  EXPECT_EQ(eracm::deck::template_folder(), std::filesystem::path(ERACM_SOURCE_DIR) / "decks");
}

// NUMBERS
TEST(Number, EqualValuesGiveEqualText) {
  EXPECT_EQ(eracm::deck::number(0.7), eracm::deck::number(7.0 / 10.0));
  EXPECT_EQ(eracm::deck::number(-0.0), eracm::deck::number(0.0));
  EXPECT_NE(eracm::deck::number(0.1 + 0.2), eracm::deck::number(0.3));
}

TEST(Number, ReadsBackExactly) {
  for (double value : {0.7, 1e-11, 7.2e-16, 184.32e-15, 1.0 / 3.0, -2.5e-3, 1e6, 5e-324}) {
    const auto text = eracm::deck::number(value);
    EXPECT_EQ(std::strtod(text.c_str(), nullptr), value) << text;
  }
  EXPECT_EQ(eracm::deck::number(0.7), "0.7");
  EXPECT_EQ(eracm::deck::number(1e-11), "1e-11");
}

TEST(Number, NonFiniteFails) {
  EXPECT_THROW(eracm::deck::number(std::numeric_limits<double>::quiet_NaN()), DeckError);
  EXPECT_THROW(eracm::deck::number(std::numeric_limits<double>::infinity()), DeckError);
}

}  // namespace
