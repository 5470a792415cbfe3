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

// These tests run BSIM-CMG in ngspice through the job pool, so a missing kit or simulator fails them. Each test
// has its own pool folder because ctest may run them in parallel processes.
struct Bench {
  kit::Paths paths = kit::Paths::from_environment();
  kit::Corner corner = kit::read_corner(paths, "tt");
  double nom_voltage = corner.nom_voltage;
  run::Pool pool{std::filesystem::path(ERACM_BINARY_DIR) / "fit_test_runs" /
                     ::testing::UnitTest::GetInstance()->current_test_info()->name(),
                 2};
};

using eracm::fit_test::case_text;

struct Point {
  double id, gms, gmg;
};

// A second simulation: one operating point of BSIM-CMG at a type-normalised bias, at the bench's corner.
Point operating_point(Bench& setup, const std::string& card, double vd, double vg, double vs) {
  const int type = fit::card_type(card);
  run::Job job;
  job.name = "operating_point_" + card + "_" + eracm::deck::number(vg) + "_" + eracm::deck::number(vs) + "_" +
             eracm::deck::number(vd);
  job.deck = eracm::deck::expand(case_text("operating_point.sp"),
                                 {{"card", card},
                                  {"model_file", setup.paths.model_file(setup.corner.name).string()},
                                  {"temperature", eracm::deck::number(setup.corner.nom_temperature)},
                                  {"rail", eracm::deck::number(type > 0 ? 0.0 : setup.nom_voltage)},
                                  {"gain", eracm::deck::number(type)},
                                  {"current_sign", eracm::deck::number(-type)},
                                  {"vd", eracm::deck::number(vd)},
                                  {"vg", eracm::deck::number(vg)},
                                  {"vs", eracm::deck::number(vs)}},
                                 "operating_point.sp");
  job.spiceinit = "osdi " + setup.paths.bsimcmg_osdi().string() + "\n";
  job.inputs = {setup.paths.model_file(setup.corner.name), setup.paths.bsimcmg_osdi()};
  job.outputs = {"measures.txt"};
  const auto result = setup.pool.run({job}).front();
  const auto values = eracm::measure::read_measures(result.folder / "measures.txt", job.name, {"id", "gms", "gmg"});
  return {values.at("id"), values.at("gms"), values.at("gmg")};
}

std::vector<fit::Measurement> r_measurements(Bench& setup) {
  return fit::measure_cards(setup.pool, setup.paths, {"nmos_rvt", "pmos_rvt"}, setup.corner);
}

// SIGN CONVENTION
// BSIM-CMG's ids has the terminal's own sign, negative on a p-type card in forward operation, and didsdvs,
// didsdvg and didsdvd are derivatives of ids against the terminal voltages. Under the mirror both the current and
// the voltages flip, so the deck takes the derivatives as they are.
TEST(Bsimcmg, DerivativeSignsAgainstCentralDifferences) {
  Bench setup;
  for (const std::string card : {"pmos_rvt", "nmos_rvt"}) {
    eracm::fit_test::check_derivative_signs(setup.pool, setup.paths, setup.corner, card, 0.45, fit::card_type(card));
  }
}

// EXTRACTION ON THE R CARDS
TEST(Bsimcmg, ExtractionOnTheRCards) {
  Bench setup;
  const double phit = eracm::model::thermal_voltage(25);
  for (const auto& measurement : r_measurements(setup)) {
    const auto result = fit::extract(measurement.sweeps, phit, measurement.card, measurement.corner.nom_voltage);
    EXPECT_GE(static_cast<int>(result.crossings.size()), fit::minimum_crossings) << measurement.card;
    EXPECT_GT(result.n_ratio, 1.0) << measurement.card;
    EXPECT_LT(result.n_ratio, 1.1) << measurement.card;
    EXPECT_NEAR(result.n_slope, result.n_ratio, 0.01) << measurement.card;
    EXPECT_GT(result.vt0, 0.1) << measurement.card;
    EXPECT_LT(result.vt0, 0.5) << measurement.card;
    EXPECT_LT(result.spread, 1.2) << measurement.card;
    RecordProperty(measurement.card + "_is", eracm::deck::number(result.is));
    RecordProperty(measurement.card + "_n", eracm::deck::number(result.n_ratio));
    RecordProperty(measurement.card + "_vt0", eracm::deck::number(result.vt0));
  }
}

// A second simulation at the crossing of V_G = 0.45 V: I_D is 3 I_S(V_G), the ratio is 1.5 and g_ms/g_mg is n(V_G).
// The 1 mV bracket is interpolated linearly, so the bound is 0.2 percent.
TEST(Bsimcmg, CrossingAgainstAnOperatingPoint) {
  Bench setup;
  const double phit = eracm::model::thermal_voltage(25);
  for (const auto& measurement : r_measurements(setup)) {
    const auto result = fit::extract(measurement.sweeps, phit, measurement.card);
    const auto crossing = std::find_if(result.crossings.begin(), result.crossings.end(),
                                       [](const fit::Crossing& c) { return std::fabs(c.vg - 0.45) < 1e-9; });
    ASSERT_NE(crossing, result.crossings.end()) << measurement.card;
    const auto point = operating_point(setup, measurement.card, setup.nom_voltage, crossing->vg, crossing->vs);
    EXPECT_NEAR(point.id / (3 * crossing->is), 1, 2e-3) << measurement.card;
    EXPECT_NEAR(point.id / (phit * point.gms), 1.5, 3e-3) << measurement.card;
    EXPECT_NEAR(point.gms / point.gmg / crossing->n, 1, 2e-3) << measurement.card;
  }
}

// FIT OF THE R CARDS
// The worst held-back error is taken again from a fresh operating point at its bias.
TEST(Bsimcmg, FitOfTheRCards) {
  Bench setup;
  for (const auto& measurement : r_measurements(setup)) {
    const auto result = fit::fit_measurement(measurement);
    const fit::Tolerance tolerance;
    EXPECT_NEAR(result.core_extraction.is / result.measured.is, 1, tolerance.is) << measurement.card;
    EXPECT_NEAR(result.core_extraction.n_ratio, result.measured.n_ratio, tolerance.n) << measurement.card;
    EXPECT_NEAR(result.core_extraction.vt0, result.measured.vt0, tolerance.vt0) << measurement.card;

    // The last pass scales I_S and leaves n and V_T0 of the extraction where the core put them
    EXPECT_NEAR(result.model_extraction.is / result.measured.is / result.is_scale, 1, 2 * tolerance.is)
        << measurement.card;
    EXPECT_NEAR(result.model_extraction.n_ratio, result.measured.n_ratio, 2 * tolerance.n) << measurement.card;
    EXPECT_NEAR(result.model_extraction.vt0, result.measured.vt0, 2 * tolerance.vt0) << measurement.card;
    RecordProperty(measurement.card + "_is_scale", eracm::deck::number(result.is_scale));

    const auto& worst = result.held_back.at;
    const auto point = operating_point(setup, measurement.card, worst.vd, worst.vg, worst.vs);
    const double model_current =
        fit::normalised_current(result.parameters, measurement.corner, worst.vd, worst.vg, worst.vs);
    EXPECT_NEAR(std::fabs(model_current / point.id - 1), result.held_back.worst, 1e-6) << measurement.card;

    RecordProperty(measurement.card + "_held_back_worst", eracm::deck::number(result.held_back.worst));
    RecordProperty(measurement.card + "_held_back_median", eracm::deck::number(result.held_back.median));
  }
}

// DECKS OF A CORNER
// Every deck carries the corner's card file and temperature, and each grid runs from 0 V to the corner's rail in
// the step of its whole count. At TT the decks read as they did with fixed 25, 50 and 100 mV steps.
TEST(Bsimcmg, DecksCarryTheCorner) {
  const auto paths = kit::Paths::from_environment();
  struct Expected {
    std::string corner, file, temperature, iv, cv, sweep;
  };
  for (const auto& expected : {Expected{"tt", "7nm_TT.pm", ".temp 25\n", "0 0.7 0.025 ", "0 0.7 0.1 ",
                                        "dc vsn -0.75 0.382 0.001\n"},
                               Expected{"ff", "7nm_FF.pm", ".temp 0\n", "0 0.77 0.0256666666666667 ",
                                        "0 0.77 0.09625 ", "dc vsn -0.75 0.362 0.001\n"},
                               Expected{"ss", "7nm_SS.pm", ".temp 100\n", "0 0.63 0.0242307692307692 ",
                                        "0 0.63 0.105 ", "dc vsn -0.75 0.44 0.001\n"}}) {
    const auto corner = kit::read_corner(paths, expected.corner);
    const auto sweep = fit::sweep_job(paths, "pmos_slvt", corner, corner.nom_voltage,
                                      fit::gate_voltages(corner.nom_voltage));
    const auto iv = fit::iv_job(paths, "pmos_slvt", corner);
    const auto cv = fit::cv_job(paths, "pmos_slvt", corner);
    for (const auto* job : {&sweep, &iv, &cv}) {
      EXPECT_NE(job->deck.find(expected.file + "\n"), std::string::npos) << expected.corner << " " << job->name;
      EXPECT_NE(job->deck.find(expected.temperature), std::string::npos) << expected.corner << " " << job->name;
      EXPECT_EQ(job->inputs.front(), paths.model_file(expected.corner)) << expected.corner;
      EXPECT_NE(job->deck.find("vrail rail 0 " + eracm::deck::number(corner.nom_voltage) + "\n"), std::string::npos)
          << expected.corner << " " << job->name;
    }
    EXPECT_NE(iv.deck.find("dc vdn " + expected.iv), std::string::npos) << iv.deck;
    EXPECT_NE(cv.deck.find("dc vdn " + expected.cv), std::string::npos) << cv.deck;
    EXPECT_NE(sweep.deck.find(expected.sweep), std::string::npos) << expected.corner;
  }
}

// SS
// At SS (0.63 V, 100 C) pmos_slvt crosses less than 6 phi_t below V_G, where a fixed 0.15 V guard kept no crossing.
// Every crossing is kept but that of V_G at the rail, whose guard point lies past V_D: there the channel conducts in
// reverse, and the reverse current, read 6 phi_t past V_G, is more than a hundredth of the crossing current of the
// card. A second simulation at the crossing nearest V_G = 0.45 V at 100 C gives the ratio 1.5 with phi_t at
// 100 C.
TEST(Bsimcmg, CrossingsOfPmosSlvtAtSs) {
  Bench setup;
  setup.corner = kit::read_corner(setup.paths, "ss");
  setup.nom_voltage = setup.corner.nom_voltage;
  ASSERT_EQ(setup.corner.nom_temperature, 100);
  const double phit = eracm::model::thermal_voltage(setup.corner.nom_temperature);
  const auto gates = fit::gate_voltages(setup.nom_voltage);
  const auto job = fit::sweep_job(setup.paths, "pmos_slvt", setup.corner, setup.nom_voltage, gates);
  const auto result = setup.pool.run({job}).front();
  const auto sweeps = fit::read_sweeps(result.folder, job.name, gates, phit);
  const auto extraction = fit::extract(sweeps, phit, "pmos_slvt", setup.nom_voltage);
  EXPECT_EQ(extraction.left_out, std::vector<double>{setup.nom_voltage});
  EXPECT_EQ(extraction.crossings.size(), gates.size() - 1);
  const auto past_gate_current = [&](const fit::Sweep& sweep) {
    const double target = sweep.vg + fit::guard_offset(phit);
    std::size_t nearest = 0;
    for (std::size_t index = 0; index < sweep.vs.size(); ++index) {
      if (std::fabs(sweep.vs[index] - target) < std::fabs(sweep.vs[nearest] - target)) nearest = index;
    }
    return sweep.id[nearest];
  };
  EXPECT_GT(-past_gate_current(sweeps.back()), 3 * extraction.is / fit::guard_factor);
  EXPECT_LT(std::fabs(past_gate_current(sweeps[sweeps.size() - 2])), 3 * extraction.is / fit::guard_factor);
  int past_gate = 0;
  for (const auto& crossing : extraction.crossings) past_gate += crossing.vs + fit::guard_offset(phit) > crossing.vg;
  EXPECT_EQ(past_gate, static_cast<int>(extraction.crossings.size()));

  const auto crossing = std::find_if(extraction.crossings.begin(), extraction.crossings.end(),
                                     [](const fit::Crossing& c) { return std::fabs(c.vg - 0.45) < 2e-2; });
  ASSERT_NE(crossing, extraction.crossings.end());
  const auto point = operating_point(setup, "pmos_slvt", setup.nom_voltage, crossing->vg, crossing->vs);
  EXPECT_NEAR(point.id / (3 * crossing->is), 1, 2e-3);
  EXPECT_NEAR(point.id / (phit * point.gms), 1.5, 3e-3);
  RecordProperty("crossings", static_cast<int>(extraction.crossings.size()));
  RecordProperty("past_gate", past_gate);
}

}  // namespace
