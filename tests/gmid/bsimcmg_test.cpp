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
#include "support.h"

namespace {

namespace gmid = eracm::gmid;
namespace kit = eracm::kit;
namespace run = eracm::run;

const std::filesystem::path source = ERACM_SOURCE_DIR;
const std::filesystem::path cases = source / "tests" / "cases" / "gmid";

std::filesystem::path scratch(const std::string& name) {
  const auto folder = std::filesystem::path(ERACM_BINARY_DIR) / "scratch" / "gmid" / name;
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  return folder;
}

std::string read(const std::filesystem::path& file) {
  std::ifstream stream(file, std::ios::binary);
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

// EXTRACTED VALUES OF THE R CARDS
// The extracted rows of models/tt/R_n.param and models/tt/R_p.param, rounded to six digits.
const auto r_n = gmid_test::extracted_of(3.83009e-07, 1.01565, 1.01334, 0.324413);
const auto r_p = gmid_test::extracted_of(1.90719e-07, 1.02834, 1.02886, 0.29039);

// These tests run BSIM-CMG in ngspice, so a missing kit or simulator fails them. Each has its own pool folder,
// since ctest may run them in parallel processes.
struct Bench {
  kit::Paths paths = kit::Paths::from_environment();
  kit::Corner corner = kit::read_corner(paths, "tt");
  double nom_voltage = corner.nom_voltage;
  run::Pool pool{std::filesystem::path(ERACM_BINARY_DIR) / "gmid_test_runs" /
                     ::testing::UnitTest::GetInstance()->current_test_info()->name(),
                 2};

  std::vector<gmid::Table> r_tables() {
    const std::vector<gmid::Card> cards = {{source / "models" / "tt" / "R_n.param", r_n},
                                           {source / "models" / "tt" / "R_p.param", r_p}};
    return gmid::make_tables(pool, paths, cards, corner);
  }
};

struct Operating {
  double id = 0;
  double gm = 0;
};

// A second simulation: the card with each terminal on its own source at the terminal voltages, mirrored here for a
// p-type card, and no sweep.
Operating operating_point(const Bench& bench, const std::string& card, double vg, double vd) {
  const int type = card == "nmos_rvt" ? 1 : -1;
  const double base = type > 0 ? 0 : bench.nom_voltage;
  const auto folder = scratch("operating_point_" + card);
  const std::string deck = eracm::deck::expand(read(cases / "operating_point.sp"),
                                               {{"card", card},
                                                {"model_file", bench.paths.model_file("tt").string()},
                                                {"drain", eracm::deck::number(base + type * vd)},
                                                {"gate", eracm::deck::number(base + type * vg)},
                                                {"source", eracm::deck::number(base)}},
                                               "operating_point.sp");
  std::ofstream(folder / "check.sp") << deck;
  std::ofstream(folder / ".spiceinit") << "osdi " << bench.paths.bsimcmg_osdi().string() << "\n";
  const std::string command = "cd '" + folder.string() + "' && HOME='" + folder.string() +
                              "' ngspice -b check.sp > check.log 2>&1";
  EXPECT_EQ(std::system(command.c_str()), 0) << read(folder / "check.log");
  eracm::measure::scan_log(read(folder / "check.log"), "operating point check");
  const auto values =
      eracm::measure::read_measures(folder / "measures.txt", "operating point check", {"current", "gm"});
  // The source current flows into its positive node: an n-type drain draws it out, a p-type drain pushes it in.
  return {type > 0 ? -values.at("current") : values.at("current"), values.at("gm")};
}

// One point of each R table, i_f = 1 at V_DS = 0.4 V, against the second simulation. A factor of 2 or a sign is far
// outside 0.5 percent.
TEST(GmidBsimcmgTable, PointAgainstAnOperatingPoint) {
  Bench bench;
  const auto tables = bench.r_tables();
  ASSERT_EQ(tables.size(), 2u);
  const std::vector<std::string> cards = {"nmos_rvt", "pmos_rvt"};
  for (std::size_t k = 0; k < 2; ++k) {
    const auto& levels = tables[k].levels;
    const auto& drains = tables[k].drains;
    const std::size_t i = std::find(levels.begin(), levels.end(), 1.0) - levels.begin();
    const std::size_t j = std::find(drains.begin(), drains.end(), 0.4) - drains.begin();
    ASSERT_LT(i, levels.size());
    ASSERT_LT(j, drains.size());
    const auto& row = tables[k].at(i, j);
    const auto point = operating_point(bench, cards[k], row.vg, row.vds);
    EXPECT_NEAR(row.id_kit / point.id, 1, 5e-3) << cards[k];
    EXPECT_NEAR(row.gmid_kit / (point.gm / point.id), 1, 5e-3) << cards[k];
    EXPECT_GT(row.id_kit, 1e-8) << cards[k];
    RecordProperty(cards[k] + "_id", eracm::deck::number(row.id_kit));
    RecordProperty(cards[k] + "_gmid", eracm::deck::number(row.gmid_kit));
  }
}

// The eracm column of the table is the C++ model at the same bias, and the universal column is the formula.
TEST(GmidBsimcmgTable, OtherColumns) {
  Bench bench;
  const auto tables = bench.r_tables();
  const auto parameters = eracm::fit::read_parameter_file(source / "models" / "tt" / "R_n.param");
  const double phit = eracm::model::thermal_voltage(bench.corner.nom_temperature);
  const auto& row = tables[0].at(30, 9);
  ASSERT_EQ(row.level, 1);
  ASSERT_EQ(row.vds, 0.4);
  EXPECT_EQ(row.vg, gmid::gate_voltage(r_n, 1, phit));
  EXPECT_EQ(row.id_eracm, eracm::fit::normalised_current(parameters, bench.corner, 0.4, row.vg, 0));
  EXPECT_EQ(row.id_universal, r_n.is);
  EXPECT_EQ(row.gmid_universal, gmid::universal_gm_over_id(r_n.n_slope, 1, phit));
}

// The playback of a fresh R_n table, with a header of the kit's TT models written here, stays within 2 percent.
TEST(GmidBsimcmgPlayback, FreshTable) {
  Bench bench;
  const auto tables = bench.r_tables();
  const auto folder = scratch("playback");
  std::ofstream(folder / "header.sp") << ".include " << bench.paths.model_file("tt").string() << "\n.temp 25\n";
  const auto comparisons =
      gmid::play_back(tables[0], bench.paths, "nmos_rvt", bench.corner, folder, folder / "header.sp");
  ASSERT_EQ(comparisons.size(), gmid::playback_points(bench.nom_voltage).size());
  const auto& found = gmid::worst(comparisons);
  EXPECT_LT(std::fabs(found.error), 0.02);
  RecordProperty("worst_pct", eracm::deck::number(100 * std::fabs(found.error)));
}

// A header whose model file is missing makes ngspice fail, and so the playback.
TEST(GmidBsimcmgPlayback, FailedRunFails) {
  const auto paths = kit::Paths::from_environment();
  gmid::Table table;
  table.source = "constant";
  table.levels = gmid::levels();
  table.drains = gmid::drain_voltages(0.7);
  for (const double vds : table.drains) {
    for (const double level : table.levels) {
      gmid::Row row;
      row.level = level;
      row.vds = vds;
      row.vg = 0.3;
      row.gmid_kit = row.gmid_eracm = row.gmid_universal = 20;
      row.id_kit = row.id_eracm = row.id_universal = 1e-6;
      table.rows.push_back(row);
    }
  }
  const auto folder = scratch("failed_run");
  std::ofstream(folder / "header.sp") << ".include " << (folder / "nokit.pm").string() << "\n.temp 25\n";
  const kit::Corner tt{"tt", 0.7, 25, {}};
  EXPECT_THROW(gmid::play_back(table, paths, "nmos_rvt", tt, folder, folder / "header.sp"), gmid::GmidError);
  EXPECT_THROW(gmid::play_back(table, paths, "nmos_rvt", tt, folder, folder / "absent.sp"), gmid::GmidError);
}

// The deck of a table carries the corner's card file, temperature and rail, and its plan the corner's drain axis.
TEST(GmidBsimcmgTable, DeckOfACorner) {
  const auto paths = kit::Paths::from_environment();
  for (const std::string name : {"tt", "ff", "ss"}) {
    const auto corner = kit::read_corner(paths, name);
    const auto plan = gmid::table_plan(r_p, corner);
    const auto job = gmid::points_job(paths, "pmos_rvt", corner, plan);
    EXPECT_NE(job.deck.find(".include " + paths.model_file(name).string() + "\n"), std::string::npos) << name;
    EXPECT_NE(job.deck.find(".temp " + eracm::deck::number(corner.nom_temperature) + "\n"), std::string::npos)
        << name;
    EXPECT_NE(job.deck.find("vrail rail 0 " + eracm::deck::number(corner.nom_voltage) + "\n"), std::string::npos)
        << name;
    EXPECT_EQ(job.inputs.front(), paths.model_file(name)) << name;
    EXPECT_EQ(plan.back().vd, corner.nom_voltage) << name;
  }
}

}  // namespace
