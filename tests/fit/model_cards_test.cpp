#include <gtest/gtest.h>

#include <string>

#include "fit/fit.h"

namespace {

namespace fit = eracm::fit;
namespace model = eracm::model;

const std::filesystem::path models = std::filesystem::path(ERACM_SOURCE_DIR) / "models";

const std::string one_card =
    ".model eracm_nmos_rvt eracm\n"
    "+ type=1 is=5.5e-07 n=1.02 ideality=1 vt0=0.34 cox=4.4e-17\n"
    "+ sigma=0.014 vdibl=0 zeta=0.02 theta=0.15 gain=0 lambda=0.076 msat=1.85\n"
    "+ cgso=1.1e-17 cgdo=1.13e-17 cj=0 mj=0.5 pb=1 cjsw=0 mjsw=0.33 pbsw=1 lref=2e-08 wref=0\n";

// The committed library of each corner carries every parameter of every parameter file of that corner exactly.
// The sign-off's rebuilt check reads every .lib as Liberty, so the SG13G2 card library stands on this test, beside
// its parameter files, which that check compares.
TEST(ModelCards, CommittedLibraryEqualsItsParameterFiles) {
  namespace kit = eracm::kit;
  std::vector<kit::Corner> corners;
  for (const std::string name : {"tt", "ff", "ss"}) corners.push_back({name, 0, 0, {}, kit::Kit::asap7});
  corners.push_back({"typ", 0, 0, {}, kit::Kit::sg13g2});
  for (const auto& corner : corners) {
    const auto folder = models / kit::corner_folder(corner);
    const auto cards = fit::read_model_cards(folder / fit::card_library_name(corner));
    const auto& names = kit::device_cards(corner.kit);
    ASSERT_EQ(cards.size(), names.size()) << corner.name;
    for (const auto& card : names) {
      const auto file = fit::read_parameter_file(folder / fit::parameter_file_name(card));
      const auto& read = cards.at("eracm_" + card);
      for (const auto& name : model::parameter_names()) {
        EXPECT_EQ(model::get(read, name), model::get(file, name)) << corner.name << " " << card << " " << name;
      }
    }
  }
}

TEST(ModelCards, OneCardReadsBack) {
  const auto cards = fit::parse_model_cards("* comment\n\n" + one_card, "one");
  const auto& card = cards.at("eracm_nmos_rvt");
  EXPECT_EQ(card.type, 1);
  EXPECT_DOUBLE_EQ(card.cgdo, 1.13e-17);
  EXPECT_DOUBLE_EQ(card.msat, 1.85);
  EXPECT_EQ(card.wref, 0);

  std::string per_width = one_card;
  per_width.replace(per_width.find("lref=2e-08 wref=0"), 17, "lref=1.3e-07 wref=1e-06");
  const auto width_card = fit::parse_model_cards(per_width, "one").at("eracm_nmos_rvt");
  EXPECT_DOUBLE_EQ(width_card.lref, 1.3e-7);
  EXPECT_DOUBLE_EQ(width_card.wref, 1e-6);
}

void expect_failure(const std::string& text, const std::string& fragment) {
  try {
    fit::parse_model_cards(text, "case");
    ADD_FAILURE() << "no error for " << fragment;
  } catch (const fit::FitError& error) {
    EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
  }
}

TEST(ModelCards, GarbledOrIncompleteCardsFail) {
  auto replaced = [&](const std::string& from, const std::string& to) {
    std::string text = one_card;
    text.replace(text.find(from), from.size(), to);
    return text;
  };
  expect_failure("", "no model card");
  expect_failure(replaced("cgdo=1.13e-17 ", ""), "has no cgdo");
  expect_failure(replaced(" ideality=1", ""), "has no ideality");
  expect_failure(replaced(" gain=0", ""), "has no gain");
  expect_failure(replaced(" wref=0", ""), "has no wref");
  expect_failure(replaced("wref=0", "wref=0x"), "is not a number for wref");
  expect_failure(replaced("n=1.02", "n=1.02x"), "is not a number for n");
  expect_failure(replaced("n=1.02", "n=nan"), "is not a number for n");
  expect_failure(replaced("vt0=0.34", "vt0 0.34"), "is not NAME=VALUE");
  expect_failure(replaced("msat=1.85", "msat=1.85 msat=2"), "repeats msat");
  expect_failure(replaced("lref=2e-08", "lref=2e-08 vth=0.3"), "unknown parameter vth");
  expect_failure(replaced("type=1", "type=2"), "type must be 1 or -1");
  expect_failure(replaced("eracm\n", "bsimcmg\n"), "is not an eracm card");
  expect_failure("+ type=1\n", "neither a card nor its continuation");
  expect_failure(one_card + one_card, "card eracm_nmos_rvt is repeated");
}

}  // namespace
