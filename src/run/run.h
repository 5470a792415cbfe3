#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace eracm::run {

// A run that failed, after its one retry where it has one. The message names the deck and what failed.
struct RunError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Job {
  std::string name;                            // unique; names the deck in errors and in `eracm jobs`
  std::string deck;                            // expanded deck text
  std::string fallback;                        // optional: a second deck text, run once if the first fails
  std::string spiceinit;                       // .spiceinit text (osdi lines), written beside the deck
  std::vector<std::filesystem::path> inputs;   // every file the deck loads; their bytes go into the key
  std::vector<std::string> outputs;            // files the deck writes in its run folder, e.g. measures.txt
};

struct Result {
  std::filesystem::path folder;  // build/cache/<key>/, holding the outputs and ngspice.log
  bool cached = false;           // no simulation ran
  bool retried = false;          // the fallback deck gave this result
};

// The whole output of `ngspice --version`, read once. Its first line is the same in every release.
std::string ngspice_version();

// Every file that ngspice reads for a deck's text through .include and .lib, followed to the end, in the order first
// reached and each once. Like ngspice, it reads every .include line of a file it reads but follows a .lib line only
// in the section taken. A relative path is taken from the folder of the file that names it, and in the deck's own
// text it fails. A missing file, a file that includes itself, a section that is not there and an unreadable
// directive fail, naming the deck and the line.
std::vector<std::filesystem::path> reached_files(const std::string& deck_text, const std::string& deck);

// SHA-256 over the deck text, the .spiceinit text, the fallback text, the version text and the bytes of every input
// and of every other file that the deck or its fallback reaches.
std::string cache_key(const Job& job, const std::string& version_text);

// One run of job.deck in folder, outside any pool and its cache: the folder is emptied, then keeps the deck, its
// .spiceinit, the log and the outputs. A run that fails throws RunError naming the deck; the fallback is not tried.
void run_once(const Job& job, const std::filesystem::path& folder);

// Runs another tool of the machine (sta, yosys) in folder, both outputs into log, with the variables of settings
// added to the environment. Returns the exit status; a tool that cannot start or that a signal stops throws.
int run_tool(const std::vector<std::string>& command, const std::filesystem::path& folder,
             const std::filesystem::path& log, const std::map<std::string, std::string>& settings = {});

// Run folders a worker tries, worker + k x workers for k below this count, before the run fails.
constexpr int run_folder_candidates = 256;

class Pool {
 public:
  // build_root holds run/<worker>/ and cache/<key>/. workers 0 means the core count.
  Pool(std::filesystem::path build_root, int workers);

  // Runs what is not cached, each worker in its own folder with one ngspice at a time (num_threads=1).
  // Throws RunError naming the first deck that failed twice (or once, without a fallback); a failed run is
  // never cached. Results come back in the order of the jobs.
  std::vector<Result> run(const std::vector<Job>& jobs);

  // One shell line a job that is not cached: `cd FOLDER && ngspice -b deck.sp`. The folder is prepared with the deck,
  // .spiceinit and nothing else, and a later run() takes its outputs into the cache when the log is clean.
  std::vector<std::string> pending(const std::vector<Job>& jobs);

  int workers() const { return workers_; }
  int simulations() const { return simulations_; }  // runs started by this pool, retries included
  int retries() const { return retries_; }

 private:
  std::filesystem::path root_;
  int workers_ = 1;
  int simulations_ = 0;
  int retries_ = 0;
};

}  // namespace eracm::run
