#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <sstream>

#include "deck/deck.h"
#include "fit/fit.h"
#include "gmid/gmid.h"
#include "kit/kit.h"
#include "measure/measure.h"
#include "run/run.h"

namespace {

namespace gmid = eracm::gmid;
namespace kit = eracm::kit;
namespace run = eracm::run;

const std::filesystem::path source = ERACM_SOURCE_DIR;
const std::filesystem::path cases = source / "tests" / "cases" / "gmid";

std::string read(const std::filesystem::path& file) {
  std::ifstream stream(file, std::ios::binary);
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

// These tests run PSP 103 in ngspice, so a missing kit or simulator fails them.
struct Bench {
  kit::Paths paths = kit::Paths::from_environment();
  kit::Corner corner = kit::read_corner(paths, kit::Kit::sg13g2, "typ");
  run::Pool pool{std::filesystem::path(ERACM_BINARY_DIR) / "gmid_psp_test_runs" /
                     ::testing::UnitTest::GetInstance()->current_test_info()->name(),
                 2};

  std::vector<gmid::Table> tables() {
    std::vector<gmid::Card> cards;
    for (const std::string stem : {"lv_n", "lv_p"}) {
      const auto file = source / "models" / "sg13g2" / "typ" / (stem + ".param");
      cards.push_back({file, eracm::fit::read_extraction_data(file)});
    }
    return gmid::make_tables(pool, paths, cards, corner);
  }
};

struct Operating {
  double id = 0;
  double gm = 0;
};

// A second simulation: the kit's subcircuit with each terminal on its own source at the terminal voltages, mirrored
// here for a p-type device, and gm from the drain current 1 mV either side of the gate bias.
Operating operating_point(Bench& bench, const std::string& card, double vg, double vd) {
  const int type = eracm::fit::card_type(card);
  const double base = type > 0 ? 0 : bench.corner.nom_voltage;
  const auto device = kit::device_deck(bench.paths, bench.corner, kit::test_device(bench.paths, card));
  const double gate = base + type * vg;
  run::Job job;
  job.name = "psp_operating_point_" + card;
  job.deck = eracm::deck::expand(read(cases / "psp_operating_point.sp"),
                                 {{"card", card},
                                  {"models", device.models},
                                  {"device", device.instance},
                                  {"drain", eracm::deck::number(base + type * vd)},
                                  {"gate", eracm::deck::number(gate)},
                                  {"gate_low", eracm::deck::number(gate - 1e-3)},
                                  {"gate_high", eracm::deck::number(gate + 1e-3)},
                                  {"source", eracm::deck::number(base)}},
                                 "psp_operating_point.sp");
  job.spiceinit = device.spiceinit;
  job.inputs = device.inputs;
  job.outputs = {"measures.txt"};
  const auto result = bench.pool.run({job}).front();
  const auto values =
      eracm::measure::read_measures(result.folder / "measures.txt", job.name, {"middle", "gm"});
  // The source current flows into its positive node: an n-type drain draws it out, a p-type drain pushes it in. The
  // gate of a p-type device steps the other way, so its gm comes out negative as well.
  return {-type * values.at("middle"), -values.at("gm")};
}

// One point of each table, i_f = 1 at V_DS = 6/14 of the rail, against the second simulation. A factor of 2, a
// swapped sign or another width is far outside 0.5 percent.
TEST(GmidPspTable, PointAgainstAnOperatingPoint) {
  Bench bench;
  const auto tables = bench.tables();
  ASSERT_EQ(tables.size(), 2u);
  const std::vector<std::string> cards = {"sg13_lv_nmos", "sg13_lv_pmos"};
  const double vds = gmid::drain_voltages(bench.corner.nom_voltage).at(7);
  EXPECT_NEAR(vds, 1.2 * 6 / 14, 1e-9);
  for (std::size_t k = 0; k < 2; ++k) {
    EXPECT_EQ(tables[k].kit, kit::Kit::sg13g2);
    const auto& levels = tables[k].levels;
    const auto& drains = tables[k].drains;
    const std::size_t i = std::find(levels.begin(), levels.end(), 1.0) - levels.begin();
    const std::size_t j = std::find(drains.begin(), drains.end(), vds) - drains.begin();
    ASSERT_LT(i, levels.size());
    ASSERT_LT(j, drains.size());
    const auto& row = tables[k].at(i, j);
    const auto point = operating_point(bench, cards[k], row.vg, row.vds);
    EXPECT_NEAR(row.id_kit / point.id, 1, 5e-3) << cards[k];
    EXPECT_NEAR(row.gmid_kit / (point.gm / point.id), 1, 5e-3) << cards[k];
    EXPECT_GT(row.id_kit, 1e-7) << cards[k];
    RecordProperty(cards[k] + "_id", eracm::deck::number(row.id_kit));
    RecordProperty(cards[k] + "_gmid", eracm::deck::number(row.gmid_kit));
  }
}

// The committed tables against fresh operating points, as the sign-off's bench plays them back, with a header of
// the kit's model section written here: gm/I_D and I_D within 2 percent.
TEST(GmidPspPlayback, CommittedTables) {
  Bench bench;
  const auto folder = std::filesystem::path(ERACM_BINARY_DIR) / "scratch" / "gmid_psp_playback";
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  std::ofstream(folder / "header.sp") << ".lib " << bench.paths.sg13g2_models().string() << " mos_tt\n.temp 25\n";
  for (const std::string card : {"sg13_lv_nmos", "sg13_lv_pmos"}) {
    const auto table = gmid::read_table(source / "reports" / "sg13g2" / "typ" / "gmid" / gmid::table_file_name(card));
    const auto comparisons = gmid::play_back(table, bench.paths, card, bench.corner, folder, folder / "header.sp");
    ASSERT_EQ(comparisons.size(), gmid::playback_points(1.2).size());
    EXPECT_LT(std::fabs(gmid::worst(comparisons).error), 0.02) << card;
    EXPECT_LT(std::fabs(gmid::worst_current(comparisons).id_error), 0.02) << card;
  }

  // An ASAP7 table is not played back at the SG13G2 corner.
  const auto other = gmid::read_table(source / "reports" / "tt" / "gmid" / "R_n.csv");
  EXPECT_THROW(gmid::play_back(other, bench.paths, "sg13_lv_nmos", bench.corner, folder, folder / "header.sp"),
               gmid::GmidError);
}

}  // namespace
