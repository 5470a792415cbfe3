#include "support.h"

#include <cmath>
#include <cstdlib>
#include <set>

namespace {

namespace kit = eracm::kit;
using kit_test::cases;
using kit_test::error_of;
using kit_test::expect_names;

// The cells whose device lengths the SG13G2 cards must cover.
const std::vector<std::string> seven_cells = {"sg13g2_inv_1",   "sg13g2_buf_4",   "sg13g2_nand2_1", "sg13g2_nand3_1",
                                              "sg13g2_a22oi_1", "sg13g2_o21ai_1", "sg13g2_xnor2_1"};

// CARD NAMES PER LENGTH
TEST(Kits, CardsPerLengthNameTheirDeviceAndLength) {
  EXPECT_EQ(kit::device_cards(kit::Kit::sg13g2),
            (std::vector<std::string>{"sg13_lv_nmos", "sg13_lv_pmos", "sg13_lv_nmos_l150", "sg13_lv_pmos_l150"}));
  EXPECT_EQ(kit::kit_device("sg13_lv_nmos_l150"), "sg13_lv_nmos");
  EXPECT_EQ(kit::kit_device("sg13_lv_pmos_l150"), "sg13_lv_pmos");
  EXPECT_EQ(kit::kit_device("sg13_lv_nmos"), "sg13_lv_nmos");
  EXPECT_EQ(kit::kit_device("nmos_rvt"), "nmos_rvt");
  EXPECT_EQ(kit::kit_device("sg13_lv_nmos_l140"), "sg13_lv_nmos_l140");

  ASSERT_TRUE(kit::card_length("sg13_lv_nmos_l150").has_value());
  EXPECT_NEAR(*kit::card_length("sg13_lv_nmos_l150"), 150e-9, 1e-18);
  ASSERT_TRUE(kit::card_length("sg13_lv_pmos_l150").has_value());
  EXPECT_NEAR(*kit::card_length("sg13_lv_pmos_l150"), 150e-9, 1e-18);
  EXPECT_FALSE(kit::card_length("sg13_lv_nmos").has_value());
  EXPECT_FALSE(kit::card_length("sg13_lv_pmos").has_value());
  EXPECT_FALSE(kit::card_length("nmos_rvt").has_value());
  EXPECT_FALSE(kit::card_length("sg13_lv_nmos_l140").has_value());

  EXPECT_EQ(kit::table_cards(kit::Kit::sg13g2), (std::vector<std::string>{"sg13_lv_nmos", "sg13_lv_pmos"}));
  EXPECT_EQ(kit::table_cards(kit::Kit::asap7), kit::device_cards(kit::Kit::asap7));
  EXPECT_EQ(kit::kit_of_card("sg13_lv_pmos_l150"), kit::Kit::sg13g2);
  expect_names(error_of([] { kit::kit_of_card("sg13_lv_nmos_l140"); }), {"sg13_lv_nmos_l140"});
}

// TEST DEVICE AT A LENGTH
TEST(PlanarDevice, MostFrequentFingerWidthAtTheLengthInEitherOrder) {
  for (const std::string file : {"planar_lengths.sp", "planar_lengths_reversed.sp"}) {
    const auto netlist = kit::Netlist::read(cases / file);

    const auto any = kit::planar_device(netlist, "sg13_lv_nmos");
    EXPECT_NEAR(any.length, 130e-9, 1e-18) << file;
    EXPECT_NEAR(any.width, 740e-9, 1e-18) << file;

    const auto long_device = kit::planar_device(netlist, "sg13_lv_nmos", 150e-9);
    EXPECT_EQ(long_device.card, "sg13_lv_nmos") << file;
    EXPECT_EQ(long_device.kit, kit::Kit::sg13g2) << file;
    EXPECT_NEAR(long_device.length, 150e-9, 1e-18) << file;
    EXPECT_NEAR(long_device.width, 1e-6, 1e-18) << file;
    EXPECT_EQ(long_device.instances, 7) << file;
    EXPECT_EQ(long_device.at_length, 3) << file;
    EXPECT_EQ(long_device.at_width, 2) << file;

    const auto short_device = kit::planar_device(netlist, "sg13_lv_nmos", 130e-9);
    EXPECT_NEAR(short_device.length, 130e-9, 1e-18) << file;
    EXPECT_NEAR(short_device.width, 740e-9, 1e-18) << file;
    EXPECT_EQ(short_device.at_length, 4) << file;
    EXPECT_EQ(short_device.at_width, 3) << file;

    const auto pmos = kit::planar_device(netlist, "sg13_lv_pmos", 150e-9);
    EXPECT_NEAR(pmos.width, 1.12e-6, 1e-18) << file;
    EXPECT_EQ(pmos.at_length, 1) << file;
  }
}

// Lengths within 1 pm are one, as the netlist writes them to 10 pm.
TEST(PlanarDevice, LengthWithoutInstanceFailsNamingDeviceAndLength) {
  const auto netlist = kit::Netlist::read(cases / "planar_lengths.sp");
  EXPECT_NEAR(kit::planar_device(netlist, "sg13_lv_nmos", 150.0004e-9).width, 1e-6, 1e-18);
  EXPECT_NEAR(kit::planar_device(netlist, "sg13_lv_nmos", 149.9996e-9).width, 1e-6, 1e-18);
  expect_names(error_of([&] { kit::planar_device(netlist, "sg13_lv_nmos", 150.001e-9); }),
               {"planar_lengths.sp", "sg13_lv_nmos", "150.001 nm"});
  expect_names(error_of([&] { kit::planar_device(netlist, "sg13_lv_nmos", 140e-9); }),
               {"planar_lengths.sp", "sg13_lv_nmos", "l = 140 nm"});
  expect_names(error_of([&] { kit::planar_device(netlist, "sg13_lv_pmos", 130e-9); }),
               {"planar_lengths.sp", "sg13_lv_pmos", "l = 130 nm"});
  expect_names(error_of([&] { kit::planar_device(netlist, "nokit_nmos", 150e-9); }),
               {"planar_lengths.sp", "no instance of nokit_nmos"});
  expect_names(error_of([] {
                 kit::planar_device(kit::Netlist::read(cases / "planar_no_width.sp"), "sg13_lv_nmos", 150e-9);
               }),
               {"narrow/XN0", "gives no w"});
}

// CARD OF A DEVICE LINE
TEST(PlanarCard, KitLengthsGiveTheirCardsAndOthersFail) {
  const auto paths = kit_test::kit();
  EXPECT_EQ(kit::planar_card(paths, "sg13_lv_nmos", 130e-9, "sg13g2_inv_1", "XN0"), "sg13_lv_nmos");
  EXPECT_EQ(kit::planar_card(paths, "sg13_lv_pmos", 130e-9, "sg13g2_inv_1", "XP0"), "sg13_lv_pmos");
  EXPECT_EQ(kit::planar_card(paths, "sg13_lv_nmos", 150e-9, "sg13g2_o21ai_1", "XN0"), "sg13_lv_nmos_l150");
  EXPECT_EQ(kit::planar_card(paths, "sg13_lv_pmos", 150e-9, "sg13g2_o21ai_1", "XP0"), "sg13_lv_pmos_l150");
  EXPECT_EQ(kit::planar_card(paths, "sg13_lv_nmos", 150.0004e-9, "sg13g2_o21ai_1", "XN0"), "sg13_lv_nmos_l150");

  expect_names(error_of([&] { kit::planar_card(paths, "sg13_lv_nmos", 140e-9, "sg13g2_o21ai_1", "XN1"); }),
               {"sg13g2_o21ai_1/XN1", "sg13_lv_nmos", "140 nm"});
  expect_names(error_of([&] { kit::planar_card(paths, "sg13_lv_pmos", 140e-9, "sg13g2_nand2_1", "XP3"); }),
               {"sg13g2_nand2_1/XP3", "sg13_lv_pmos", "140 nm"});
  expect_names(error_of([&] { kit::planar_card(paths, "sg13_lv_nmos", 150.001e-9, "sg13g2_o21ai_1", "XN0"); }),
               {"sg13g2_o21ai_1/XN0", "150.001 nm"});
  expect_names(error_of([&] { kit::planar_card(paths, "nokit_nmos", 130e-9, "sg13g2_inv_1", "XN0"); }),
               {"sg13g2_inv_1/XN0", "nokit_nmos"});
  expect_names(error_of([&] { kit::planar_card(paths, "sg13_lv_nmos_l150", 150e-9, "sg13g2_inv_1", "XN0"); }),
               {"sg13g2_inv_1/XN0", "sg13_lv_nmos_l150"});
}

// The kit writes each l in nanometres, 130.00n.
double nanometres(const std::string& text, const std::string& where) {
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || std::string(end) != "n") {
    ADD_FAILURE() << where << ": l = '" << text << "' is not in nanometres";
    return 0;
  }
  return value;
}

TEST(PlanarCard, SevenCellsUseExactlyTheLengthsOfTheCards) {
  const auto paths = kit_test::kit();
  const auto netlist = kit::Netlist::read(paths.sg13g2_netlist());
  std::set<long> lengths;
  std::set<std::string> cards;
  int devices = 0;
  for (const auto& cell : seven_cells) {
    for (const auto& element : netlist.subcircuit(cell).elements) {
      if (element.model.rfind("sg13_", 0) != 0) continue;
      const std::string where = cell + "/" + element.name;
      const auto l = element.parameters.find("l");
      ASSERT_NE(l, element.parameters.end()) << where;
      const double length = nanometres(l->second, where);
      lengths.insert(std::lround(length * 1000));
      ++devices;

      const std::string card = kit::planar_card(paths, element.model, length * 1e-9, cell, element.name);
      EXPECT_EQ(kit::kit_device(card), element.model) << where;
      cards.insert(card);
    }
  }
  EXPECT_EQ(lengths, (std::set<long>{130000, 150000}));
  const auto& listed = kit::device_cards(kit::Kit::sg13g2);
  EXPECT_EQ(cards, std::set<std::string>(listed.begin(), listed.end()));
  EXPECT_EQ(devices, 40);
}

}  // namespace
