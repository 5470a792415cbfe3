#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>

#include "cell/characterise.h"
#include "report/signoff_report.h"

namespace {

using eracm::report::ArcsItem;

const std::filesystem::path fixture =
    std::filesystem::path(ERACM_SOURCE_DIR) / "tests" / "fixtures" / "signoff" / "aoi22_r_a2_rise.json";
const std::filesystem::path scratch = std::filesystem::path(ERACM_BINARY_DIR) / "scratch" / "report_reference_point";

const ArcsItem& item_of(const std::vector<ArcsItem>& items, const std::string& kind) {
  for (const ArcsItem& item : items)
    if (item.kind == kind) return item;
  throw std::runtime_error("no " + kind + " item in " + fixture.string());
}

// The sign-off prints the grid point to four digits, so an axis value matches when it prints the same.
std::size_t index_of(const std::vector<double>& axis, double named, const std::string& what) {
  for (std::size_t i = 0; i < axis.size(); ++i) {
    char printed[32];
    std::snprintf(printed, sizeof printed, "%.4g", axis[i]);
    if (std::strtod(printed, nullptr) == named) return i;
  }
  throw std::runtime_error(what + " " + std::to_string(named) + " is not a point of the grid");
}

// SECOND SIMULATION
// The fixture holds the delay and slew items of AOI22xp5_ASAP7_75t_R A2 to Y, output rising, at 20 ps and 5.76 fF,
// cut from report.json of a full `signoff run signoff/eracm.toml` (signoff 1.6c) on the tree of commit a23099a.
// Pin A2 has three side states here, and the sign-off measured 46.77 to 58.88 ps of delay over them, so the
// default arc must hold the slowest. Our characterisation with the kit's BSIM-CMG cards runs the decks of the
// 20 ps slew only, every deck the same text as in the whole 13 x 13 plan. Both default-arc entries must lie
// within 0.5 percent of the sign-off's largest time, and the fastest side state within 0.5 percent of its least.
TEST(ReferencePoint, DefaultArcAgainstTheSignoffsSlowestSideState) {
  const auto items = eracm::report::read_arcs_items(fixture);
  const ArcsItem& delay = item_of(items, "delay");
  const ArcsItem& slew = item_of(items, "slew");
  ASSERT_EQ(delay.cell, "AOI22xp5_ASAP7_75t_R");
  ASSERT_EQ(delay.arc, "A2-Y");
  ASSERT_EQ(delay.edge, "rise");
  ASSERT_EQ(delay.point, "grid");
  ASSERT_EQ(slew.name, "AOI22xp5_ASAP7_75t_R/tt/slew/A2-Y/rise");
  ASSERT_EQ(slew.slew_ps, delay.slew_ps);
  ASSERT_EQ(slew.load_ff, delay.load_ff);

  // SETUP AND GRID POINT
  const auto paths = eracm::kit::Paths::from_environment();
  const auto flavour = eracm::kit::flavour_of_cell(delay.cell);
  const auto setup = eracm::cell::prepare(paths, delay.cell, eracm::cell::reference_cards(flavour), delay.corner);
  const auto files = eracm::cell::reference_files(paths, delay.corner);
  ASSERT_EQ(setup.grid.slew.size(), 13u);
  ASSERT_EQ(setup.grid.load.size(), 13u);
  const std::size_t i = index_of(setup.grid.slew, delay.slew_ps, "slew");
  const std::size_t j = index_of(setup.grid.load, delay.load_ff, "load");

  // DECKS OF ONE SLEW
  eracm::cell::Setup one_slew = setup;
  one_slew.grid.slew.assign(1, setup.grid.slew[i]);
  const auto whole = eracm::cell::plan_decks(setup, files);
  const auto decks = eracm::cell::plan_decks(one_slew, files);
  ASSERT_EQ(decks.size(), whole.size() / 13);
  for (const auto& deck : decks) {
    const eracm::cell::Deck* same = nullptr;
    for (const auto& other : whole)
      if (other.arc == deck.arc && other.input_edge == deck.input_edge && other.slew == i) same = &other;
    ASSERT_NE(same, nullptr) << deck.job.name;
    EXPECT_EQ(deck.job.deck, same->job.deck) << deck.job.name;
    EXPECT_EQ(deck.job.fallback, same->job.fallback) << deck.job.name;
  }

  std::vector<eracm::run::Job> jobs;
  for (const auto& deck : decks) jobs.push_back(deck.job);
  eracm::run::Pool pool(scratch / "pool", 2);
  const auto results = pool.run(jobs);
  const auto tables = eracm::cell::assemble(one_slew, files, decks, results);

  // DEFAULT ARC OF A2
  const auto groups = eracm::cell::timing_groups(tables);
  const eracm::cell::TimingGroup* group = nullptr;
  for (const auto& candidate : groups)
    if (candidate.pin == "A2" && !candidate.condition) group = &candidate;
  ASSERT_NE(group, nullptr);
  std::vector<double> state_delays, state_slews;
  for (const auto& entry : tables.arcs) {
    if (entry.arc.pin_name != "A2") continue;
    state_delays.push_back(entry.cell_rise[0][j]);
    state_slews.push_back(entry.rise_transition[0][j]);
    std::printf("side state %s: delay %.4f ps, slew %.4f ps\n", entry.arc.label(tables.function).c_str(),
                state_delays.back(), state_slews.back());
  }
  ASSERT_EQ(state_delays.size(), 3u);

  const double ours_delay = group->cell_rise[0][j];
  const double ours_slew = group->rise_transition[0][j];
  std::printf("AOI22xp5_ASAP7_75t_R A2-Y rise at %g ps, %g fF: delay %.4f ps against %.4f ps, slew %.4f ps against %.4f ps\n",
              setup.grid.slew[i], setup.grid.load[j], ours_delay, delay.ngspice_max_ps, ours_slew, slew.ngspice_max_ps);
  EXPECT_NEAR(ours_delay, delay.ngspice_max_ps, 0.005 * delay.ngspice_max_ps);
  EXPECT_NEAR(ours_slew, slew.ngspice_max_ps, 0.005 * slew.ngspice_max_ps);

  // The fastest side state answers to the least time in the same way.
  const double fastest_delay = *std::min_element(state_delays.begin(), state_delays.end());
  const double fastest_slew = *std::min_element(state_slews.begin(), state_slews.end());
  EXPECT_NEAR(fastest_delay, delay.ngspice_min_ps, 0.005 * delay.ngspice_min_ps);
  EXPECT_NEAR(fastest_slew, slew.ngspice_min_ps, 0.005 * slew.ngspice_min_ps);
}

}  // namespace
