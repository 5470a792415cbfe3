#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <sstream>

#include "cell/capacitance.h"
#include "cell/characterise.h"
#include "deck/deck.h"
#include "measure/measure.h"

namespace {

const std::filesystem::path cases = std::filesystem::path(ERACM_SOURCE_DIR) / "tests" / "cases" / "cell";
const std::filesystem::path scratch = std::filesystem::path(ERACM_BINARY_DIR) / "scratch" / "cell_second";

std::string read(const std::filesystem::path& file) {
  std::ifstream stream(file, std::ios::binary);
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

// One characterisation deck of NAND3xp33 (pin A rising, smallest slew) on the pool, against a deck written apart
// from the templates with tighter options, crossing times taken one by one and the charge read on a series source.
// Delay and slew must agree to 1 percent at the smallest and largest load. The charge over the whole swing does not
// depend on the ramp, so the pin deck of the same state (20 ps, source kind) must give the hand deck's capacitance
// to 1 percent too.
TEST(SecondSimulation, Nand3PinARisingAtTheSmallestSlew) {
  const auto paths = eracm::kit::Paths::from_environment();
  const std::string cell = "NAND3xp33_ASAP7_75t_R";
  const auto setup = eracm::cell::prepare(paths, cell, eracm::cell::reference_cards(eracm::kit::Flavour::R));
  const auto files = eracm::cell::reference_files(paths);
  ASSERT_DOUBLE_EQ(setup.grid.slew.front(), 5);
  ASSERT_DOUBLE_EQ(setup.grid.load.front(), 0.36);
  ASSERT_DOUBLE_EQ(setup.grid.load.back(), 23.04);

  // OUR DECK
  const auto decks = eracm::cell::plan_decks(setup, files);
  const eracm::cell::Deck* chosen = nullptr;
  for (const auto& deck : decks)
    if (setup.arcs[deck.arc].pin_name == "A" && deck.input_edge == eracm::cell::Edge::rise && deck.slew == 0)
      chosen = &deck;
  ASSERT_NE(chosen, nullptr);
  const auto pin_decks = eracm::cell::plan_pin_decks(setup, files, eracm::cell::Measurement::source);
  const eracm::cell::PinDeck* pin_deck = nullptr;
  const auto states = eracm::cell::side_states(setup.function);
  for (const auto& deck : pin_decks)
    if (states[deck.state].label(setup.function) == "A_B1_C1" && deck.input_edge == eracm::cell::Edge::rise)
      pin_deck = &deck;
  ASSERT_NE(pin_deck, nullptr);

  eracm::run::Pool pool(scratch / "pool", 1);
  const auto results = pool.run({chosen->job, pin_deck->job});
  const auto ours = eracm::measure::read_measures(results[0].folder / "measures.txt", chosen->job.name,
                                                  chosen->expected);

  // HAND DECK
  const std::filesystem::path folder = scratch / "hand";
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  const auto netlist = eracm::kit::Netlist::read(paths.netlist(eracm::kit::Flavour::R));
  const std::string text = eracm::deck::expand(
      read(cases / "nand3_a_rise_check.sp"),
      {{"model_file", paths.model_file("tt").string()},
       {"netlist", eracm::kit::rewrite_devices(netlist.closure_text(cell), {{"nmos_rvt", "nmos_rvt"}, {"pmos_rvt", "pmos_rvt"}})}},
      "nand3_a_rise_check.sp");
  std::ofstream(folder / "hand.sp") << text;
  std::ofstream(folder / ".spiceinit") << "osdi " << paths.bsimcmg_osdi().string() << "\n";
  const std::string command =
      "cd '" + folder.string() + "' && HOME='" + folder.string() + "' TMPDIR=/tmp ngspice -b hand.sp > hand.log 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0) << read(folder / "hand.log");
  eracm::measure::scan_log(read(folder / "hand.log"), "hand check");
  const auto hand = eracm::measure::read_measures(
      folder / "hand.txt", "hand check", {"delay_small", "slew_small", "capacitance", "delay_large", "slew_large"});

  // COMPARISON
  const auto tolerance = [](double reference) { return 0.01 * std::abs(reference); };
  EXPECT_NEAR(ours.at("delay_0"), hand.at("delay_small"), tolerance(hand.at("delay_small")));
  EXPECT_NEAR(ours.at("slew_0"), hand.at("slew_small"), tolerance(hand.at("slew_small")));
  EXPECT_NEAR(ours.at("delay_12"), hand.at("delay_large"), tolerance(hand.at("delay_large")));
  EXPECT_NEAR(ours.at("slew_12"), hand.at("slew_large"), tolerance(hand.at("slew_large")));
  const auto drawn = eracm::measure::read_measures(results[1].folder / "measures.txt", pin_deck->job.name,
                                                   pin_deck->expected);
  const double whole = -drawn.at("drawn_final") / (drawn.at("pin_final") - drawn.at("pin_start"));
  EXPECT_NEAR(whole, hand.at("capacitance"), tolerance(hand.at("capacitance")));
}

}  // namespace
