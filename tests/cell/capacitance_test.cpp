#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include "../model/cards.h"
#include "cell/capacitance.h"
#include "measure/measure.h"
#include "support.h"

namespace {

using eracm::cell::CellError;
using eracm::cell::Definition;
using eracm::cell::Edge;
using eracm::cell::Measurement;
using eracm::cell::StateCapacitance;
using eracm::model::testing::n_card;
using eracm::model::testing::p_card;

const std::filesystem::path cases = std::filesystem::path(ERACM_SOURCE_DIR) / "tests" / "cases" / "cell";
const std::filesystem::path scratch = std::filesystem::path(ERACM_BINARY_DIR) / "scratch" / "capacitance";

bool contains(const std::string& text, const std::string& fragment) { return text.find(fragment) != std::string::npos; }

using cell_test::test_header;

// TESTNAND3C of tests/cases/cell/capacitance.sp on a grid that holds the 20 ps of the pin decks.
eracm::cell::Setup nand3_setup() {
  const auto netlist = eracm::kit::Netlist::read(cases / "capacitance.sp");
  eracm::cell::Setup setup;
  setup.cell = "TESTNAND3C";
  setup.header = test_header();
  setup.grid = {{10, 20, 40}, {0.5, 1}};
  setup.ports = netlist.subcircuit("TESTNAND3C").ports;
  const auto flat = eracm::kit::flatten_view(netlist, "TESTNAND3C");
  setup.transistors = flat.transistors;
  setup.capacitors = flat.capacitors;
  setup.function = eracm::cell::evaluate_function("TESTNAND3C", setup.ports, setup.transistors);
  setup.arcs = eracm::cell::find_arcs(setup.function);
  setup.card_map = {{"nmos_rvt", "eracm_nmos_rvt"}, {"pmos_rvt", "eracm_pmos_rvt"}};
  setup.netlist = eracm::kit::rewrite_devices(netlist.closure_text("TESTNAND3C"), setup.card_map);
  setup.cards = {"eracm_nmos_rvt", "eracm_pmos_rvt"};
  return setup;
}

eracm::cell::ModelFiles test_files() { return eracm::cell::eracm_files("models/eracm_tt.lib", "build/eracm.osdi"); }

eracm::cell::Cards test_cards() { return {{"nmos_rvt", n_card()}, {"pmos_rvt", p_card()}}; }

// SIDE STATES
TEST(SideStates, EveryLevelOfTheOtherInputsInVectorOrder) {
  const auto setup = nand3_setup();
  const auto states = eracm::cell::side_states(setup.function);
  ASSERT_EQ(states.size(), 12u);
  EXPECT_EQ(states[0].label(setup.function), "A_B0_C0");
  EXPECT_EQ(states[1].label(setup.function), "A_B1_C0");
  EXPECT_EQ(states[2].label(setup.function), "A_B0_C1");
  EXPECT_EQ(states[3].label(setup.function), "A_B1_C1");
  EXPECT_EQ(states[4].label(setup.function), "B_A0_C0");
  EXPECT_EQ(states[11].label(setup.function), "C_A1_B1");
  EXPECT_EQ(states[5].vector(1), 0b011);
}

// PIN NET
TEST(PinNet, DevicesCapacitorsAndNetsOfPinA) {
  const auto setup = nand3_setup();
  const auto net = eracm::cell::pin_net(setup, "A");
  ASSERT_EQ(net.devices.size(), 2u);
  EXPECT_EQ(net.devices[0].name, "MN1");
  EXPECT_EQ(net.devices[1].name, "MP1");
  EXPECT_EQ(net.nets, (std::vector<std::string>{"A", "Y", "n1", "VSS", "VDD"}));

  // c1 and c2 of the parasitic network, cc_1, cc_2 and cc_4 at the cell's level, whose far end falls on A too.
  std::vector<std::string> names;
  for (const auto& capacitor : net.capacitors) names.push_back(capacitor.name);
  EXPECT_EQ(names, (std::vector<std::string>{"x_pm_testnand3c%a/c1", "x_pm_testnand3c%a/c2", "cc_1", "cc_2"}));
  EXPECT_NEAR(net.capacitors[2].farads, 0.03e-15, 1e-30);
}

TEST(PinNet, PinWithoutAGateFails) {
  auto setup = nand3_setup();
  setup.transistors.erase(setup.transistors.begin());
  setup.transistors.erase(setup.transistors.begin() + 2);
  EXPECT_THROW(eracm::cell::pin_net(setup, "A"), CellError);
}

// GATE CHARGE
// The channel part is Table I's -(Q_I + Q_B) = -Q_I/n, with the sign of the type, and the overlaps are the card's
// per-fin values times the fins and the terminal differences.
TEST(GateCharge, PartsAgainstTableI) {
  eracm::kit::Transistor device;
  device.nfin = 3;
  device.length = 20e-9;
  for (const auto& card : {n_card(), p_card()}) {
    const eracm::model::Terminals terminals =
        card.type == 1 ? eracm::model::Terminals{0.45, 0.6, 0.05, 0} : eracm::model::Terminals{0.25, 0.1, 0.65, 0.7};
    const auto part = eracm::cell::gate_charge(card, device, terminals, 25);
    const auto state = eracm::model::evaluate(card, {20e-9, 3}, terminals, 25);
    EXPECT_NEAR(part.channel, -card.type * state.qi / card.n, 1e-12 * std::fabs(state.qi)) << card.type;
    EXPECT_NEAR(part.source_overlap, card.cgso * 3 * (terminals.vg - terminals.vs), 1e-30);
    EXPECT_NEAR(part.drain_overlap, card.cgdo * 3 * (terminals.vg - terminals.vd), 1e-30);
    EXPECT_NEAR(part.channel + part.source_overlap + part.drain_overlap, state.qg, 1e-12 * std::fabs(state.qg));
  }
}

// PIN CHARGE AT ONE BIAS
// Pin A of TESTNAND3C with A = 0.3 V, Y = 0.6 V and n1 = 0.1 V, as a hand calculation: the gate charge of MN1 and
// MP1 from the model, 0.07 fF to ground, 0.03 fF to Y and 0.01 fF to n1 (cc_4 lies inside the net).
TEST(PinCharge, OneBiasAgainstAHandCalculation) {
  const auto setup = nand3_setup();
  const auto net = eracm::cell::pin_net(setup, "A");
  const eracm::cell::Volts volts = {{"A", 0.3}, {"Y", 0.6}, {"n1", 0.1}, {"VSS", 0}, {"VDD", 0.7}};
  const double computed = eracm::cell::pin_charge(net, test_cards(), volts, 25);

  const double n_gate = eracm::model::evaluate(n_card(), {20e-9, 2}, {0.6, 0.3, 0.1, 0}, 25).qg;
  const double p_gate = eracm::model::evaluate(p_card(), {20e-9, 2}, {0.6, 0.3, 0.7, 0.7}, 25).qg;
  const double hand = n_gate + p_gate + 0.07e-15 * 0.3 + 0.03e-15 * (0.3 - 0.6) + 0.01e-15 * (0.3 - 0.1);
  EXPECT_NEAR(computed, hand, 1e-12 * std::fabs(hand));

  // The drain overlap alone, 2 fins of each card times V_G - V_D = -0.3 V, is well past the tolerance above.
  const double drain_overlap = (n_card().cgdo + p_card().cgdo) * 2 * (0.3 - 0.6);
  EXPECT_GT(std::fabs(drain_overlap), 1e-3 * std::fabs(hand));
}

TEST(PinCharge, MissingVoltageOrCardFails) {
  const auto setup = nand3_setup();
  const auto net = eracm::cell::pin_net(setup, "A");
  const eracm::cell::Volts volts = {{"A", 0.3}, {"Y", 0.6}, {"n1", 0.1}, {"VSS", 0}};
  EXPECT_THROW(eracm::cell::pin_charge(net, test_cards(), volts, 25), CellError);
  const eracm::cell::Volts all = {{"A", 0.3}, {"Y", 0.6}, {"n1", 0.1}, {"VSS", 0}, {"VDD", 0.7}};
  EXPECT_THROW(eracm::cell::pin_charge(net, {{"nmos_rvt", n_card()}}, all, 25), CellError);
}

// FLOATING NODES
TEST(Floating, StackNodeTakesTheRailOfTheOtherLevel) {
  const auto setup = nand3_setup();
  const auto states = eracm::cell::side_states(setup.function);

  // A with B = 0, C = 1: n1 floats with A at 0 and joins Y, at 1, with A at 1.
  const auto a_b0_c1 = states[2];
  ASSERT_EQ(a_b0_c1.label(setup.function), "A_B0_C1");
  EXPECT_EQ(eracm::cell::floating_levels(setup, a_b0_c1, Edge::rise), (std::map<std::string, int>{{"n1", 1}}));
  // Falling, A starts at 1, where n1 is joined to Y.
  EXPECT_TRUE(eracm::cell::floating_levels(setup, a_b0_c1, Edge::fall).empty());

  // A with B = 1, C = 1: n1 and n2 reach ground at both levels.
  EXPECT_TRUE(eracm::cell::floating_levels(setup, states[3], Edge::rise).empty());

  // B with A = 0, C = 0: n1 and n2 float at both levels, so no rail is given and the operating point holds them.
  ASSERT_EQ(states[4].label(setup.function), "B_A0_C0");
  EXPECT_TRUE(eracm::cell::floating_levels(setup, states[4], Edge::rise).empty());
}

// DECKS
TEST(PinDeck, ChargesDeckProbesTheNetsAndHoldsTheFloatingNode) {
  const auto setup = nand3_setup();
  const auto states = eracm::cell::side_states(setup.function);
  const std::string deck =
      eracm::cell::pin_deck_text(setup, states[2], Edge::rise, test_files(), Measurement::charges, false);
  EXPECT_EQ(deck.rfind("eracm TESTNAND3C pin A state A_B0_C1 input rise slew 20 x 1ps charges\n", 0), 0u);
  EXPECT_TRUE(contains(deck, "vpin A 0 pwl(0 0 2e-11 0 4.5e-11 0.7)"));
  EXPECT_TRUE(contains(deck, "vside_B B 0 0\nvside_C C 0 0.7"));
  EXPECT_TRUE(contains(deck, "cload Y 0 5e-16"));
  EXPECT_TRUE(contains(deck, ".ic v(xcell.n1)=0.7"));

  // The input crosses 0.35 V halfway along the 25 ps ramp.
  EXPECT_TRUE(contains(deck, "meas tran start_0 find v(a) at=0"));
  EXPECT_TRUE(contains(deck, "meas tran threshold_0 find v(a) at=3.25e-11"));
  EXPECT_TRUE(contains(deck, "meas tran threshold_2 find v(xcell.n1) at=3.25e-11"));
  EXPECT_TRUE(contains(deck, "let final_4 = v(vdd)[length(v(vdd)) - 1]"));
  EXPECT_FALSE(contains(deck, "start_5"));
  EXPECT_TRUE(contains(deck, "print start_0 first_0 threshold_0 last_0 final_0 > measures.txt"));
  EXPECT_TRUE(contains(deck, "print start_1 first_1 threshold_1 last_1 final_1 >> measures.txt"));
  // The rising input crosses the 10 percent slew threshold at 20 + 0.1 x 25 ps and the 90 percent one at 42.5 ps.
  EXPECT_TRUE(contains(deck, "meas tran first_0 find v(a) at=2.25e-11"));
  EXPECT_TRUE(contains(deck, "meas tran last_0 find v(a) at=4.25e-11"));
}

TEST(PinDeck, SourceDeckIntegratesToTheThresholdAndTheEnd) {
  const auto setup = nand3_setup();
  const auto states = eracm::cell::side_states(setup.function);
  const std::string deck =
      eracm::cell::pin_deck_text(setup, states[3], Edge::fall, test_files(), Measurement::source, false);
  EXPECT_TRUE(contains(deck, "vpin A 0 pwl(0 0.7 2e-11 0.7 4.5e-11 0)"));
  EXPECT_TRUE(contains(deck, "meas tran drawn_threshold integ i(vpin) from=0 to=3.25e-11"));
  EXPECT_TRUE(contains(deck, "meas tran drawn_final integ i(vpin) from=0 to="));
  // The falling input crosses the 90 percent slew threshold first, at 22.5 ps, and the 10 percent one at 42.5 ps.
  EXPECT_TRUE(contains(deck, "meas tran drawn_first integ i(vpin) from=0 to=2.25e-11"));
  EXPECT_TRUE(contains(deck, "meas tran drawn_last integ i(vpin) from=0 to=4.25e-11"));
  EXPECT_TRUE(contains(deck, "meas tran pin_first find v(A) at=2.25e-11"));
  EXPECT_FALSE(contains(deck, ".ic"));
}

TEST(PinDeck, SlewThresholdsOutsideTheSwingOrPastTheInputThresholdFail) {
  const auto states = eracm::cell::side_states(nand3_setup().function);
  const auto deck = [&](const eracm::cell::Setup& setup) {
    return eracm::cell::pin_deck_text(setup, states[3], Edge::rise, test_files(), Measurement::source, false);
  };
  auto setup = nand3_setup();
  setup.header.slew_lower_rise = 50;  // at the input threshold, not below it
  EXPECT_THROW(deck(setup), CellError);
  setup = nand3_setup();
  setup.header.slew_upper_rise = 100;
  EXPECT_THROW(deck(setup), CellError);
  setup = nand3_setup();
  setup.header.slew_lower_rise = 0;
  EXPECT_THROW(deck(setup), CellError);
  setup = nand3_setup();
  setup.header.slew_lower_rise = 49.9;
  setup.header.slew_upper_rise = 99.9;
  EXPECT_NO_THROW(deck(setup));
}

TEST(PinDeck, ThresholdInstantFollowsTheKitThreshold) {
  auto setup = nand3_setup();
  setup.header.input_threshold_rise = 40;
  setup.header.input_threshold_fall = 40;
  const auto states = eracm::cell::side_states(setup.function);
  const std::string rise =
      eracm::cell::pin_deck_text(setup, states[3], Edge::rise, test_files(), Measurement::source, false);
  const std::string fall =
      eracm::cell::pin_deck_text(setup, states[3], Edge::fall, test_files(), Measurement::source, false);
  EXPECT_TRUE(contains(rise, "to=3e-11")) << rise;   // 20 ps + 0.4 x 25 ps
  EXPECT_TRUE(contains(fall, "to=3.5e-11")) << fall;  // 20 ps + 0.6 x 25 ps, where the falling input reaches 0.28 V
}

TEST(PinDeck, SlewOffTheGridFails) {
  auto setup = nand3_setup();
  setup.grid.slew = {10, 40};
  const auto states = eracm::cell::side_states(setup.function);
  EXPECT_THROW(eracm::cell::pin_deck_text(setup, states[0], Edge::rise, test_files(), Measurement::source, false),
               CellError);
}

TEST(PinDeck, PlanCoversEveryStateAndEdge) {
  const auto setup = nand3_setup();
  const auto decks = eracm::cell::plan_pin_decks(setup, test_files(), Measurement::charges);
  ASSERT_EQ(decks.size(), 24u);
  EXPECT_EQ(decks[0].job.name, "pin/TESTNAND3C/A_B0_C0/rise/charges");
  EXPECT_EQ(decks[1].job.name, "pin/TESTNAND3C/A_B0_C0/fall/charges");
  EXPECT_EQ(decks[0].expected.size(), 25u);
  EXPECT_TRUE(contains(decks[0].job.fallback, "reltol=1e-4"));
  const auto sources = eracm::cell::plan_pin_decks(setup, test_files(), Measurement::source);
  EXPECT_EQ(sources[23].job.name, "pin/TESTNAND3C/C_A1_B1/fall/source");
  EXPECT_EQ(sources[23].expected.size(), 11u);
}

// A card library without the cards makes ngspice stop before its operating point, as a point that does not converge
// does; the error names the cell, the pin with its side state and the edge.
TEST(PinDeck, FailedRunNamesCellPinAndState) {
  const auto setup = nand3_setup();
  std::filesystem::create_directories(scratch);
  const auto library = scratch / "no_cards.lib";
  std::ofstream(library) << "* no card\n";
  const auto files = eracm::cell::eracm_files(library, std::filesystem::path(ERACM_BINARY_DIR) / "eracm.osdi");
  const auto decks = eracm::cell::plan_pin_decks(setup, files, Measurement::charges);
  eracm::run::Pool pool(scratch / "failed_pool", 1);
  try {
    pool.run({decks[5].job});
    ADD_FAILURE() << "the run passed";
  } catch (const std::exception& error) {
    EXPECT_TRUE(contains(error.what(), "pin/TESTNAND3C/A_B0_C1/fall/charges")) << error.what();
  }
}

TEST(PinDeck, NodesOfPortsAndInternalNets) {
  const auto setup = nand3_setup();
  EXPECT_EQ(eracm::cell::deck_node(setup, "Y"), "y");
  EXPECT_EQ(eracm::cell::deck_node(setup, "VDD"), "vdd");
  EXPECT_EQ(eracm::cell::deck_node(setup, "n1"), "xcell.n1");
  EXPECT_THROW(eracm::cell::deck_node(setup, "x_pm_testnand3c%a/2"), CellError);
}

// ASSEMBLY
// Source decks that the test writes: the pin swings rail to rail, the output follows the function, and the charges are
// chosen so that the figure up to the first slew threshold is 0.3 fF, up to the threshold 0.4 fF, up to the last slew
// threshold 0.45 fF and over the whole swing 0.5 fF, plus 0.01 fF a state, on both edges.
struct SourcePoint {
  double drawn_first = 0, drawn_threshold = 0, drawn_last = 0, drawn_final = 0;
  double pin_start = 0, pin_first = 0, pin_threshold = 0.35, pin_last = 0, pin_final = 0;
  double output_start = 0, output_final = 0;
};

std::vector<eracm::run::Result> write_sources(const eracm::cell::Setup& setup,
                                              const std::vector<eracm::cell::PinDeck>& decks, const std::string& folder,
                                              const std::function<void(std::size_t, SourcePoint&)>& edit) {
  const auto states = eracm::cell::side_states(setup.function);
  std::vector<eracm::run::Result> results;
  for (std::size_t d = 0; d < decks.size(); ++d) {
    const auto& deck = decks[d];
    const bool rising = deck.input_edge == Edge::rise;
    const auto& state = states[deck.state];
    SourcePoint point;
    const double extra = 0.01 * static_cast<double>(deck.state);
    point.pin_start = rising ? 0 : 0.7;
    point.pin_first = rising ? 0.07 : 0.63;
    point.pin_last = rising ? 0.63 : 0.07;
    point.pin_final = rising ? 0.7 : 0;
    point.drawn_first = -(0.3 + extra) * 1e-15 * (point.pin_first - point.pin_start);
    point.drawn_threshold = -(0.4 + extra) * 1e-15 * (point.pin_threshold - point.pin_start);
    point.drawn_last = -(0.45 + extra) * 1e-15 * (point.pin_last - point.pin_start);
    point.drawn_final = -(0.5 + extra) * 1e-15 * (point.pin_final - point.pin_start);
    point.output_start = setup.function.level(state.vector(rising ? 0 : 1)) ? 0.7 : 0.0;
    point.output_final = setup.function.level(state.vector(rising ? 1 : 0)) ? 0.7 : 0.0;
    if (edit) edit(d, point);
    const std::filesystem::path path = scratch / folder / std::to_string(d);
    std::filesystem::create_directories(path);
    std::ofstream(path / "measures.txt") << "drawn_first = " << point.drawn_first << "\n"
                                         << "drawn_threshold = " << point.drawn_threshold << "\n"
                                         << "drawn_last = " << point.drawn_last << "\n"
                                         << "drawn_final = " << point.drawn_final << "\n"
                                         << "pin_start = " << point.pin_start << "\n"
                                         << "pin_first = " << point.pin_first << "\n"
                                         << "pin_threshold = " << point.pin_threshold << "\n"
                                         << "pin_last = " << point.pin_last << "\n"
                                         << "pin_final = " << point.pin_final << "\n"
                                         << "output_start = " << point.output_start << "\n"
                                         << "output_final = " << point.output_final << "\n";
    eracm::run::Result result;
    result.folder = path;
    results.push_back(result);
  }
  return results;
}

TEST(AssembleStates, ChargeOverVoltageOfBothEdges) {
  const auto setup = nand3_setup();
  const auto decks = eracm::cell::plan_pin_decks(setup, test_files(), Measurement::source);
  const auto results = write_sources(setup, decks, "both_edges", nullptr);
  const auto states = eracm::cell::assemble_states(setup, {}, decks, results);
  ASSERT_EQ(states.size(), 12u);
  EXPECT_NEAR(states[5].rise_threshold, 0.45, 1e-9);
  EXPECT_NEAR(states[5].fall_threshold, 0.45, 1e-9);
  EXPECT_NEAR(states[5].rise_whole, 0.55, 1e-9);
  EXPECT_NEAR(states[5].fall_whole, 0.55, 1e-9);
  EXPECT_NEAR(states[5].rise_last, 0.5, 1e-9);
  EXPECT_NEAR(states[5].fall_last, 0.5, 1e-9);
  // Between the slew thresholds, by hand: (0.5 fF x 0.63 V - 0.35 fF x 0.07 V) / 0.56 V on both edges.
  EXPECT_NEAR(states[5].rise_between, (0.5 * 0.63 - 0.35 * 0.07) / 0.56, 1e-9);
  EXPECT_NEAR(states[5].fall_between, (0.5 * 0.63 - 0.35 * 0.07) / 0.56, 1e-9);
}

void expect_states_failure(const std::string& folder, const std::function<void(std::size_t, SourcePoint&)>& edit,
                           const std::string& message) {
  const auto setup = nand3_setup();
  const auto decks = eracm::cell::plan_pin_decks(setup, test_files(), Measurement::source);
  const auto results = write_sources(setup, decks, folder, edit);
  try {
    eracm::cell::assemble_states(setup, {}, decks, results);
    ADD_FAILURE() << folder << " passed";
  } catch (const CellError& error) {
    EXPECT_TRUE(contains(error.what(), message)) << error.what();
  }
}

TEST(AssembleStates, OutputAwayFromItsRailFailsNamingCellPinAndState) {
  // Deck 7 is state A_B1_C1 falling: Y starts at 0 and ends at 0.7; 0.071 V is just past a tenth of the supply.
  expect_states_failure("output_start", [](std::size_t d, SourcePoint& point) {
    if (d == 7) point.output_start = 0.071;
  }, "TESTNAND3C pin A state A_B1_C1 fall input: output Y at the start");
  expect_states_failure("output_end", [](std::size_t d, SourcePoint& point) {
    if (d == 7) point.output_final = 0.7 - 0.071;
  }, "TESTNAND3C pin A state A_B1_C1 fall input: output Y at the end");
}

TEST(AssembleStates, OutputJustInsideATenthPasses) {
  const auto setup = nand3_setup();
  const auto decks = eracm::cell::plan_pin_decks(setup, test_files(), Measurement::source);
  const auto results = write_sources(setup, decks, "inside", [](std::size_t, SourcePoint& point) {
    point.output_start = point.output_start > 0.35 ? 0.7 - 0.069 : 0.069;
  });
  EXPECT_NO_THROW(eracm::cell::assemble_states(setup, {}, decks, results));
}

TEST(AssembleStates, ChargeOfTheWrongSignFails) {
  expect_states_failure("wrong_sign", [](std::size_t d, SourcePoint& point) {
    if (d == 4) point.drawn_threshold = -point.drawn_threshold;
  }, "TESTNAND3C pin A state A_B0_C1 rise input");
}

TEST(AssembleStates, MissingGarbledOrRepeatedDeckFails) {
  const auto setup = nand3_setup();
  auto decks = eracm::cell::plan_pin_decks(setup, test_files(), Measurement::source);
  auto results = write_sources(setup, decks, "garbled", nullptr);
  std::ofstream(results[3].folder / "measures.txt", std::ios::app) << "drawn_final = failed\n";
  EXPECT_THROW(eracm::cell::assemble_states(setup, {}, decks, results), eracm::measure::MeasureError);

  results = write_sources(setup, decks, "missing_measure", nullptr);
  std::ofstream(results[6].folder / "measures.txt", std::ios::trunc) << "drawn_threshold = -1e-16\n";
  EXPECT_THROW(eracm::cell::assemble_states(setup, {}, decks, results), eracm::measure::MeasureError);

  results = write_sources(setup, decks, "short", nullptr);
  results.pop_back();
  EXPECT_THROW(eracm::cell::assemble_states(setup, {}, decks, results), CellError);

  // The last deck stands in for the first state's rise a second time, so C_A1_B1 has no fall.
  decks.back().state = 0;
  decks.back().input_edge = Edge::rise;
  results = write_sources(setup, decks, "repeated", nullptr);
  EXPECT_THROW(eracm::cell::assemble_states(setup, {}, decks, results), CellError);
}

// DEFINITIONS
StateCapacitance figure(int pin, double rise_whole, double rise_threshold, double fall_whole, double fall_threshold) {
  StateCapacitance result;
  result.state.pin = pin;
  result.rise_whole = rise_whole;
  result.rise_threshold = rise_threshold;
  result.fall_whole = fall_whole;
  result.fall_threshold = fall_threshold;
  result.rise_last = (rise_whole + rise_threshold) / 2;
  result.rise_between = rise_whole;
  result.fall_last = (fall_whole + fall_threshold) / 2;
  result.fall_between = fall_whole;
  return result;
}

eracm::cell::Function two_inputs() {
  eracm::cell::Function function;
  function.cell = "TWO";
  function.inputs = {"A", "B"};
  function.output = "Y";
  function.truth = {1, 1, 1, 0};
  return function;
}

TEST(Definitions, WorstStateOfEitherOrderAndEdge) {
  const auto function = two_inputs();
  for (bool larger_first : {true, false}) {
    std::vector<StateCapacitance> states = {figure(0, 0.6, 0.4, 0.5, 0.3), figure(0, 0.5, 0.35, 0.7, 0.45),
                                            figure(1, 0.9, 0.8, 0.9, 0.8)};
    if (!larger_first) std::swap(states[0], states[1]);
    const auto whole = eracm::cell::pin_capacitances(function, states, Definition::whole_worst);
    EXPECT_DOUBLE_EQ(whole.at("A").rise, 0.6);
    EXPECT_DOUBLE_EQ(whole.at("A").fall, 0.7);
    const auto threshold = eracm::cell::pin_capacitances(function, states, Definition::threshold_worst);
    EXPECT_DOUBLE_EQ(threshold.at("A").rise, 0.4);
    EXPECT_DOUBLE_EQ(threshold.at("A").fall, 0.45);
    EXPECT_DOUBLE_EQ(threshold.at("B").rise, 0.8);
  }
}

TEST(Definitions, SlewThresholdFiguresTakeTheWorstStateInEitherOrder) {
  const auto function = two_inputs();
  for (bool larger_first : {true, false}) {
    std::vector<StateCapacitance> states = {figure(0, 1, 1, 1, 1), figure(0, 1, 1, 1, 1), figure(1, 1, 1, 1, 1)};
    states[0].rise_last = 0.52, states[0].rise_between = 0.61, states[0].fall_last = 0.47, states[0].fall_between = 0.5;
    states[1].rise_last = 0.49, states[1].rise_between = 0.64, states[1].fall_last = 0.51, states[1].fall_between = 0.58;
    states[2].rise_last = 0.3, states[2].rise_between = 0.31, states[2].fall_last = 0.32, states[2].fall_between = 0.33;
    if (!larger_first) std::swap(states[0], states[1]);
    const auto last = eracm::cell::pin_capacitances(function, states, Definition::last_slew_worst);
    EXPECT_DOUBLE_EQ(last.at("A").rise, 0.52);
    EXPECT_DOUBLE_EQ(last.at("A").fall, 0.51);
    EXPECT_DOUBLE_EQ(last.at("B").fall, 0.32);
    const auto between = eracm::cell::pin_capacitances(function, states, Definition::between_slew_worst);
    EXPECT_DOUBLE_EQ(between.at("A").rise, 0.64);
    EXPECT_DOUBLE_EQ(between.at("A").fall, 0.58);
    EXPECT_DOUBLE_EQ(between.at("B").rise, 0.31);
  }
}

TEST(Definitions, MedianOfOddAndEvenCountsInAnyOrder) {
  const auto function = two_inputs();
  std::vector<StateCapacitance> states = {figure(0, 1, 0.30, 1, 0.9), figure(0, 1, 0.50, 1, 0.1),
                                          figure(0, 1, 0.40, 1, 0.5), figure(1, 1, 0.2, 1, 0.2),
                                          figure(1, 1, 0.6, 1, 0.6)};
  for (int turn = 0; turn < 2; ++turn) {
    const auto median = eracm::cell::pin_capacitances(function, states, Definition::threshold_median);
    EXPECT_DOUBLE_EQ(median.at("A").rise, 0.40);
    EXPECT_DOUBLE_EQ(median.at("A").fall, 0.5);
    EXPECT_DOUBLE_EQ(median.at("B").rise, 0.4);
    std::reverse(states.begin(), states.end());
  }
}

// H takes the median of the whole-swing figures; F and G move B towards A by a half and by seven tenths, pin by pin.
TEST(Definitions, WholeSwingMedianAndTheMovesOfBTowardsAInAnyOrder) {
  const auto function = two_inputs();
  std::vector<StateCapacitance> states = {figure(0, 0.60, 0.40, 0.50, 0.30), figure(0, 0.70, 0.35, 0.56, 0.45),
                                          figure(0, 0.52, 0.38, 0.80, 0.20), figure(1, 0.9, 0.5, 0.8, 0.6)};
  for (int turn = 0; turn < 2; ++turn) {
    const auto median = eracm::cell::pin_capacitances(function, states, Definition::whole_median);
    EXPECT_DOUBLE_EQ(median.at("A").rise, 0.60);
    EXPECT_DOUBLE_EQ(median.at("A").fall, 0.56);
    EXPECT_DOUBLE_EQ(median.at("B").rise, 0.9);
    // A: rise 0.70 and 0.40, fall 0.80 and 0.45, from the worst states.
    const auto half = eracm::cell::pin_capacitances(function, states, Definition::half_way);
    EXPECT_NEAR(half.at("A").rise, 0.55, 1e-12);
    EXPECT_NEAR(half.at("A").fall, 0.625, 1e-12);
    const auto seven = eracm::cell::pin_capacitances(function, states, Definition::seven_tenths);
    EXPECT_NEAR(seven.at("A").rise, 0.61, 1e-12);
    EXPECT_NEAR(seven.at("A").fall, 0.695, 1e-12);
    EXPECT_NEAR(seven.at("B").fall, 0.74, 1e-12);
    std::reverse(states.begin(), states.end());
  }
}

// I to L take the median over the side states in which the output switches. On y = !((A1 | A2) & B), pin B
// switches with A1 A2 at 10, 01 and 11 and holds at 00, and pin A1 switches only with A2 = 0 and B = 1.
StateCapacitance state_figure(std::vector<int> side, double whole, double threshold, double last, double between) {
  StateCapacitance result;
  for (std::size_t i = 0; i < side.size(); ++i)
    if (side[i] < 0) result.state.pin = static_cast<int>(i);
  result.state.side = side;
  result.rise_whole = whole, result.rise_threshold = threshold, result.rise_last = last, result.rise_between = between;
  result.fall_whole = whole + 0.01, result.fall_threshold = threshold + 0.01, result.fall_last = last + 0.01;
  result.fall_between = between + 0.01;
  return result;
}

eracm::cell::Function or_and_invert() {
  eracm::cell::Function function;
  function.cell = "OAI";
  function.inputs = {"A1", "A2", "B"};
  function.output = "Y";
  for (int vector = 0; vector < 8; ++vector) {
    const int a1 = vector & 1, a2 = (vector >> 1) & 1, b = (vector >> 2) & 1;
    function.truth.push_back(1 - ((a1 | a2) & b));
  }
  return function;
}

TEST(Definitions, SwitchingStatesAloneInEitherOrder) {
  const auto function = or_and_invert();
  for (bool held_largest : {true, false}) {
    const double held = held_largest ? 0.95 : 0.05;  // B with A1 = A2 = 0: the output holds
    std::vector<StateCapacitance> states = {
        state_figure({0, 0, -1}, held, held, held, held),  state_figure({1, 0, -1}, 0.50, 0.30, 0.40, 0.45),
        state_figure({0, 1, -1}, 0.70, 0.20, 0.60, 0.65),  state_figure({1, 1, -1}, 0.60, 0.25, 0.50, 0.55),
        state_figure({-1, 0, 0}, 0.11, 0.11, 0.11, 0.11),  state_figure({-1, 1, 0}, 0.12, 0.12, 0.12, 0.12),
        state_figure({-1, 1, 1}, 0.13, 0.13, 0.13, 0.13),  state_figure({-1, 0, 1}, 0.42, 0.22, 0.32, 0.37),
        state_figure({0, -1, 1}, 0.33, 0.23, 0.28, 0.31),  state_figure({1, -1, 1}, 0.14, 0.14, 0.14, 0.14),
        state_figure({0, -1, 0}, 0.15, 0.15, 0.15, 0.15),  state_figure({1, -1, 0}, 0.16, 0.16, 0.16, 0.16)};
    for (int turn = 0; turn < 2; ++turn) {
      const auto whole = eracm::cell::pin_capacitances(function, states, Definition::whole_switching);
      EXPECT_DOUBLE_EQ(whole.at("B").rise, 0.60);
      EXPECT_DOUBLE_EQ(whole.at("B").fall, 0.61);
      EXPECT_DOUBLE_EQ(whole.at("A1").rise, 0.42);
      EXPECT_DOUBLE_EQ(whole.at("A2").fall, 0.34);
      const auto threshold = eracm::cell::pin_capacitances(function, states, Definition::threshold_switching);
      EXPECT_DOUBLE_EQ(threshold.at("B").rise, 0.25);
      EXPECT_DOUBLE_EQ(threshold.at("A1").fall, 0.23);
      const auto last = eracm::cell::pin_capacitances(function, states, Definition::last_slew_switching);
      EXPECT_DOUBLE_EQ(last.at("B").rise, 0.50);
      EXPECT_DOUBLE_EQ(last.at("A2").rise, 0.28);
      const auto between = eracm::cell::pin_capacitances(function, states, Definition::between_slew_switching);
      EXPECT_DOUBLE_EQ(between.at("B").fall, 0.56);
      EXPECT_DOUBLE_EQ(between.at("A1").rise, 0.37);
      // H keeps the held state: the mean of the middle two of four.
      const auto median = eracm::cell::pin_capacitances(function, states, Definition::whole_median);
      EXPECT_DOUBLE_EQ(median.at("B").rise, held_largest ? 0.65 : 0.55);
      std::reverse(states.begin(), states.end());
    }
  }
}

TEST(Definitions, PinThatNeverSwitchesTheOutputOrAGarbledSideStateFails) {
  auto function = or_and_invert();
  std::vector<StateCapacitance> states = {state_figure({-1, 0, 1}, 0.4, 0.2, 0.3, 0.35),
                                          state_figure({0, -1, 1}, 0.4, 0.2, 0.3, 0.35),
                                          state_figure({1, 0, -1}, 0.4, 0.2, 0.3, 0.35)};
  EXPECT_NO_THROW(eracm::cell::pin_capacitances(function, states, Definition::whole_switching));
  states[2] = state_figure({0, 0, -1}, 0.4, 0.2, 0.3, 0.35);
  EXPECT_THROW(eracm::cell::pin_capacitances(function, states, Definition::whole_switching), CellError);
  states[2] = state_figure({1, 0, -1}, 0.4, 0.2, 0.3, 0.35);
  states[2].state.side = {1, 0};
  EXPECT_THROW(eracm::cell::pin_capacitances(function, states, Definition::threshold_switching), CellError);
}

TEST(Definitions, PinWithoutAStateOrWithANumberThatIsNotFiniteFails) {
  const auto function = two_inputs();
  EXPECT_THROW(eracm::cell::pin_capacitances(function, {figure(0, 1, 1, 1, 1)}, Definition::whole_worst), CellError);
  EXPECT_THROW(eracm::cell::pin_capacitances(function, {figure(0, 1, 1, 1, 1), figure(1, 1, NAN, 1, 1)},
                                             Definition::threshold_worst),
               CellError);
}

TEST(Definitions, NamesAndTheLibertyDefinitionIsOneOfThem) {
  EXPECT_EQ(eracm::cell::definitions().size(), 12u);
  EXPECT_EQ(eracm::cell::definition_name(Definition::whole_worst), "A");
  EXPECT_EQ(eracm::cell::definition_name(Definition::threshold_worst), "B");
  EXPECT_EQ(eracm::cell::definition_name(Definition::threshold_median), "C");
  EXPECT_EQ(eracm::cell::definition_name(Definition::last_slew_worst), "D");
  EXPECT_EQ(eracm::cell::definition_name(Definition::between_slew_worst), "E");
  EXPECT_EQ(eracm::cell::definition_name(Definition::half_way), "F");
  EXPECT_EQ(eracm::cell::definition_name(Definition::seven_tenths), "G");
  EXPECT_EQ(eracm::cell::definition_name(Definition::whole_median), "H");
  EXPECT_EQ(eracm::cell::definition_name(Definition::whole_switching), "I");
  EXPECT_EQ(eracm::cell::definition_name(Definition::threshold_switching), "J");
  EXPECT_EQ(eracm::cell::definition_name(Definition::last_slew_switching), "K");
  EXPECT_EQ(eracm::cell::definition_name(Definition::between_slew_switching), "L");
  const auto& all = eracm::cell::definitions();
  EXPECT_NE(std::find(all.begin(), all.end(), eracm::cell::liberty_definition), all.end());
}

// SECOND SIMULATION
TEST(SecondSimulation, DifferencesOfEveryFigure) {
  const auto setup = nand3_setup();
  auto computed = std::vector<StateCapacitance>{figure(0, 0.5, 0.4, 0.5, 0.4)};
  computed[0].state = eracm::cell::side_states(setup.function)[3];
  auto drawn = computed;
  drawn[0].rise_threshold = 0.5;
  const auto differences = eracm::cell::compare_states(computed, drawn, setup.function);
  ASSERT_EQ(differences.size(), 8u);
  EXPECT_EQ(differences[1].state, "A_B1_C1");
  EXPECT_EQ(differences[1].charge, "threshold");
  EXPECT_NEAR(differences[1].error(), -0.2, 1e-12);
  EXPECT_EQ(&eracm::cell::worst_difference(differences), &differences[1]);
}

TEST(SecondSimulation, JustPastTheBoundMissesAndJustInsidePasses) {
  eracm::cell::Difference inside{"A", "A_B1", Edge::rise, "threshold", 1.0199, 1.0};
  eracm::cell::Difference past{"A", "A_B1", Edge::rise, "threshold", 1.0201, 1.0};
  eracm::cell::Difference below{"A", "A_B1", Edge::rise, "threshold", 0.9799, 1.0};
  EXPECT_TRUE(eracm::cell::within_bound(inside));
  EXPECT_FALSE(eracm::cell::within_bound(past));
  EXPECT_FALSE(eracm::cell::within_bound(below));
}

TEST(SecondSimulation, WorstOfUnequalErrorsInBothOrders) {
  std::vector<eracm::cell::Difference> differences = {{"A", "A_B0", Edge::rise, "whole", 1.01, 1.0},
                                                      {"B", "B_A1", Edge::fall, "threshold", 0.97, 1.0}};
  EXPECT_EQ(eracm::cell::worst_difference(differences).pin, "B");
  std::swap(differences[0], differences[1]);
  EXPECT_EQ(eracm::cell::worst_difference(differences).pin, "B");
  differences[1].drawn = 0;
  EXPECT_THROW(eracm::cell::worst_difference(differences), CellError);
  EXPECT_THROW(eracm::cell::worst_difference({}), CellError);
}

TEST(SecondSimulation, StateMissingFromEitherListFails) {
  const auto setup = nand3_setup();
  const auto states = eracm::cell::side_states(setup.function);
  std::vector<StateCapacitance> computed = {figure(0, 1, 1, 1, 1), figure(0, 1, 1, 1, 1)};
  computed[0].state = states[0];
  computed[1].state = states[1];
  std::vector<StateCapacitance> drawn = computed;
  drawn[1].state = states[2];
  EXPECT_THROW(eracm::cell::compare_states(computed, drawn, setup.function), CellError);
  drawn.pop_back();
  EXPECT_THROW(eracm::cell::compare_states(computed, drawn, setup.function), CellError);
}

}  // namespace
