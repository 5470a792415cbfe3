#include "run/run.h"

#include "measure/measure.h"
#include "support.h"

#include <gtest/gtest.h>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <thread>

namespace {

namespace fs = std::filesystem;
using eracm::run::Job;
using eracm::run::Pool;
using eracm::run::RunError;
using run_test::error_of;
using run_test::expect_names;
using run_test::scratch;
using run_test::text_of;
using run_test::write;

const fs::path cases = fs::path(ERACM_SOURCE_DIR) / "tests/cases/run";

// An RC stage from the rc_delay case with its resistor set to ohms
Job rc_job(const std::string& name, double ohms = 1000) {
  std::string deck = text_of(cases / "rc_delay.sp");
  const std::string written = "r1 in out 1k";
  deck.replace(deck.find(written), written.size(), "r1 in out " + std::to_string(static_cast<int>(ohms)));
  Job job;
  job.name = name;
  job.deck = deck;
  job.outputs = {"measures.txt"};
  return job;
}

Job case_job(const std::string& name, const std::string& deck_case, const std::string& output = "measures.txt") {
  Job job;
  job.name = name;
  job.deck = text_of(cases / deck_case);
  job.outputs = {output};
  return job;
}

double delay_of(const eracm::run::Result& result, const std::string& deck) {
  return eracm::measure::read_measures(result.folder / "measures.txt", deck, {"delay_1"}).at("delay_1");
}

// Entries of cache/, temporary folders included
std::size_t cache_entries(const fs::path& root) {
  if (!fs::exists(root / "cache")) return 0;
  return static_cast<std::size_t>(std::distance(fs::directory_iterator(root / "cache"), fs::directory_iterator()));
}

// CACHE KEY
TEST(CacheKey, WholeVersionTextCounts) {
  const Job job = rc_job("rc_key");
  const std::string first = "******\n** ngspice-45 : Circuit level simulation program\n******\n";
  const std::string second = "******\n** ngspice-44 : Circuit level simulation program\n******\n";
  EXPECT_NE(eracm::run::cache_key(job, first), eracm::run::cache_key(job, second));
  EXPECT_EQ(eracm::run::cache_key(job, first), eracm::run::cache_key(job, first));
  EXPECT_EQ(eracm::run::cache_key(job, first).size(), 64u);
}

TEST(CacheKey, InstalledVersionIsWholeOutput) {
  const std::string version = eracm::run::ngspice_version();
  EXPECT_EQ(version.rfind("******\n", 0), 0u);
  EXPECT_NE(version.find("ngspice"), std::string::npos);
  EXPECT_GT(std::count(version.begin(), version.end(), '\n'), 2);
}

TEST(CacheKey, InputBytesCount) {
  const auto folder = scratch("key_input");
  Job job = rc_job("rc_input");
  job.inputs = {folder / "cards.lib"};
  write(folder / "cards.lib", ".model eracm_nmos_rvt eracm type=1 is=1e-7\n");
  const std::string before = eracm::run::cache_key(job, "v");
  write(folder / "cards.lib", ".model eracm_nmos_rvt eracm type=1 is=2e-7\n");
  const std::string after = eracm::run::cache_key(job, "v");
  EXPECT_NE(before, after);
  write(folder / "cards.lib", ".model eracm_nmos_rvt eracm type=1 is=1e-7\n");
  EXPECT_EQ(eracm::run::cache_key(job, "v"), before);
}

TEST(CacheKey, MissingInputFails) {
  Job job = rc_job("rc_missing_input");
  job.inputs = {scratch("key_missing") / "nokit.pm"};
  expect_names(error_of([&] { eracm::run::cache_key(job, "v"); }), {"rc_missing_input", "nokit.pm"});
}

TEST(CacheKey, FieldsStayApart) {
  Job left = rc_job("left");
  Job right = rc_job("right");
  left.deck = "ab";
  left.fallback = "";
  right.deck = "a";
  right.fallback = "b";
  EXPECT_NE(eracm::run::cache_key(left, "v"), eracm::run::cache_key(right, "v"));

  Job init = rc_job("init");
  const std::string plain = eracm::run::cache_key(init, "v");
  init.spiceinit = "osdi eracm.osdi\n";
  EXPECT_NE(eracm::run::cache_key(init, "v"), plain);

  // The name labels a job and is no part of what it computes
  EXPECT_EQ(eracm::run::cache_key(rc_job("one"), "v"), eracm::run::cache_key(rc_job("two"), "v"));
}

// POOL
TEST(Pool, WorkersZeroMeansCoreCount) {
  const auto root = scratch("workers");
  EXPECT_EQ(Pool(root, 0).workers(), static_cast<int>(std::max(1u, std::thread::hardware_concurrency())));
  EXPECT_EQ(Pool(root, 2).workers(), 2);
  EXPECT_THROW(Pool(root, -1), RunError);
}

// The 50 % delay of an RC stage driven by a 0.1 ps edge is RC ln 2 (6.931 ps for 1k and 10f)
TEST(Pool, RunsAndSecondRunIsCached) {
  const auto root = scratch("cached");
  Pool pool(root, 1);
  const auto first = pool.run({rc_job("rc_first")});
  ASSERT_EQ(first.size(), 1u);
  EXPECT_FALSE(first[0].cached);
  EXPECT_FALSE(first[0].retried);
  EXPECT_EQ(pool.simulations(), 1);
  EXPECT_NEAR(delay_of(first[0], "rc_first"), 1e3 * 10e-15 * std::log(2.0), 0.005 * 6.93e-12);
  EXPECT_TRUE(fs::exists(first[0].folder / "deck.sp"));
  EXPECT_TRUE(fs::exists(first[0].folder / "ngspice.log"));
  EXPECT_TRUE(fs::exists(first[0].folder / "checksums"));
  EXPECT_EQ(first[0].folder.parent_path(), fs::absolute(root / "cache"));

  const auto second = pool.run({rc_job("rc_first")});
  EXPECT_TRUE(second[0].cached);
  EXPECT_EQ(second[0].folder, first[0].folder);
  EXPECT_EQ(pool.simulations(), 1);

  // A new pool on the same folder finds the same cache
  Pool later(root, 1);
  EXPECT_TRUE(later.run({rc_job("rc_first")})[0].cached);
  EXPECT_EQ(later.simulations(), 0);
}

// ONE RUN OUTSIDE THE POOL
TEST(RunOnce, RunsInTheFolderAndCachesNothing) {
  const auto root = scratch("once");
  const fs::path folder = root / "bench";
  fs::create_directories(folder);
  write(folder / "stale.txt", "left from an earlier run\n");

  eracm::run::run_once(rc_job("rc_once"), folder);
  EXPECT_FALSE(fs::exists(folder / "stale.txt"));
  EXPECT_EQ(text_of(folder / "deck.sp"), rc_job("rc_once").deck);
  const double delay = eracm::measure::read_measures(folder / "measures.txt", "rc_once", {"delay_1"}).at("delay_1");
  EXPECT_NEAR(delay, 1e3 * 10e-15 * std::log(2.0), 0.005 * 6.93e-12);
  EXPECT_EQ(cache_entries(root), 0u);
}

TEST(RunOnce, FailingDeckOrMissingOutputFails) {
  const auto root = scratch("once_failing");
  auto fallback = case_job("rc_once_bad", "measure_fails.sp");
  fallback.fallback = rc_job("rc_once_good").deck;
  expect_names(error_of([&] { eracm::run::run_once(fallback, root / "bad"); }), {"rc_once_bad", "Error: measure"});

  auto missing = rc_job("rc_once_missing");
  missing.outputs = {"other.txt"};
  expect_names(error_of([&] { eracm::run::run_once(missing, root / "missing"); }),
               {"rc_once_missing", "output other.txt was not written"});
}

TEST(Pool, RunFolderHoldsTheDeckAndOwnHome) {
  const auto root = scratch("home");
  const fs::path folder = fs::absolute(root / "run" / "0");
  fs::create_directories(folder);
  write(folder / "measures.txt", "level = 5\n");
  write(folder / "stale.txt", "left from an earlier run\n");

  Pool pool(root, 1);
  const auto result = pool.run({case_job("home", "home.sp")});
  EXPECT_FALSE(fs::exists(folder / "stale.txt"));
  EXPECT_DOUBLE_EQ(eracm::measure::read_measures(result[0].folder / "measures.txt", "home", {"level"}).at("level"), 1);
  EXPECT_EQ(text_of(folder / "deck.sp"), text_of(cases / "home.sp"));
  EXPECT_EQ(text_of(folder / ".spiceinit"), "set num_threads=1\n");
  const std::string log = text_of(result[0].folder / "ngspice.log");
  EXPECT_NE(log.find(folder.string() + "\n"), std::string::npos) << log;
}

TEST(Pool, TableOutputMatchesHandCalculation) {
  const auto root = scratch("table");
  Pool pool(root, 1);
  const auto result = pool.run({case_job("divider", "divider_table.sp", "table.txt")});
  const auto table = eracm::measure::read_table(result[0].folder / "table.txt", "divider", {"v-sweep", "v(out)", "i(v1)"});
  ASSERT_EQ(table.at("v-sweep").size(), 5u);
  for (std::size_t row = 0; row < 5; ++row) {
    const double input = table.at("v-sweep")[row];
    EXPECT_NEAR(table.at("v(out)")[row], input / 2, 1e-12);
    EXPECT_NEAR(table.at("i(v1)")[row], -input / 2000, 1e-15);
  }
}

TEST(Pool, FailingDeckNamesItAndCachesNothing) {
  const auto root = scratch("failing");
  Pool pool(root, 1);
  const auto message = error_of([&] { pool.run({case_job("rc_bad_trigger", "measure_fails.sp")}); });
  expect_names(message, {"rc_bad_trigger", (fs::absolute(root / "run" / "0") / "deck.sp").string(), "Error: measure"});
  EXPECT_EQ(cache_entries(root), 0u);
  EXPECT_EQ(pool.retries(), 0);
  EXPECT_TRUE(fs::exists(root / "run" / "0" / "deck.sp"));
}

TEST(Pool, FallbackCountsOneRetry) {
  const auto root = scratch("fallback");
  Pool pool(root, 1);
  Job job = case_job("rc_with_fallback", "measure_fails.sp");
  job.fallback = rc_job("unused").deck;
  const auto result = pool.run({job});
  EXPECT_TRUE(result[0].retried);
  EXPECT_EQ(pool.retries(), 1);
  EXPECT_EQ(pool.simulations(), 2);
  EXPECT_NEAR(delay_of(result[0], "rc_with_fallback"), 6.9315e-12, 0.005 * 6.93e-12);
  EXPECT_EQ(text_of(result[0].folder / "deck.sp"), job.fallback);
}

TEST(Pool, FailingFallbackFails) {
  const auto root = scratch("fallback_fails");
  Pool pool(root, 1);
  Job job = case_job("rc_twice_bad", "measure_fails.sp");
  job.fallback = text_of(cases / "no_output.sp");
  const auto message = error_of([&] { pool.run({job}); });
  expect_names(message, {"rc_twice_bad", "first deck", "fallback", "measures.txt"});
  EXPECT_EQ(pool.retries(), 1);
  EXPECT_EQ(cache_entries(root), 0u);
}

TEST(Pool, MissingOutputFails) {
  const auto root = scratch("missing_output");
  Pool pool(root, 1);
  const auto message = error_of([&] { pool.run({case_job("rc_other_file", "no_output.sp")}); });
  expect_names(message, {"rc_other_file", "measures.txt", "not written"});
  EXPECT_EQ(cache_entries(root), 0u);
}

TEST(Pool, CorruptedCacheRunsAgain) {
  const auto root = scratch("corrupted");
  Pool pool(root, 1);
  const auto first = pool.run({rc_job("rc_corrupt")});
  const std::string good = text_of(first[0].folder / "measures.txt");
  write(first[0].folder / "measures.txt", "delay_1 = 1e-12\n");

  const auto second = pool.run({rc_job("rc_corrupt")});
  EXPECT_FALSE(second[0].cached);
  EXPECT_EQ(pool.simulations(), 2);
  EXPECT_EQ(text_of(second[0].folder / "measures.txt"), good);

  // A lost checksum file counts as corrupt too
  fs::remove(second[0].folder / "checksums");
  EXPECT_FALSE(pool.run({rc_job("rc_corrupt")})[0].cached);
  EXPECT_EQ(pool.simulations(), 3);
}

TEST(Pool, DuplicateKeysRunOnce) {
  const auto root = scratch("duplicates");
  Pool pool(root, 2);
  const auto results = pool.run({rc_job("rc_a"), rc_job("rc_b"), rc_job("rc_a")});
  ASSERT_EQ(results.size(), 3u);
  EXPECT_EQ(pool.simulations(), 1);
  EXPECT_EQ(results[0].folder, results[1].folder);
  EXPECT_EQ(results[1].folder, results[2].folder);
}

// Three resistances in the order 3k, 1k, 2k, so a result given back out of order shows
TEST(Pool, ResultsInJobOrderWithTwoWorkers) {
  const auto root = scratch("order");
  Pool pool(root, 2);
  const std::vector<double> ohms = {3000, 1000, 2000};
  std::vector<Job> jobs;
  for (double value : ohms) jobs.push_back(rc_job("rc_" + std::to_string(static_cast<int>(value)), value));
  const auto results = pool.run(jobs);
  EXPECT_EQ(pool.simulations(), 3);
  for (std::size_t index = 0; index < ohms.size(); ++index) {
    const double expected = ohms[index] * 10e-15 * std::log(2.0);
    EXPECT_NEAR(delay_of(results[index], jobs[index].name), expected, 0.005 * expected) << jobs[index].name;
  }
}

// RUN FOLDER LOCK
// A run folder held by another process is passed over: with run/0 locked, the one worker runs in run/1.
TEST(Pool, HeldRunFolderIsPassedOver) {
  const auto root = scratch("held");
  fs::create_directories(root / "run");
  const int holder = open((root / "run" / "0.lock").c_str(), O_RDWR | O_CREAT, 0644);
  ASSERT_GE(holder, 0);
  ASSERT_EQ(flock(holder, LOCK_EX | LOCK_NB), 0);

  Pool pool(root, 1);
  const auto result = pool.run({rc_job("rc_held")});
  EXPECT_NEAR(delay_of(result[0], "rc_held"), 1e3 * 10e-15 * std::log(2.0), 0.005 * 6.93e-12);
  EXPECT_FALSE(fs::exists(root / "run" / "0" / "deck.sp"));
  EXPECT_EQ(text_of(root / "run" / "1" / "deck.sp"), rc_job("rc_held").deck);
  close(holder);

  // Released, the folder is taken again
  Pool later(root, 1);
  later.run({rc_job("rc_released", 2000)});
  EXPECT_EQ(text_of(root / "run" / "0" / "deck.sp"), rc_job("rc_released", 2000).deck);
}

// One worker tries run_folder_candidates folders: with all but the last held it runs in the last, with every one
// held the run fails and names the folder.
TEST(Pool, EveryRunFolderHeldFails) {
  const auto root = scratch("all_held");
  fs::create_directories(root / "run");
  std::vector<int> holders;
  for (int index = 0; index + 1 < eracm::run::run_folder_candidates; ++index) {
    holders.push_back(open((root / "run" / (std::to_string(index) + ".lock")).c_str(), O_RDWR | O_CREAT, 0644));
    ASSERT_EQ(flock(holders.back(), LOCK_EX | LOCK_NB), 0);
  }
  const std::string last = std::to_string(eracm::run::run_folder_candidates - 1);
  Pool pool(root, 1);
  pool.run({rc_job("rc_last_folder")});
  EXPECT_EQ(text_of(root / "run" / last / "deck.sp"), rc_job("rc_last_folder").deck);

  holders.push_back(open((root / "run" / (last + ".lock")).c_str(), O_RDWR | O_CREAT, 0644));
  ASSERT_EQ(flock(holders.back(), LOCK_EX | LOCK_NB), 0);
  expect_names(error_of([&] { Pool(root, 1).run({rc_job("rc_no_folder", 2000)}); }), {"run", "held by another process"});
  for (int holder : holders) close(holder);
}

// Two pools on one build folder at once, as two eracm processes would be, each keep their own results.
TEST(Pool, TwoPoolsOnOneFolderKeepTheirResults) {
  const auto root = scratch("shared");
  std::vector<Job> first, second;
  for (int index = 1; index <= 4; ++index) {
    first.push_back(rc_job("rc_first_" + std::to_string(index), 1000.0 * index));
    second.push_back(rc_job("rc_second_" + std::to_string(index), 1000.0 * index + 500));
  }
  std::vector<eracm::run::Result> first_results, second_results;
  std::thread other([&] { second_results = Pool(root, 2).run(second); });
  first_results = Pool(root, 2).run(first);
  other.join();

  for (int index = 0; index < 4; ++index) {
    const double ohms = 1000.0 * (index + 1);
    EXPECT_NEAR(delay_of(first_results[index], first[index].name), ohms * 10e-15 * std::log(2.0), 0.005 * ohms * 6.93e-15);
    EXPECT_NEAR(delay_of(second_results[index], second[index].name), (ohms + 500) * 10e-15 * std::log(2.0),
                0.005 * (ohms + 500) * 6.93e-15);
  }
}

TEST(Pool, NoNewJobAfterAFailure) {
  const auto root = scratch("stop");
  Pool pool(root, 1);
  const std::vector<Job> jobs = {case_job("rc_stop_bad", "measure_fails.sp"), rc_job("rc_stop_1k", 1000),
                                 rc_job("rc_stop_2k", 2000)};
  expect_names(error_of([&] { pool.run(jobs); }), {"rc_stop_bad"});
  EXPECT_EQ(pool.simulations(), 1);
}

TEST(Pool, BadJobsFail) {
  const auto root = scratch("bad_jobs");
  Pool pool(root, 1);
  Job no_outputs = rc_job("rc_no_outputs");
  no_outputs.outputs.clear();
  expect_names(error_of([&] { pool.run({no_outputs}); }), {"rc_no_outputs"});
  Job reserved = rc_job("rc_reserved");
  reserved.outputs = {"deck.sp"};
  expect_names(error_of([&] { pool.run({reserved}); }), {"rc_reserved", "deck.sp"});
  expect_names(error_of([&] { pool.run({rc_job("rc_same", 1000), rc_job("rc_same", 2000)}); }), {"rc_same"});
  Job missing = rc_job("rc_absent_input");
  missing.inputs = {root / "nokit.osdi"};
  expect_names(error_of([&] { pool.run({missing}); }), {"rc_absent_input", "nokit.osdi"});
  EXPECT_EQ(pool.simulations(), 0);
}

// Three jobs give steps at 33, 66 and 100 %, each one line
TEST(Pool, ProgressLineEveryFivePercent) {
  const auto root = scratch("progress");
  Pool pool(root, 1);
  const std::vector<Job> jobs = {rc_job("rc_p1", 1000), rc_job("rc_p2", 2000), rc_job("rc_p3", 3000)};
  testing::internal::CaptureStderr();
  pool.run(jobs);
  const std::string first = testing::internal::GetCapturedStderr();
  EXPECT_EQ(std::count(first.begin(), first.end(), '\n'), 3) << first;
  EXPECT_NE(first.find(" 30 % (1 of 3 done, 0 cached, 0 retried)"), std::string::npos) << first;
  EXPECT_NE(first.find("100 % (3 of 3 done, 0 cached, 0 retried)"), std::string::npos) << first;

  testing::internal::CaptureStderr();
  pool.run(jobs);
  const std::string second = testing::internal::GetCapturedStderr();
  EXPECT_NE(second.find("100 % (3 of 3 done, 3 cached, 0 retried)"), std::string::npos) << second;
}

TEST(Pool, MissingNgspiceFails) {
  const auto root = scratch("no_ngspice");
  const std::string saved = std::getenv("PATH") ? std::getenv("PATH") : "";
  setenv("PATH", (root / "empty").c_str(), 1);
  std::string message;
  try {
    Pool(root, 1).run({rc_job("rc_no_tool")});
  } catch (const RunError& error) {
    message = error.what();
  }
  setenv("PATH", saved.c_str(), 1);
  EXPECT_NE(message.find("ngspice"), std::string::npos) << message;
  EXPECT_EQ(cache_entries(root), 0u);
}

// PENDING JOBS
TEST(Pending, ShellLinesThenRunTakesTheResults) {
  const auto root = scratch("pending");
  Pool pool(root, 1);
  const std::vector<Job> jobs = {rc_job("rc_far_1k", 1000), rc_job("rc_far_2k", 2000), rc_job("rc_far_again", 1000)};
  const auto lines = pool.pending(jobs);
  ASSERT_EQ(lines.size(), 2u);
  for (const auto& line : lines) {
    EXPECT_EQ(line.rfind("cd " + fs::absolute(root / "jobs").string() + "/", 0), 0u) << line;
    EXPECT_NE(line.find(" && ngspice -b deck.sp > ngspice.log 2>&1"), std::string::npos) << line;
  }

  // A second listing keeps the prepared folders as they are
  EXPECT_EQ(pool.pending(jobs), lines);
  for (const auto& line : lines) ASSERT_EQ(std::system(line.c_str()), 0) << line;

  const auto results = pool.run(jobs);
  EXPECT_EQ(pool.simulations(), 0);
  EXPECT_TRUE(results[0].cached);
  EXPECT_NEAR(delay_of(results[1], "rc_far_2k"), 2e3 * 10e-15 * std::log(2.0), 0.005 * 13.9e-12);
  EXPECT_TRUE(fs::is_empty(root / "jobs"));
  EXPECT_TRUE(pool.pending(jobs).empty());
}

TEST(Pending, PreparedFolderHoldsDeckAndInit) {
  const auto root = scratch("pending_folder");
  Pool pool(root, 1);
  Job job = rc_job("rc_prepared");
  job.spiceinit = "osdi nokit.osdi";
  const auto lines = pool.pending({job});
  ASSERT_EQ(lines.size(), 1u);
  const fs::path folder = fs::absolute(root / "jobs" / eracm::run::cache_key(job, eracm::run::ngspice_version()));
  EXPECT_EQ(text_of(folder / "deck.sp"), job.deck);
  EXPECT_EQ(text_of(folder / ".spiceinit"), "osdi nokit.osdi\nset num_threads=1\n");
  EXPECT_EQ(std::distance(fs::directory_iterator(folder), fs::directory_iterator()), 2);
}

TEST(Pending, FailedOutsideRunIsSimulatedAgain) {
  const auto root = scratch("pending_failed");
  Pool pool(root, 1);
  Job job = case_job("rc_outside_bad", "measure_fails.sp");
  job.fallback = rc_job("unused").deck;
  const auto lines = pool.pending({job});
  ASSERT_EQ(lines.size(), 1u);
  ASSERT_EQ(std::system(lines[0].c_str()), 0);

  const auto results = pool.run({job});
  EXPECT_FALSE(results[0].cached);
  EXPECT_TRUE(results[0].retried);
  EXPECT_EQ(pool.simulations(), 2);
}

}  // namespace
