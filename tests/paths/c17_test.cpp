#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "cell/characterise.h"
#include "deck/deck.h"
#include "kit/kit.h"
#include "measure/measure.h"
#include "run/run.h"
#include "support.h"

namespace {

namespace fs = std::filesystem;

const fs::path source = ERACM_SOURCE_DIR;
const fs::path scratch = fs::path(ERACM_BINARY_DIR) / "scratch" / "paths_c17";

// The c17 path n3_n22 with N3 falling, in the R netlist that Yosys maps, with BSIM-CMG. b2 is the net on pin B2 of
// the AOI22, and source the line that drives it when it is held. Returns the delay in ps.
double delay_with_b2(const std::string& name, const std::string& b2, const std::string& held) {
  const auto paths = eracm::kit::Paths::from_environment();
  const auto netlist = eracm::kit::Netlist::read(paths.netlist(eracm::kit::Flavour::R));
  const auto cards = eracm::cell::reference_cards(eracm::kit::Flavour::R);
  std::string cells;
  for (const std::string cell : {"NAND2xp5_ASAP7_75t_R", "OAI21xp5_ASAP7_75t_R", "INVx1_ASAP7_75t_R",
                                 "AOI22xp5_ASAP7_75t_R"}) {
    cells += eracm::kit::rewrite_devices(netlist.closure_text(cell), cards) + "\n";
  }

  eracm::run::Job job;
  job.name = "c17/" + name;
  job.deck = eracm::deck::expand(paths_test::read(source / "tests" / "cases" / "paths" / "c17_n3_n22.sp"),
                                 {{"model_file", "\"" + paths.model_file("tt").string() + "\""},
                                  {"cells", cells},
                                  {"b2", b2},
                                  {"b2_source", held}},
                                 "c17_n3_n22.sp");
  job.spiceinit = "osdi " + paths.bsimcmg_osdi().string() + "\n";
  job.outputs = {"delay.txt"};
  const fs::path folder = scratch / name;
  eracm::run::run_once(job, folder);
  return eracm::measure::read_measures(folder / "delay.txt", job.name, {"delay"}).at("delay") / 1e-12;
}

// In c17, N3 reaches AOI22xp5 both on A1 and, through NAND2xp5, on B2, so B2 rises while A1 falls and no vector
// can hold it. OpenSTA times the A1 arc of the slower side state B2 = 1, which this deck reproduces by holding B2 at
// the supply; the path itself runs close to B2 held at ground. This is the cause of the listed misses of n3_n22.
TEST(PathsC17, B2SwitchesWithA1OnN3N22) {
  const double path = delay_with_b2("path", "n9", "");
  const double low = delay_with_b2("b2_low", "b2", "vb2 b2 0 0");
  const double high = delay_with_b2("b2_high", "b2", "vb2 b2 0 0.7");
  RecordProperty("path_ps", eracm::deck::number(path));
  RecordProperty("b2_low_ps", eracm::deck::number(low));
  RecordProperty("b2_high_ps", eracm::deck::number(high));
  EXPECT_NEAR(path, low, 0.02 * low) << "path " << path << " ps, B2 low " << low << " ps";
  EXPECT_GT(high, 1.08 * path) << "path " << path << " ps, B2 high " << high << " ps";
}

}  // namespace
