#include "support.h"

namespace {

using eracm::kit::Flavour;
using kit_test::error_of;
using kit_test::expect_names;

// FLAVOURS
TEST(Flavour, NamesAndTags) {
  EXPECT_EQ(eracm::kit::suffix(Flavour::R), "R");
  EXPECT_EQ(eracm::kit::suffix(Flavour::L), "L");
  EXPECT_EQ(eracm::kit::suffix(Flavour::SL), "SL");
  EXPECT_EQ(eracm::kit::threshold_tag(Flavour::R), "RVT");
  EXPECT_EQ(eracm::kit::threshold_tag(Flavour::L), "LVT");
  EXPECT_EQ(eracm::kit::threshold_tag(Flavour::SL), "SLVT");
  EXPECT_EQ(eracm::kit::parse_flavour("SL"), Flavour::SL);
  EXPECT_EQ(eracm::kit::parse_flavour("L"), Flavour::L);
  EXPECT_EQ(eracm::kit::parse_flavour("R"), Flavour::R);
}

TEST(Flavour, OfCell) {
  EXPECT_EQ(eracm::kit::flavour_of_cell("NAND3xp33_ASAP7_75t_R"), Flavour::R);
  EXPECT_EQ(eracm::kit::flavour_of_cell("NAND3xp33_ASAP7_75t_L"), Flavour::L);
  EXPECT_EQ(eracm::kit::flavour_of_cell("NAND3xp33_ASAP7_75t_SL"), Flavour::SL);
}

TEST(Flavour, MadeUpNamesFail) {
  expect_names(error_of([] { eracm::kit::flavour_of_cell("NAND3xp33_ASAP7_75t_nokit"); }), {"NAND3xp33_ASAP7_75t_nokit"});
  expect_names(error_of([] { eracm::kit::flavour_of_cell("NAND3xp33_nokit"); }), {"NAND3xp33_nokit"});
  expect_names(error_of([] { eracm::kit::flavour_of_cell("NAND3xp33_ASAP7_75t_"); }), {"NAND3xp33_ASAP7_75t_"});
  expect_names(error_of([] { eracm::kit::parse_flavour("nokit"); }), {"nokit"});
  expect_names(error_of([] { eracm::kit::parse_flavour("r"); }), {"\"r\""});
}

// CARDS
TEST(Cards, FlavourMap) {
  EXPECT_EQ(eracm::kit::kit_cards(Flavour::R).nmos, "nmos_rvt");
  EXPECT_EQ(eracm::kit::kit_cards(Flavour::R).pmos, "pmos_rvt");
  EXPECT_EQ(eracm::kit::kit_cards(Flavour::L).nmos, "nmos_lvt");
  EXPECT_EQ(eracm::kit::kit_cards(Flavour::L).pmos, "pmos_lvt");
  EXPECT_EQ(eracm::kit::kit_cards(Flavour::SL).nmos, "nmos_slvt");
  EXPECT_EQ(eracm::kit::kit_cards(Flavour::SL).pmos, "pmos_slvt");
}

// Each flavour's devices take the fitted cards of their own flavour, the map that sl_cards_for_r breaks.
TEST(Cards, FittedCardsOfEachFlavourAreItsOwn) {
  for (Flavour flavour : {Flavour::R, Flavour::L, Flavour::SL}) {
    EXPECT_EQ(eracm::kit::fitted_cards(flavour).nmos, eracm::kit::kit_cards(flavour).nmos);
    EXPECT_EQ(eracm::kit::fitted_cards(flavour).pmos, eracm::kit::kit_cards(flavour).pmos);
  }
}

TEST(Cards, EracmCard) {
  EXPECT_EQ(eracm::kit::eracm_card("nmos_rvt"), "eracm_nmos_rvt");
  EXPECT_EQ(eracm::kit::eracm_card("pmos_slvt"), "eracm_pmos_slvt");
  expect_names(error_of([] { eracm::kit::eracm_card("nmos_nokit"); }), {"nmos_nokit"});
  EXPECT_EQ(eracm::kit::eracm_card("sg13_lv_pmos"), "eracm_sg13_lv_pmos");
  expect_names(error_of([] { eracm::kit::eracm_card("nmos_sram"); }), {"nmos_sram"});
}

}  // namespace
