#include "support.h"

#include "deck/deck.h"

namespace {

namespace kit = eracm::kit;
using kit_test::cases;
using kit_test::error_of;
using kit_test::expect_names;

// TEST DEVICE OF A PLANAR CARD
TEST(PlanarDevice, MostFrequentLengthAndFingerWidthInEitherOrder) {
  for (const std::string file : {"planar.sp", "planar_reversed.sp"}) {
    const auto device = kit::planar_device(kit::Netlist::read(cases / file), "sg13_lv_nmos");
    EXPECT_NEAR(device.length, 130e-9, 1e-18) << file;
    EXPECT_NEAR(device.width, 740e-9, 1e-18) << file;
    EXPECT_EQ(device.instances, 4) << file;
    EXPECT_EQ(device.at_length, 3) << file;
    EXPECT_EQ(device.at_width, 3) << file;
    EXPECT_EQ(device.kit, kit::Kit::sg13g2);
    const auto pmos = kit::planar_device(kit::Netlist::read(cases / file), "sg13_lv_pmos");
    EXPECT_NEAR(pmos.width, 1.12e-6, 1e-18) << file;
    EXPECT_EQ(pmos.instances, 1) << file;
  }
}

TEST(PlanarDevice, TieTakesTheSmaller) {
  const auto device = kit::planar_device(kit::Netlist::read(cases / "planar_tie.sp"), "sg13_lv_nmos");
  EXPECT_NEAR(device.length, 130e-9, 1e-18);
  EXPECT_NEAR(device.width, 500e-9, 1e-18);
  EXPECT_EQ(device.at_length, 1);
}

TEST(PlanarDevice, MissingGarbledOrAbsentFails) {
  expect_names(error_of([] { kit::planar_device(kit::Netlist::read(cases / "planar_no_width.sp"), "sg13_lv_nmos"); }),
               {"narrow/XN0", "gives no w"});
  expect_names(
      error_of([] { kit::planar_device(kit::Netlist::read(cases / "planar_half_finger.sp"), "sg13_lv_nmos"); }),
      {"half/XN0", "ng whole"});
  expect_names(error_of([] { kit::planar_device(kit::Netlist::read(cases / "planar_garbled.sp"), "sg13_lv_nmos"); }),
               {"garbled/XN0", "w"});
  expect_names(error_of([] { kit::planar_device(kit::Netlist::read(cases / "planar.sp"), "nokit_nmos"); }),
               {"planar.sp", "no instance of nokit_nmos"});
}

// NOMINAL POINT OF A LIBERTY FILE
TEST(Nominal, ReadsBothEntriesAndFailsOnMissingRepeatedOrGarbled) {
  const auto folder = kit_test::scratch("nominal");
  const auto write = [&](const std::string& name, const std::string& body) {
    kit_test::write_text(folder / name, "library (nominal) {\n" + body + "}\n");
    return folder / name;
  };
  const auto good = kit::read_nominal(write("good.lib", "  nom_temperature : 25;\n  nom_voltage : 1.2;\n"));
  EXPECT_DOUBLE_EQ(good.voltage, 1.2);
  EXPECT_DOUBLE_EQ(good.temperature, 25);
  expect_names(error_of([&] { kit::read_nominal(write("no_voltage.lib", "  nom_temperature : 25;\n")); }),
               {"no_voltage.lib", "nom_voltage is missing"});
  expect_names(error_of([&] {
                 kit::read_nominal(write("twice.lib", "  nom_voltage : 1.2;\n  nom_voltage : 1.5;\n  nom_temperature : 25;\n"));
               }),
               {"twice.lib", "nom_voltage is given twice"});
  expect_names(error_of([&] {
                 kit::read_nominal(write("garbled.lib", "  nom_voltage : 1.2V;\n  nom_temperature : 25;\n"));
               }),
               {"garbled.lib", "nom_voltage"});
}

// NAMES
TEST(Kits, CardsAndNames) {
  EXPECT_EQ(kit::kit_of_card("nmos_slvt"), kit::Kit::asap7);
  EXPECT_EQ(kit::kit_of_card("sg13_lv_pmos"), kit::Kit::sg13g2);
  expect_names(error_of([] { kit::kit_of_card("nokit_nmos"); }), {"nokit_nmos"});
  EXPECT_EQ(kit::parse_kit("sg13g2"), kit::Kit::sg13g2);
  expect_names(error_of([] { kit::parse_kit("nokit"); }), {"nokit"});
  EXPECT_EQ(kit::device_cards(kit::Kit::sg13g2),
            (std::vector<std::string>{"sg13_lv_nmos", "sg13_lv_pmos", "sg13_lv_nmos_l150", "sg13_lv_pmos_l150"}));
  EXPECT_EQ(kit::device_cards(kit::Kit::asap7).size(), 6u);
  EXPECT_EQ(kit::corner_name(kit::Kit::sg13g2, "typ"), "typ");
  expect_names(error_of([] { kit::corner_name(kit::Kit::sg13g2, "tt"); }), {"unknown sg13g2 corner", "tt"});
  expect_names(error_of([] { kit::corner_name(kit::Kit::asap7, "typ"); }), {"typ"});
  EXPECT_EQ(kit::corner_folder({"ss", 0.63, 100, {}}), "ss");
  EXPECT_EQ(kit::corner_folder({"typ", 1.2, 25, {}, kit::Kit::sg13g2}), "sg13g2/typ");
}

// DECK LINES
// The ASAP7 lines are those that the decks carried before the kits were told apart, so every cached run still
// serves them.
TEST(DeviceDeck, Asap7LinesAsBefore) {
  const auto paths = kit_test::kit();
  const kit::Corner tt{"tt", 0.7, 25, {}};
  const auto deck = kit::device_deck(paths, tt, kit::test_device(paths, "pmos_lvt"));
  EXPECT_EQ(deck.models, ".include " + paths.model_file("tt").string());
  EXPECT_EQ(deck.instance, "n1 d g s b pmos_lvt l=20n nfin=1");
  EXPECT_EQ(deck.gms, "-@n1[didsdvs]");
  EXPECT_EQ(kit::saved_vectors({deck.ids, deck.gms, deck.gmg, deck.gmd}),
            "@n1[ids] @n1[didsdvs] @n1[didsdvg] @n1[didsdvd]");
  EXPECT_EQ(kit::device_text(kit::test_device(paths, "pmos_lvt")), "nfin = 1, l = 20 nm");
  expect_names(error_of([&] {
                 kit::device_deck(paths, {"typ", 1.2, 25, {}, kit::Kit::sg13g2}, kit::test_device(paths, "nmos_rvt"));
               }),
               {"nmos_rvt", "sg13g2"});
}

TEST(DeviceDeck, SavedVectorsOnceInOrder) {
  EXPECT_EQ(kit::saved_vectors({"@a.b[gm]+@a.b[gds]", "@a.b[gm]", "-@n1[x]"}), "@a.b[gm] @a.b[gds] @n1[x]");
  EXPECT_EQ(kit::saved_vectors({"v(d)"}), "");
}

}  // namespace
