#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

#include "cell/characterise.h"
#include "deck/deck.h"
#include "measure/measure.h"
#include "support.h"

namespace {

using eracm::cell::CellError;
using eracm::cell::Edge;
using CellSetup = eracm::cell::Setup;

const std::filesystem::path cases = std::filesystem::path(ERACM_SOURCE_DIR) / "tests" / "cases" / "cell";
const std::filesystem::path scratch = std::filesystem::path(ERACM_BINARY_DIR) / "scratch" / "cell";

using cell_test::test_header;

// The majority cell of tests/cases/cell on a 2 x 2 grid, without the kit.
CellSetup majority_setup() {
  const auto netlist = eracm::kit::Netlist::read(cases / "cells.sp");
  CellSetup setup;
  setup.cell = "TESTMAJI";
  setup.header = test_header();
  setup.grid = {{5, 10}, {1, 2}};
  setup.ports = netlist.subcircuit("TESTMAJI").ports;
  setup.transistors = eracm::kit::flatten_shorted(netlist, "TESTMAJI");
  setup.function = eracm::cell::evaluate_function("TESTMAJI", setup.ports, setup.transistors);
  setup.arcs = eracm::cell::find_arcs(setup.function);
  setup.netlist = eracm::kit::rewrite_devices(netlist.closure_text("TESTMAJI"),
                                              {{"nmos_rvt", "eracm_nmos_rvt"}, {"pmos_rvt", "eracm_pmos_rvt"}});
  setup.cards = {"eracm_nmos_rvt", "eracm_pmos_rvt"};
  return setup;
}

eracm::cell::ModelFiles test_files() {
  return eracm::cell::eracm_files("models/eracm_tt.lib", "build/eracm.osdi");
}

bool contains(const std::string& text, const std::string& fragment) { return text.find(fragment) != std::string::npos; }

// DRIVE ESTIMATE
TEST(Drive, SeriesAndParallelChannelsByHand) {
  const CellSetup setup = majority_setup();
  const double fin = eracm::cell::resistance_per_fin;

  // A = B = 1, C = 0: MN1 and MN2 in series, three fins each.
  EXPECT_NEAR(eracm::cell::drive_resistance(setup.function, setup.transistors, 0b011), 2 * fin / 3, 1e-6);

  // A = B = C = 1: that path in parallel with MN3 in series with MN4 || MN5.
  const double first = 2 * fin / 3;
  const double second = fin / 3 + fin / 6;
  EXPECT_NEAR(eracm::cell::drive_resistance(setup.function, setup.transistors, 0b111),
              first * second / (first + second), 1e-6);

  // A = B = C = 0 pulls up through the mirror network of p-type devices.
  EXPECT_NEAR(eracm::cell::drive_resistance(setup.function, setup.transistors, 0b000),
              first * second / (first + second), 1e-6);
}

TEST(Drive, TwoParallelOutputDevicesOfTheBuffer) {
  const auto netlist = eracm::kit::Netlist::read(cases / "cells.sp");
  const auto transistors = eracm::kit::flatten_shorted(netlist, "TESTBUF");
  const auto function =
      eracm::cell::evaluate_function("TESTBUF", netlist.subcircuit("TESTBUF").ports, transistors);
  EXPECT_NEAR(eracm::cell::drive_resistance(function, transistors, 1), eracm::cell::resistance_per_fin / 6, 1e-6);
  EXPECT_NEAR(eracm::cell::drive_resistance(function, transistors, 0), eracm::cell::resistance_per_fin / 6, 1e-6);
}

// TRANSIENT SETTINGS
TEST(Transient, RampAndStopTimeByHand) {
  const CellSetup setup = majority_setup();
  const eracm::cell::Arc& arc = setup.arcs[0];  // A with B = 1, C = 0: falls through MN1 and MN2
  const auto transient = eracm::cell::transient_settings(setup, arc, Edge::rise, 5);
  EXPECT_NEAR(transient.ramp, 6.25e-12, 1e-24);
  EXPECT_DOUBLE_EQ(transient.start, eracm::cell::ramp_start);
  const double resistance = 2 * eracm::cell::resistance_per_fin / 3;
  const double stop = 20e-12 + 6.25e-12 + 50e-12 + 3 * resistance * 2e-15;
  ASSERT_EQ(transient.stop.size(), 2u);
  EXPECT_NEAR(transient.stop[1], stop, 1e-21);
  EXPECT_NEAR(transient.max_step[1], stop / 100, 1e-23);
  EXPECT_LT(transient.stop[0], transient.stop[1]);
}

TEST(Transient, RampFollowsThresholdsAndDerate) {
  CellSetup setup = majority_setup();
  setup.header.slew_lower_fall = 20;
  setup.header.slew_upper_fall = 80;
  setup.header.slew_derate = 0.5;
  const auto falling = eracm::cell::transient_settings(setup, setup.arcs[0], Edge::fall, 10);
  EXPECT_NEAR(falling.ramp, 10e-12 * 0.5 / 0.6, 1e-24);
  const auto rising = eracm::cell::transient_settings(setup, setup.arcs[0], Edge::rise, 10);
  EXPECT_NEAR(rising.ramp, 10e-12 * 0.5 / 0.8, 1e-24);

  setup.header.slew_upper_rise = 5;
  EXPECT_THROW(eracm::cell::transient_settings(setup, setup.arcs[0], Edge::rise, 10), CellError);
}

// DECK TEXT
TEST(Deck, RisingInputOfANegativeArc) {
  const CellSetup setup = majority_setup();
  const std::string deck = eracm::cell::deck_text(setup, setup.arcs[0], Edge::rise, 0, test_files(), false);
  EXPECT_EQ(deck.rfind("eracm TESTMAJI arc A_B1_C0 input rise slew 5 x 1ps\n", 0), 0u);
  EXPECT_TRUE(contains(deck, ".include \"models/eracm_tt.lib\""));
  EXPECT_TRUE(contains(deck, ".option klu method=gear reltol=1e-3 trtol=0.15 chgtol=1e-16 abstol=1e-9"));
  EXPECT_TRUE(contains(deck, ".temp 25"));
  EXPECT_TRUE(contains(deck, "NMN1 ny A n1 VSS eracm_nmos_rvt"));
  EXPECT_TRUE(contains(deck, "xcell VSS VDD A B C Y TESTMAJI"));
  EXPECT_TRUE(contains(deck, "vpin A 0 pwl(0 0 2e-11 0 2.625e-11 0.7)"));
  EXPECT_TRUE(contains(deck, "vside_B B 0 0.7\n"));
  EXPECT_TRUE(contains(deck, "vside_C C 0 0\n"));
  EXPECT_TRUE(contains(deck, "cload Y 0 1e-15"));
  EXPECT_TRUE(contains(deck, "alter cload 2e-15"));
  EXPECT_TRUE(contains(deck, "meas tran delay_0 trig v(A) val=0.35 rise=1 targ v(Y) val=0.35 fall=1"));
  EXPECT_TRUE(contains(deck, "meas tran slew_1 trig v(Y) val=0.63 fall=1 targ v(Y) val=0.07 fall=1"));
  EXPECT_FALSE(contains(deck, "integ i(vpin)"));
  EXPECT_TRUE(contains(deck, "print delay_0 slew_0 initial_0 final_0 > measures.txt"));
  EXPECT_TRUE(contains(deck, "print delay_1 slew_1 initial_1 final_1 >> measures.txt"));
  EXPECT_FALSE(contains(deck, "{{"));
}

TEST(Deck, FallingInputOfAPositiveArcWithUnequalThresholds) {
  CellSetup setup = majority_setup();
  setup.header.input_threshold_fall = 40;
  setup.header.output_threshold_fall = 45;
  setup.header.slew_lower_fall = 20;
  setup.header.slew_upper_fall = 80;
  setup.header.slew_upper_rise = 70;
  setup.header.slew_lower_rise = 30;
  const auto function = setup.function;
  // An inverted copy of the majority function gives positive arcs on the same netlist.
  eracm::cell::Arc arc = setup.arcs[0];
  arc.sense = eracm::cell::Sense::positive_unate;
  const std::string deck = eracm::cell::deck_text(setup, arc, Edge::fall, 1, test_files(), false);
  EXPECT_TRUE(contains(deck, "vpin A 0 pwl(0 0.7 2e-11 0.7 3.66666666667e-11 0)"));
  EXPECT_TRUE(contains(deck, "trig v(A) val=0.28 fall=1 targ v(Y) val=0.315 fall=1"));
  EXPECT_TRUE(contains(deck, "meas tran slew_0 trig v(Y) val=0.56 fall=1 targ v(Y) val=0.14"));
}

TEST(Deck, FallbackHalvesTheStepAndTightensTolerance) {
  const CellSetup setup = majority_setup();
  const std::string first = eracm::cell::deck_text(setup, setup.arcs[0], Edge::rise, 0, test_files(), false);
  const std::string fallback = eracm::cell::deck_text(setup, setup.arcs[0], Edge::rise, 0, test_files(), true);
  EXPECT_TRUE(contains(fallback, "reltol=1e-4"));
  EXPECT_FALSE(contains(first, "reltol=1e-4"));

  // tran STEP STOP 0 MAX_STEP, the same stop in both and half the maximum step in the fallback
  auto tran = [](const std::string& deck) {
    std::istringstream lines(deck);
    std::string line;
    std::vector<std::vector<double>> result;
    while (std::getline(lines, line)) {
      if (line.rfind("tran ", 0) != 0) continue;
      std::istringstream words(line.substr(5));
      std::vector<double> values(4);
      for (double& value : values) words >> value;
      result.push_back(values);
    }
    return result;
  };
  const auto first_runs = tran(first);
  const auto fallback_runs = tran(fallback);
  ASSERT_EQ(first_runs.size(), setup.grid.load.size());
  ASSERT_EQ(fallback_runs.size(), setup.grid.load.size());
  const auto transient = eracm::cell::transient_settings(setup, setup.arcs[0], Edge::rise, 5);
  for (std::size_t k = 0; k < first_runs.size(); ++k) {
    EXPECT_NEAR(first_runs[k][1], transient.stop[k], 1e-11 * transient.stop[k]);
    EXPECT_NEAR(fallback_runs[k][1], transient.stop[k], 1e-11 * transient.stop[k]);
    EXPECT_NEAR(first_runs[k][3], transient.stop[k] / 100, 1e-11 * transient.stop[k]);
    EXPECT_NEAR(fallback_runs[k][3], transient.stop[k] / 200, 1e-11 * transient.stop[k]);
  }
}

TEST(Deck, PlanCoversEveryArcEdgeAndSlew) {
  const CellSetup setup = majority_setup();
  const auto decks = eracm::cell::plan_decks(setup, test_files());
  ASSERT_EQ(decks.size(), setup.arcs.size() * 2 * setup.grid.slew.size());
  std::set<std::string> names;
  for (const auto& deck : decks) {
    names.insert(deck.job.name);
    EXPECT_EQ(deck.job.spiceinit, "osdi build/eracm.osdi\n");
    EXPECT_EQ(deck.job.inputs.size(), 2u);
    EXPECT_EQ(deck.expected.size(), 4 * setup.grid.load.size());
    EXPECT_FALSE(deck.job.fallback.empty());
  }
  EXPECT_EQ(names.size(), decks.size());
}

TEST(Deck, CardMapsOfBothModes) {
  const auto reference = eracm::cell::reference_cards(eracm::kit::Flavour::R);
  EXPECT_EQ(reference.at("nmos_rvt"), "nmos_rvt");
  EXPECT_EQ(reference.at("pmos_rvt"), "pmos_rvt");
  const auto ours = eracm::cell::eracm_cards(eracm::kit::Flavour::SL);
  EXPECT_EQ(ours.at("nmos_slvt"), "eracm_nmos_slvt");
  EXPECT_EQ(ours.at("pmos_slvt"), "eracm_pmos_slvt");
  EXPECT_EQ(ours.size(), 2u);
  const auto regular = eracm::cell::eracm_cards(eracm::kit::Flavour::R);
  EXPECT_EQ(regular.at("nmos_rvt"), "eracm_nmos_rvt");
  EXPECT_EQ(regular.at("pmos_rvt"), "eracm_pmos_rvt");
  const auto low = eracm::cell::eracm_cards(eracm::kit::Flavour::L);
  EXPECT_EQ(low.at("nmos_lvt"), "eracm_nmos_lvt");
  EXPECT_EQ(low.at("pmos_lvt"), "eracm_pmos_lvt");
}

// ASSEMBLY
struct Point {
  double delay, slew, initial, final_level;
};

// Writes measures.txt for every deck: delay (1 + slew index + load index / 10) ps for a rising output and
// 3 ps more for a falling one, and output slew twice the delay.
std::vector<eracm::run::Result> write_results(const CellSetup& setup, const std::vector<eracm::cell::Deck>& decks,
                                              const std::string& folder,
                                              const std::function<void(std::size_t, std::size_t, Point&)>& edit) {
  std::vector<eracm::run::Result> results;
  for (std::size_t d = 0; d < decks.size(); ++d) {
    const auto& deck = decks[d];
    const auto& arc = setup.arcs[deck.arc];
    const bool output_rises = arc.output_edge(deck.input_edge) == Edge::rise;
    const std::filesystem::path path = scratch / folder / std::to_string(d);
    std::filesystem::create_directories(path);
    std::ofstream out(path / "measures.txt");
    for (std::size_t k = 0; k < setup.grid.load.size(); ++k) {
      Point point;
      point.delay = (1 + deck.slew + 0.1 * k + (output_rises ? 0 : 3) + 0.01 * deck.arc) * 1e-12;
      point.slew = 2 * point.delay;
      point.initial = output_rises ? 0.001 : 0.699;
      point.final_level = output_rises ? 0.7 : 0.0;
      if (edit) edit(d, k, point);
      out << "delay_" << k << " = " << point.delay << "\n"
          << "slew_" << k << " = " << point.slew << "\n"
          << "initial_" << k << " = " << point.initial << "\n"
          << "final_" << k << " = " << point.final_level << "\n";
    }
    eracm::run::Result result;
    result.folder = path;
    results.push_back(result);
  }
  return results;
}

TEST(Assemble, TablesInLibraryUnits) {
  CellSetup setup = majority_setup();
  setup.header.slew_derate = 0.5;
  const auto decks = eracm::cell::plan_decks(setup, test_files());
  const auto results = write_results(setup, decks, "assemble_units", nullptr);
  const auto tables = eracm::cell::assemble(setup, test_files(), decks, results);

  // Arc 1 is A with B = 0, C = 1. Its output falls for a rising input: 1 + 1 + 0.1 + 3 + 0.01 at slew 1, load 1.
  EXPECT_NEAR(tables.arcs[1].cell_fall[1][1], 5.11, 1e-9);
  EXPECT_NEAR(tables.arcs[1].cell_rise[1][1], 2.11, 1e-9);
  EXPECT_NEAR(tables.arcs[1].fall_transition[1][1], 2 * 5.11 / 0.5, 1e-9);
  EXPECT_NEAR(tables.arcs[1].rise_transition[0][1], 2 * 1.11 / 0.5, 1e-9);
  EXPECT_TRUE(tables.capacitance.empty());
  EXPECT_EQ(tables.card_source, "eracm_tt.lib");
}

void expect_assembly_failure(const std::string& folder, const std::function<void(std::size_t, std::size_t, Point&)>& edit) {
  const CellSetup setup = majority_setup();
  const auto decks = eracm::cell::plan_decks(setup, test_files());
  const auto results = write_results(setup, decks, folder, edit);
  EXPECT_THROW(eracm::cell::assemble(setup, test_files(), decks, results), std::runtime_error) << folder;
}

TEST(Assemble, OutputThatStartsAwayFromItsRailFails) {
  expect_assembly_failure("start_off_rail", [](std::size_t d, std::size_t k, Point& point) {
    if (d == 5 && k == 1) point.initial = point.initial > 0.35 ? 0.7 - 0.071 : 0.071;
  });
}

TEST(Assemble, OutputJustInsideATenthOfItsRailPasses) {
  const CellSetup setup = majority_setup();
  const auto decks = eracm::cell::plan_decks(setup, test_files());
  const auto results = write_results(setup, decks, "inside_rail", [](std::size_t, std::size_t, Point& point) {
    point.initial = point.initial > 0.35 ? 0.7 - 0.069 : 0.069;
    point.final_level = point.final_level > 0.35 ? 0.7 - 0.069 : 0.069;
  });
  EXPECT_NO_THROW(eracm::cell::assemble(setup, test_files(), decks, results));
}

TEST(Assemble, OutputThatEndsAwayFromItsRailFails) {
  // 0.071 V is just past a tenth of the swing from ground or the supply.
  expect_assembly_failure("end_off_rail", [](std::size_t d, std::size_t, Point& point) {
    if (d == 2) point.final_level = point.final_level > 0.35 ? 0.7 - 0.071 : 0.071;
  });
}

TEST(Assemble, NegativeSlewFails) {
  expect_assembly_failure("negative_slew", [](std::size_t d, std::size_t k, Point& point) {
    if (d == 3 && k == 0) point.slew = -1e-12;
  });
}

TEST(Assemble, MissingOrGarbledMeasureFails) {
  const CellSetup setup = majority_setup();
  const auto decks = eracm::cell::plan_decks(setup, test_files());
  auto results = write_results(setup, decks, "garbled", nullptr);
  std::ofstream(results[4].folder / "measures.txt", std::ios::app) << "delay_7 = failed\n";
  EXPECT_THROW(eracm::cell::assemble(setup, test_files(), decks, results), eracm::measure::MeasureError);

  results = write_results(setup, decks, "missing", nullptr);
  std::ofstream(results[6].folder / "measures.txt", std::ios::trunc) << "delay_0 = 1p\n";
  EXPECT_THROW(eracm::cell::assemble(setup, test_files(), decks, results), eracm::measure::MeasureError);

  results.pop_back();
  EXPECT_THROW(eracm::cell::assemble(setup, test_files(), decks, results), CellError);
}

}  // namespace

namespace {

// KIT CELLS
TEST(Prepare, KitCellsOfTheIssue) {
  const auto paths = eracm::kit::Paths::from_environment();
  const auto nand3 = eracm::cell::prepare(paths, "NAND3xp33_ASAP7_75t_R",
                                          eracm::cell::eracm_cards(eracm::kit::Flavour::R));
  EXPECT_EQ(nand3.grid.slew.size(), 13u);
  EXPECT_EQ(nand3.grid.load.size(), 13u);
  EXPECT_DOUBLE_EQ(nand3.grid.slew.back(), 320);
  EXPECT_DOUBLE_EQ(nand3.grid.load.front(), 0.36);
  EXPECT_DOUBLE_EQ(nand3.grid.load.back(), 23.04);
  EXPECT_NEAR(nand3.area, 0.0729, 1e-9);
  EXPECT_NEAR(nand3.header.nom_voltage, 0.7, 1e-12);
  EXPECT_EQ(nand3.arcs.size(), 3u);
  EXPECT_EQ(nand3.cards, (std::vector<std::string>{"eracm_nmos_rvt", "eracm_pmos_rvt"}));
  EXPECT_TRUE(contains(nand3.netlist, "eracm_nmos_rvt l="));
  EXPECT_FALSE(contains(nand3.netlist, " nmos_rvt "));

  const auto buffer = eracm::cell::prepare(paths, "BUFx4_ASAP7_75t_R",
                                           eracm::cell::reference_cards(eracm::kit::Flavour::R));
  EXPECT_DOUBLE_EQ(buffer.grid.load.front(), 2.88);
  EXPECT_DOUBLE_EQ(buffer.grid.load.back(), 184.32);
  EXPECT_EQ(buffer.function.stages, 2);
  EXPECT_EQ(buffer.cards, (std::vector<std::string>{"nmos_rvt", "pmos_rvt"}));
  EXPECT_TRUE(contains(buffer.netlist, "pmos_rvt l="));
}

TEST(Prepare, CardMapWithoutTheCellCardsFails) {
  const auto paths = eracm::kit::Paths::from_environment();
  EXPECT_THROW(eracm::cell::prepare(paths, "NAND3xp33_ASAP7_75t_R", {{"nmos_rvt", "nmos_rvt"}}), std::runtime_error);
  EXPECT_THROW(eracm::cell::prepare(paths, "NAND3xp33_ASAP7_75t_R", eracm::cell::reference_cards(eracm::kit::Flavour::SL)),
               std::runtime_error);
}

TEST(Prepare, UnknownCellFails) {
  const auto paths = eracm::kit::Paths::from_environment();
  EXPECT_THROW(eracm::cell::prepare(paths, "nokit_NAND3_ASAP7_75t_R", eracm::cell::reference_cards(eracm::kit::Flavour::R)),
               std::runtime_error);
}

}  // namespace
