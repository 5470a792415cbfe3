#include "kit/kit.h"
#include "measure/measure.h"
#include "run/run.h"
#include "support.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

namespace {

namespace fs = std::filesystem;
using eracm::run::Job;
using eracm::run::Pool;
using eracm::run::RunError;
using eracm::run::reached_files;
using run_test::error_of;
using run_test::expect_names;
using run_test::scratch;
using run_test::text_of;
using run_test::write;

const fs::path cases = fs::path(ERACM_SOURCE_DIR) / "tests/cases/run/includes";

// An RC stage whose resistor and capacitor come from the library line
std::string rc_deck(const std::string& library_line) {
  return "rc delay through nested libraries\n" + library_line +
         "\nv1 in 0 pulse(0 1 10p 0.1p 0.1p 1n 2n)\nr1 in out {rvalue}\nc1 out 0 {cvalue}\n.control\nset numdgt=15\n"
         "tran 0.01p 100p\nmeas tran delay_1 trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n"
         "print delay_1 > measures.txt\n.endc\n.end\n";
}

Job rc_job(const std::string& name, const std::string& library_line) {
  Job job;
  job.name = name;
  job.deck = rc_deck(library_line);
  job.outputs = {"measures.txt"};
  return job;
}

std::vector<std::string> names_of(const std::vector<fs::path>& files, const fs::path& folder) {
  std::vector<std::string> names;
  for (const auto& file : files) names.push_back(file.lexically_relative(folder).generic_string());
  return names;
}

// WALK
TEST(ReachedFiles, NestedCaseInTheOrderFirstReached) {
  const auto files = reached_files(rc_deck(".include " + (cases / "top.lib").string()), "nested");
  // values/slow.lib stands in a section that is not taken, but ngspice reads every .include line. The .lib line
  // beside it names absent.lib, which ngspice does not follow there.
  EXPECT_EQ(names_of(files, cases),
            (std::vector<std::string>{"top.lib", "middle.lib", "corners.lib", "values/typical.lib", "values/slow.lib"}));
  EXPECT_TRUE(reached_files(rc_deck(""), "plain").empty());
}

TEST(ReachedFiles, QuotedPathAndControlBlock) {
  const std::string deck = "quoted\n.LIB \"" + (cases / "corners.lib").string() +
                           "\" TYPICAL\n.control\n.include nokit.pm\n.endc\n.end\n";
  EXPECT_EQ(names_of(reached_files(deck, "quoted"), cases),
            (std::vector<std::string>{"corners.lib", "values/typical.lib", "values/slow.lib"}));
}

// Each deck runs in ngspice too, and the walk must fail exactly where ngspice stops for a missing file.
TEST(ReachedFiles, FailsWhereNgspiceFails) {
  struct Case {
    std::string name;
    std::string line;
    std::string missing;  // empty where both must run
  };
  const std::vector<Case> runs = {
      {"typical_through_top", ".include " + (cases / "top.lib").string(), ""},
      {"unused_section_includes_a_missing_file", ".lib " + (cases / "unused_missing.lib").string() + " typical",
       "values/missing.lib"},
      {"taken_section_names_a_missing_library", ".lib " + (cases / "corners.lib").string() + " slow", "absent.lib"},
  };
  const auto root = scratch("against_ngspice");
  for (const auto& test : runs) {
    const Job job = rc_job(test.name, test.line);
    const auto folder = root / test.name;
    if (test.missing.empty()) {
      EXPECT_NO_THROW(reached_files(job.deck, job.name)) << test.name;
      eracm::run::run_once(job, folder);
      const double delay = eracm::measure::read_measures(folder / "measures.txt", job.name, {"delay_1"}).at("delay_1");
      EXPECT_NEAR(delay, 1e3 * 10e-15 * std::log(2.0), 0.005 * 6.93e-12) << test.name;
    } else {
      expect_names(error_of([&] { reached_files(job.deck, job.name); }), {test.name, test.missing, "does not exist"});
      EXPECT_THROW(eracm::run::run_once(job, folder), RunError) << test.name;
      EXPECT_NE(text_of(folder / "ngspice.log").find(fs::path(test.missing).filename().string()), std::string::npos)
          << test.name;
    }
  }
}

// ngspice itself crashes on the first two and loops on the third, so they are not run.
TEST(ReachedFiles, FileThatIncludesItselfFails) {
  const std::vector<std::pair<std::string, std::string>> loops = {
      {"itself", ".include " + (cases / "includes_itself.lib").string()},
      {"pair", ".include " + (cases / "loop_first.lib").string()},
      {"section", ".lib " + (cases / "section_loop.lib").string() + " typical"},
  };
  for (const auto& [name, line] : loops) {
    expect_names(error_of([&] { reached_files(rc_deck(line), name); }), {"job " + name, "includes itself"});
  }
  expect_names(error_of([&] { reached_files(rc_deck(loops[1].second), "pair"); }),
               {"loop_second.lib line 2", "loop_first.lib -> ", "loop_second.lib -> "});
}

TEST(ReachedFiles, GarbledOrMissingDirectiveFails) {
  const std::string corners = (cases / "corners.lib").string();
  const std::vector<std::pair<std::string, std::string>> garbled = {
      {".include", "names no file"},
      {".inc", "names no file"},
      {".lib " + corners + " fast", "has no section fast"},
      {".lib", "names neither a file nor a section"},
      {".lib typical", "section typical has no .endl"},
      {".endl", ".endl outside a .lib section"},
      {".include top.lib", "relative path"},
      {".include '" + corners, "quote is not closed"},
      {".include " + (cases / "nokit.pm").string(), "nokit.pm does not exist"},
      {".lib " + (cases / "nokit.lib").string() + " typical", "nokit.lib does not exist"},
  };
  for (const auto& [line, says] : garbled) {
    expect_names(error_of([&] { reached_files(rc_deck(line), "garbled"); }), {"job garbled", "the deck line 2", says});
  }
}

// CACHE KEY OF THE KIT'S NESTED FILES
// A copy of SG13G2's ngspice model folder, read through the device deck of sg13_lv_nmos: the PSP parameters lie in
// sg13g2_moslv_parm.lib, two files below cornerMOSlv.lib.
struct KitCopy {
  eracm::kit::Paths paths;
  fs::path models;
  Job job;
};

KitCopy kit_copy(const std::string& name) {
  const auto kit = eracm::kit::Paths::from_environment();
  KitCopy copy;
  copy.paths.pdk_root = scratch(name);
  copy.paths.flow_home = kit.flow_home;
  copy.models = copy.paths.pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models";
  fs::create_directories(copy.models.parent_path() / "osdi");
  fs::copy(kit.sg13g2_models().parent_path(), copy.models, fs::copy_options::recursive);
  fs::copy_file(kit.psp_osdi(), copy.models.parent_path() / "osdi" / kit.psp_osdi().filename());

  eracm::kit::Corner corner;
  corner.name = "typ";
  corner.kit = eracm::kit::Kit::sg13g2;
  eracm::kit::TestDevice device;
  device.card = "sg13_lv_nmos";
  device.kit = eracm::kit::Kit::sg13g2;
  device.length = 130e-9;
  device.width = 740e-9;
  const auto deck = eracm::kit::device_deck(copy.paths, corner, device);
  copy.job.name = "sg13_lv_nmos_op";
  copy.job.deck = "operating point of the copied kit\n" + deck.models + "\n" + deck.instance + "\n.end\n";
  copy.job.spiceinit = deck.spiceinit;
  copy.job.inputs = deck.inputs;
  copy.job.outputs = {"measures.txt"};
  return copy;
}

TEST(CacheKey, EditedNestedFileOfTheKitGivesANewKey) {
  const KitCopy copy = kit_copy("kit_edit");
  const auto names = names_of(reached_files(copy.job.deck, copy.job.name), copy.models);
  EXPECT_EQ(names.at(0), "cornerMOSlv.lib");
  for (const std::string nested : {"sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"}) {
    EXPECT_NE(std::find(names.begin(), names.end(), nested), names.end()) << nested;
  }
  for (const std::string apart : {"sg13g2_moshv_parm.lib", "cornerMOShv.lib", "sg13g2_hbt_mod.lib"}) {
    EXPECT_EQ(std::find(names.begin(), names.end(), apart), names.end()) << apart;
  }

  const std::string before = eracm::run::cache_key(copy.job, "v");
  const fs::path parameters = copy.models / "sg13g2_moslv_parm.lib";
  const std::string original = text_of(parameters);
  std::string edited = original;
  const std::size_t digit = edited.find_first_of("123456789", edited.find("\n+"));
  ASSERT_NE(digit, std::string::npos);
  edited[digit] = edited[digit] == '9' ? '8' : static_cast<char>(edited[digit] + 1);
  write(parameters, edited);
  EXPECT_NE(eracm::run::cache_key(copy.job, "v"), before);
  write(parameters, original);
  EXPECT_EQ(eracm::run::cache_key(copy.job, "v"), before);

  // A file of the folder that no line of the deck reaches leaves the key alone
  const fs::path apart = copy.models / "sg13g2_moshv_parm.lib";
  write(apart, text_of(apart) + "* edited\n");
  EXPECT_EQ(eracm::run::cache_key(copy.job, "v"), before);
}

TEST(CacheKey, MissingNestedFileOfTheKitFails) {
  const KitCopy copy = kit_copy("kit_missing");
  fs::remove(copy.models / "sg13g2_moslv_parm.lib");
  expect_names(error_of([&] { eracm::run::cache_key(copy.job, "v"); }),
               {"job sg13_lv_nmos_op", "sg13g2_moslv_mod.lib line 72", "sg13g2_moslv_parm.lib does not exist"});
}

TEST(CacheKey, FileThatIncludesItselfFails) {
  Job job = rc_job("looping", ".include " + (cases / "includes_itself.lib").string());
  job.inputs = {cases / "includes_itself.lib"};
  expect_names(error_of([&] { eracm::run::cache_key(job, "v"); }), {"job looping", "includes itself"});
}

// A nested edit must reach the pool: the run after it is not taken from the cache and gives the new delay.
TEST(Pool, EditedNestedFileRunsAgain) {
  const auto root = scratch("pool_nested");
  fs::copy(cases, root / "libraries", fs::copy_options::recursive);
  const Job job = rc_job("rc_nested", ".include " + (root / "libraries" / "top.lib").string());
  const auto delay_of = [&](const eracm::run::Result& result) {
    return eracm::measure::read_measures(result.folder / "measures.txt", job.name, {"delay_1"}).at("delay_1");
  };

  Pool pool(root / "build", 1);
  const auto first = pool.run({job});
  EXPECT_FALSE(first[0].cached);
  EXPECT_NEAR(delay_of(first[0]), 1e3 * 10e-15 * std::log(2.0), 0.005 * 6.93e-12);
  EXPECT_TRUE(pool.run({job})[0].cached);

  write(root / "libraries" / "values" / "typical.lib", ".param cvalue = 20f\n");
  const auto edited = pool.run({job});
  EXPECT_FALSE(edited[0].cached);
  EXPECT_NEAR(delay_of(edited[0]), 1e3 * 20e-15 * std::log(2.0), 0.005 * 13.86e-12);
  EXPECT_EQ(pool.simulations(), 2);
}

}  // namespace
