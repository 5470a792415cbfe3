#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <sstream>

#include "deck/deck.h"
#include "fit/fit.h"
#include "kit/kit.h"
#include "measure/measure.h"
#include "run/run.h"
#include "support.h"

namespace {

namespace fit = eracm::fit;
namespace kit = eracm::kit;
namespace run = eracm::run;

// These tests run the SG13G2 devices (PSP 103 in the kit's subcircuits) in ngspice through the job pool, so a
// missing kit or simulator fails them. Each test has its own pool folder.
struct Bench {
  kit::Paths paths = kit::Paths::from_environment();
  kit::Corner corner = kit::read_corner(paths, kit::Kit::sg13g2, "typ");
  run::Pool pool{std::filesystem::path(ERACM_BINARY_DIR) / "psp_test_runs" /
                     ::testing::UnitTest::GetInstance()->current_test_info()->name(),
                 2};
};

using eracm::fit_test::case_text;

// THE KIT'S FILES
TEST(Psp, CornerAndTestDevicesFromTheKitsFiles) {
  Bench setup;
  EXPECT_EQ(setup.corner.kit, kit::Kit::sg13g2);
  EXPECT_DOUBLE_EQ(setup.corner.nom_voltage, 1.2);
  EXPECT_DOUBLE_EQ(setup.corner.nom_temperature, 25);
  EXPECT_EQ(setup.corner.header.filename(), "sg13g2_stdcell_typ_1p20V_25C.lib");
  EXPECT_EQ(kit::corner_folder(setup.corner), "sg13g2/typ");

  const auto nmos = kit::test_device(setup.paths, "sg13_lv_nmos");
  const auto pmos = kit::test_device(setup.paths, "sg13_lv_pmos");
  EXPECT_NEAR(nmos.length, 130e-9, 1e-15);
  EXPECT_NEAR(pmos.length, 130e-9, 1e-15);
  EXPECT_NEAR(nmos.width, 740e-9, 1e-15);
  EXPECT_NEAR(pmos.width, 1.12e-6, 1e-15);
  EXPECT_GT(nmos.at_length, nmos.instances / 2);
  EXPECT_EQ(kit::device_text(nmos), "w = 740 nm, l = 130 nm, ng = 1");

  const auto deck = kit::device_deck(setup.paths, setup.corner, pmos);
  EXPECT_EQ(deck.instance, "x1 d g s b sg13_lv_pmos w=1120n l=130n ng=1 m=1");
  EXPECT_NE(deck.models.find("cornerMOSlv.lib mos_tt"), std::string::npos);
  EXPECT_NE(deck.spiceinit.find("psp103.osdi"), std::string::npos);
  EXPECT_EQ(kit::saved_vectors({deck.gms, deck.gmg}),
            "@n.x1.nsg13_lv_pmos[gm] @n.x1.nsg13_lv_pmos[gds] @n.x1.nsg13_lv_pmos[gmb]");

  // A card of the other kit at this corner is refused.
  EXPECT_THROW(kit::device_deck(setup.paths, setup.corner, kit::test_device(setup.paths, "nmos_rvt")), kit::KitError);
  EXPECT_THROW(kit::read_corner(setup.paths, kit::Kit::sg13g2, "nokit"), kit::KitError);
}

// SIGN CONVENTION
// PSP 103 has no didsdvs. Under the mirror of a p-type device its gm, gds and gmb come out positive, and the deck takes
// g_ms = gm + gds + gmb, g_mg = gm and g_md = gds; its ids is positive on both devices.
TEST(Psp, DerivativeSignsAgainstCentralDifferences) {
  Bench setup;
  for (const std::string card : {"sg13_lv_pmos", "sg13_lv_nmos"}) {
    const double body_share =
        eracm::fit_test::check_derivative_signs(setup.pool, setup.paths, setup.corner, card, 0.7, 1);
    // The body term is large on a bulk device, so the test would see it left out.
    EXPECT_GT(body_share, 0.05) << card;
  }
}

// A second simulation of the gate capacitance: cgg with both overlaps against the gate current of a 1 MHz AC run
// at one bias of each device, to 1 percent.
TEST(Psp, GateCapacitanceAgainstAnAcRun) {
  Bench setup;
  for (const std::string card : {"sg13_lv_nmos", "sg13_lv_pmos"}) {
    const int type = fit::card_type(card);
    const auto device = kit::device_deck(setup.paths, setup.corner, kit::test_device(setup.paths, card));
    run::Job job;
    job.name = "gate_capacitance_" + card;
    job.deck = eracm::deck::expand(case_text("psp_capacitance.sp"),
                                   {{"card", card},
                                    {"models", device.models},
                                    {"device", device.instance},
                                    {"temperature", eracm::deck::number(setup.corner.nom_temperature)},
                                    {"rail", eracm::deck::number(type > 0 ? 0.0 : setup.corner.nom_voltage)},
                                    {"gain", eracm::deck::number(type)},
                                    {"saved", kit::saved_vectors({device.cgg})},
                                    {"cgg", device.cgg}},
                                   "psp_capacitance.sp");
    job.spiceinit = device.spiceinit;
    job.inputs = device.inputs;
    job.outputs = {"measures.txt"};
    const auto result = setup.pool.run({job}).front();
    const auto values = eracm::measure::read_measures(result.folder / "measures.txt", job.name, {"cgg", "cac"});
    EXPECT_GT(values.at("cgg"), 1e-16) << card;
    EXPECT_NEAR(values.at("cgg") / values.at("cac"), 1, 1e-2) << card;
  }
}

// EXTRACTION ON BOTH DEVICES
// The guard in units of phi_t keeps the crossings of sg13_lv_pmos, where a guard at a fixed 0.15 V kept none of 43.
TEST(Psp, ExtractionKeepsTheCrossingsOfBothDevices) {
  Bench setup;
  const double phit = eracm::model::thermal_voltage(setup.corner.nom_temperature);
  const auto measurements =
      fit::measure_cards(setup.pool, setup.paths, {"sg13_lv_nmos", "sg13_lv_pmos"}, setup.corner);
  ASSERT_EQ(measurements.size(), 2u);
  for (const auto& measurement : measurements) {
    EXPECT_EQ(measurement.sweeps.size(), 43u) << measurement.card;
    const auto result = fit::extract(measurement.sweeps, phit, measurement.card, setup.corner.nom_voltage);
    EXPECT_GE(static_cast<int>(result.crossings.size()), fit::minimum_crossings) << measurement.card;
    // The body effect makes n larger than on the FinFET cards.
    EXPECT_GT(result.n_ratio, 1.1) << measurement.card;
    EXPECT_GT(result.vt0, 0.1) << measurement.card;
    EXPECT_LT(result.vt0, 0.8) << measurement.card;
    RecordProperty(measurement.card + "_crossings", std::to_string(result.crossings.size()));
  }
}

}  // namespace
