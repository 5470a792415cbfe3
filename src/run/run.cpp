#include "run/run.h"

#include "measure/measure.h"

#include <fcntl.h>
#include <openssl/evp.h>
#include <spawn.h>
#include <sys/file.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <map>
#include <memory>
#include <mutex>
#include <optional>
#include <set>
#include <sstream>
#include <thread>

extern char** environ;

namespace eracm::run {

namespace fs = std::filesystem;

namespace {

const char* const checksum_file = "checksums";

// HASHING
class Sha256 {
 public:
  Sha256() : context_(EVP_MD_CTX_new(), EVP_MD_CTX_free) {
    if (!context_ || EVP_DigestInit_ex(context_.get(), EVP_sha256(), nullptr) != 1) {
      throw RunError("SHA-256 is not available from OpenSSL");
    }
  }

  void add(const void* data, std::size_t size) {
    if (EVP_DigestUpdate(context_.get(), data, size) != 1) throw RunError("SHA-256 update failed");
  }

  // A label and a length before every field, so that no two field lists hash the same bytes
  void field(const std::string& label, const std::string& bytes) {
    add(label.data(), label.size());
    add("\0", 1);
    unsigned char length[8];
    std::uint64_t size = bytes.size();
    for (int i = 7; i >= 0; --i, size >>= 8) length[i] = static_cast<unsigned char>(size & 0xff);
    add(length, sizeof length);
    add(bytes.data(), bytes.size());
  }

  std::string hex() {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int size = 0;
    if (EVP_DigestFinal_ex(context_.get(), digest, &size) != 1) throw RunError("SHA-256 final failed");
    static const char digits[] = "0123456789abcdef";
    std::string text;
    for (unsigned int i = 0; i < size; ++i) {
      text += digits[digest[i] >> 4];
      text += digits[digest[i] & 0xf];
    }
    return text;
  }

 private:
  std::unique_ptr<EVP_MD_CTX, decltype(&EVP_MD_CTX_free)> context_;
};

std::string read_bytes(const fs::path& path) {
  std::ifstream stream(path, std::ios::binary);
  if (!stream) throw RunError("cannot read " + path.string());
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

std::string file_hash(const fs::path& path) {
  Sha256 hash;
  const std::string bytes = read_bytes(path);
  hash.add(bytes.data(), bytes.size());
  return hash.hex();
}

void write_bytes(const fs::path& path, const std::string& bytes) {
  std::ofstream stream(path, std::ios::binary | std::ios::trunc);
  stream << bytes;
  if (!stream.flush()) throw RunError("cannot write " + path.string());
}

std::string spiceinit_text(const Job& job) {
  std::string text = job.spiceinit;
  if (!text.empty() && text.back() != '\n') text += '\n';
  return text + "set num_threads=1\n";
}

std::string last_line(const std::string& text) {
  std::istringstream stream(text);
  std::string line;
  std::string last;
  while (std::getline(stream, line)) {
    if (line.find_first_not_of(" \t\r") != std::string::npos) last = line;
  }
  return last;
}

// JOB CHECKS
void check_jobs(const std::vector<Job>& jobs, const std::vector<std::string>& keys) {
  static const std::set<std::string> reserved = {"deck.sp", "ngspice.log", ".spiceinit", checksum_file};
  std::map<std::string, std::string> key_of_name;
  for (std::size_t index = 0; index < jobs.size(); ++index) {
    const Job& job = jobs[index];
    if (job.name.empty()) throw RunError("job " + std::to_string(index) + " has no name");
    if (job.deck.empty()) throw RunError("job " + job.name + " has no deck text");
    if (job.outputs.empty()) throw RunError("job " + job.name + " lists no output file");
    for (const auto& output : job.outputs) {
      if (output.empty() || output.find('/') != std::string::npos || output == "." || output == ".." ||
          reserved.count(output)) {
        throw RunError("job " + job.name + ": output \"" + output + "\" is not a plain file name of its own");
      }
    }
    const auto placed = key_of_name.emplace(job.name, keys[index]);
    if (!placed.second && placed.first->second != keys[index]) {
      throw RunError("job name " + job.name + " is given to two different decks");
    }
  }
}

// CACHE FOLDERS
// A cache folder holds the outputs, deck.sp, ngspice.log and `checksums` (sha256sum layout, outputs only)
bool cache_valid(const fs::path& folder, const Job& job) {
  std::error_code status;
  if (!fs::is_directory(folder, status)) return false;
  std::ifstream stream(folder / checksum_file);
  if (!stream) return false;

  std::map<std::string, std::string> sums;
  std::string line;
  while (std::getline(stream, line)) {
    const auto split = line.find("  ");
    if (split != 64) return false;
    sums[line.substr(split + 2)] = line.substr(0, split);
  }
  for (const auto& output : job.outputs) {
    const auto found = sums.find(output);
    if (found == sums.end()) return false;
    if (!fs::is_regular_file(folder / output, status)) return false;
    if (file_hash(folder / output) != found->second) return false;
  }
  return true;
}

// Copies a finished run into cache/<key>/ through a temporary folder and a rename
fs::path install(const fs::path& root, const std::string& key, const std::string& tag, const fs::path& source,
                 const Job& job) {
  const fs::path cache = root / "cache";
  const fs::path temporary = cache / (key + ".tmp-" + tag);
  const fs::path final_folder = cache / key;
  fs::remove_all(temporary);
  fs::create_directories(temporary);

  std::string sums;
  for (const auto& output : job.outputs) {
    fs::copy_file(source / output, temporary / output, fs::copy_options::overwrite_existing);
    sums += file_hash(temporary / output) + "  " + output + "\n";
  }
  fs::copy_file(source / "deck.sp", temporary / "deck.sp", fs::copy_options::overwrite_existing);
  fs::copy_file(source / "ngspice.log", temporary / "ngspice.log", fs::copy_options::overwrite_existing);
  write_bytes(temporary / checksum_file, sums);

  std::error_code status;
  fs::rename(temporary, final_folder, status);
  if (status) {
    if (cache_valid(final_folder, job)) {
      fs::remove_all(temporary);
      return final_folder;
    }
    fs::remove_all(final_folder);
    fs::rename(temporary, final_folder);
  }
  return final_folder;
}

// NGSPICE
std::vector<std::string> environment_with_home(const fs::path& home) {
  std::vector<std::string> variables;
  for (char** entry = environ; entry != nullptr && *entry != nullptr; ++entry) {
    if (std::strncmp(*entry, "HOME=", 5) != 0) variables.emplace_back(*entry);
  }
  variables.push_back("HOME=" + home.string());
  return variables;
}

// Runs program with its arguments in folder, standard input from /dev/null and both outputs into log (relative
// to folder). Returns the exit status, or -1 with failure set when it could not start or was stopped by a signal.
int spawn(const std::vector<std::string>& command, const fs::path& folder, const fs::path& log,
          const std::vector<std::string>& variables, std::string& failure) {
  std::vector<std::string> texts = variables;
  std::vector<char*> environment;
  for (auto& variable : texts) environment.push_back(variable.data());
  environment.push_back(nullptr);
  std::vector<std::string> words = command;
  std::vector<char*> arguments;
  for (auto& word : words) arguments.push_back(word.data());
  arguments.push_back(nullptr);

  posix_spawn_file_actions_t actions;
  posix_spawn_file_actions_init(&actions);
  posix_spawn_file_actions_addchdir_np(&actions, folder.c_str());
  posix_spawn_file_actions_addopen(&actions, 0, "/dev/null", O_RDONLY, 0);
  posix_spawn_file_actions_addopen(&actions, 1, log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
  posix_spawn_file_actions_adddup2(&actions, 1, 2);

  pid_t child = 0;
  const int started = posix_spawnp(&child, arguments.front(), &actions, nullptr, arguments.data(), environment.data());
  posix_spawn_file_actions_destroy(&actions);
  if (started != 0) {
    failure = "cannot start " + command.front() + ": " + std::strerror(started);
    return -1;
  }

  int status = 0;
  while (waitpid(child, &status, 0) < 0) {
    if (errno != EINTR) {
      failure = "cannot wait for " + command.front() + ": " + std::strerror(errno);
      return -1;
    }
  }
  if (WIFEXITED(status)) return WEXITSTATUS(status);
  failure = command.front() + " stopped by signal " + std::to_string(WTERMSIG(status));
  return -1;
}

// Runs `ngspice -b deck.sp > ngspice.log 2>&1` in folder with HOME set to it; returns the exit status
int spawn_ngspice(const fs::path& folder, std::string& failure) {
  return spawn({"ngspice", "-b", "deck.sp"}, folder, "ngspice.log", environment_with_home(folder), failure);
}

struct Attempt {
  bool passed = false;
  std::string reason;
};

// RUN FOLDER LOCK
// Processes that share a build folder never share a run folder: each worker holds a lock beside the folder it
// uses and passes over the folders that another process holds.

class FolderLock {
 public:
  FolderLock() = default;
  FolderLock(const FolderLock&) = delete;
  FolderLock& operator=(const FolderLock&) = delete;
  ~FolderLock() {
    if (descriptor_ >= 0) close(descriptor_);
  }

  bool take(const fs::path& file) {
    const int descriptor = open(file.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
    if (descriptor < 0) throw RunError(file.string() + ": cannot open the run folder lock");
    if (flock(descriptor, LOCK_EX | LOCK_NB) != 0) {
      const int reason = errno;
      close(descriptor);
      if (reason == EWOULDBLOCK) return false;
      throw RunError(file.string() + ": cannot lock the run folder");
    }
    descriptor_ = descriptor;
    return true;
  }

 private:
  int descriptor_ = -1;
};

// The first free run folder of worker, trying worker, worker + stride, and so on.
fs::path claim_folder(const fs::path& root, int worker, int stride, FolderLock& lock) {
  fs::create_directories(root / "run");
  for (int attempt = 0; attempt < run_folder_candidates; ++attempt) {
    const std::string name = std::to_string(worker + attempt * stride);
    if (lock.take(root / "run" / (name + ".lock"))) return root / "run" / name;
  }
  throw RunError((root / "run").string() + ": every one of " + std::to_string(run_folder_candidates) +
                 " run folders of worker " + std::to_string(worker) + " is held by another process");
}

Attempt simulate(const fs::path& folder, const Job& job, const std::string& deck_text) {
  fs::remove_all(folder);
  fs::create_directories(folder);
  write_bytes(folder / "deck.sp", deck_text);
  write_bytes(folder / ".spiceinit", spiceinit_text(job));

  Attempt attempt;
  std::string start_failure;
  const int status = spawn_ngspice(folder, start_failure);
  if (status < 0) {
    attempt.reason = start_failure;
    return attempt;
  }

  std::error_code exists_status;
  const std::string log = fs::exists(folder / "ngspice.log", exists_status) ? read_bytes(folder / "ngspice.log") : "";
  try {
    measure::scan_log(log, job.name);
  } catch (const measure::MeasureError& error) {
    attempt.reason = error.what();
    return attempt;
  }
  if (status != 0) {
    attempt.reason = "ngspice exited with status " + std::to_string(status);
    const std::string line = last_line(log);
    if (!line.empty()) attempt.reason += ", log ends with: " + line;
    return attempt;
  }
  for (const auto& output : job.outputs) {
    if (!fs::is_regular_file(folder / output, exists_status)) {
      attempt.reason = "output " + output + " was not written";
      return attempt;
    }
  }
  attempt.passed = true;
  return attempt;
}

// PROGRESS
class Progress {
 public:
  explicit Progress(std::size_t total) : total_(total) {}

  void count(bool cached, bool retried) {
    ++done_;
    cached_ += cached;
    retried_ += retried;
    const int step = static_cast<int>(done_ * 20 / total_);
    if (step > printed_) {
      printed_ = step;
      std::fprintf(stderr, "eracm run: %3d %% (%zu of %zu done, %zu cached, %zu retried)\n", step * 5, done_, total_,
                   cached_, retried_);
    }
  }

 private:
  std::size_t total_;
  std::size_t done_ = 0;
  std::size_t cached_ = 0;
  std::size_t retried_ = 0;
  int printed_ = 0;
};

std::string shell_word(const std::string& text) {
  const bool plain = std::all_of(text.begin(), text.end(), [](char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '/' || c == '.' || c == '_' || c == '-';
  });
  if (plain && !text.empty()) return text;
  std::string quoted = "'";
  for (char c : text) quoted += (c == '\'') ? std::string("'\\''") : std::string(1, c);
  return quoted + "'";
}

}  // namespace

// VERSION AND KEY
std::string ngspice_version() {
  static std::mutex mutex;
  static std::string text;
  std::lock_guard<std::mutex> lock(mutex);
  if (!text.empty()) return text;

  FILE* pipe = popen("ngspice --version 2>/dev/null", "r");
  if (pipe == nullptr) throw RunError("cannot run ngspice --version");
  std::string output;
  char buffer[4096];
  std::size_t count = 0;
  while ((count = std::fread(buffer, 1, sizeof buffer, pipe)) > 0) output.append(buffer, count);
  const int status = pclose(pipe);
  if (status != 0) throw RunError("ngspice --version failed with status " + std::to_string(status));
  if (output.empty()) throw RunError("ngspice --version printed nothing");
  text = output;
  return text;
}

std::string cache_key(const Job& job, const std::string& version_text) {
  Sha256 hash;
  hash.field("deck", job.deck);
  hash.field("fallback", job.fallback);
  hash.field("spiceinit", job.spiceinit);
  std::vector<fs::path> files;
  std::set<std::string> listed;
  for (const auto& input : job.inputs) {
    std::error_code status;
    if (!fs::is_regular_file(input, status)) {
      throw RunError("job " + job.name + ": input file " + input.string() + " does not exist");
    }
    files.push_back(input);
    listed.insert(fs::weakly_canonical(input).string());
  }

  // NESTED MODEL FILES
  // The PSP parameters of SG13G2 lie two files below the library that a deck names, so what the deck reaches
  // counts as its inputs do. A deck whose files are all inputs keeps the key that it had without this walk.
  for (const std::string* text : {&job.deck, &job.fallback}) {
    for (const auto& reached : reached_files(*text, job.name)) {
      if (listed.insert(fs::weakly_canonical(reached).string()).second) files.push_back(reached);
    }
  }

  hash.field("inputs", std::to_string(files.size()));
  for (const auto& file : files) {
    hash.field("input name", file.string());
    hash.field("input bytes", read_bytes(file));
  }
  hash.field("outputs", std::to_string(job.outputs.size()));
  for (const auto& output : job.outputs) hash.field("output name", output);
  hash.field("version", version_text);
  return hash.hex();
}

// POOL
Pool::Pool(std::filesystem::path build_root, int workers) : root_(fs::absolute(std::move(build_root))) {
  if (workers < 0) throw RunError("worker count " + std::to_string(workers) + " is negative");
  workers_ = workers == 0 ? static_cast<int>(std::max(1u, std::thread::hardware_concurrency())) : workers;
}

std::vector<Result> Pool::run(const std::vector<Job>& jobs) {
  if (jobs.empty()) return {};
  const std::string version = ngspice_version();

  std::vector<std::string> keys;
  for (const auto& job : jobs) keys.push_back(cache_key(job, version));
  check_jobs(jobs, keys);

  // One slot a distinct key, taken by its first job
  std::vector<std::size_t> slot_of(jobs.size());
  std::vector<std::size_t> first_job;
  std::map<std::string, std::size_t> slot_of_key;
  for (std::size_t index = 0; index < jobs.size(); ++index) {
    const auto placed = slot_of_key.emplace(keys[index], first_job.size());
    if (placed.second) first_job.push_back(index);
    slot_of[index] = placed.first->second;
  }

  std::vector<std::optional<Result>> results(first_job.size());
  Progress progress(first_job.size());
  std::mutex mutex;

  // Cached and prepared results
  std::vector<std::size_t> queue;
  for (std::size_t slot = 0; slot < first_job.size(); ++slot) {
    const Job& job = jobs[first_job[slot]];
    const std::string& key = keys[first_job[slot]];
    const fs::path folder = root_ / "cache" / key;
    if (cache_valid(folder, job)) {
      results[slot] = Result{folder, true, false};
      progress.count(true, false);
      continue;
    }
    fs::remove_all(folder);

    // A folder from pending() whose run ended cleanly outside this process
    const fs::path prepared = root_ / "jobs" / key;
    std::error_code status;
    bool taken = false;
    if (fs::is_directory(prepared, status) && fs::is_regular_file(prepared / "ngspice.log", status) &&
        fs::is_regular_file(prepared / "deck.sp", status) && read_bytes(prepared / "deck.sp") == job.deck) {
      bool clean = true;
      try {
        measure::scan_log(read_bytes(prepared / "ngspice.log"), job.name);
      } catch (const measure::MeasureError&) {
        clean = false;
      }
      for (const auto& output : job.outputs) clean = clean && fs::is_regular_file(prepared / output, status);
      if (clean) {
        results[slot] = Result{install(root_, key, "prepared", prepared, job), true, false};
        fs::remove_all(prepared);
        progress.count(true, false);
        taken = true;
      }
    }
    if (!taken) queue.push_back(slot);
  }

  // Workers
  std::size_t next = 0;
  std::optional<std::string> failure;
  const int count = static_cast<int>(std::min<std::size_t>(static_cast<std::size_t>(workers_), queue.size()));
  const auto work = [&](int worker) {
    FolderLock folder_lock;
    fs::path folder;
    try {
      folder = claim_folder(root_, worker, count, folder_lock);
    } catch (const std::exception& error) {
      std::lock_guard<std::mutex> guard(mutex);
      if (!failure) failure = error.what();
      return;
    }
    while (true) {
      std::size_t slot = 0;
      {
        std::lock_guard<std::mutex> lock(mutex);
        if (failure || next >= queue.size()) return;
        slot = queue[next++];
      }
      const Job& job = jobs[first_job[slot]];
      const std::string& key = keys[first_job[slot]];
      try {
        {
          std::lock_guard<std::mutex> lock(mutex);
          ++simulations_;
        }
        Attempt attempt = simulate(folder, job, job.deck);
        bool retried = false;
        if (!attempt.passed && !job.fallback.empty()) {
          const std::string first_reason = attempt.reason;
          {
            std::lock_guard<std::mutex> lock(mutex);
            ++simulations_;
            ++retries_;
          }
          attempt = simulate(folder, job, job.fallback);
          retried = true;
          if (!attempt.passed) attempt.reason = "first deck: " + first_reason + "; fallback: " + attempt.reason;
        }
        if (!attempt.passed) {
          std::lock_guard<std::mutex> lock(mutex);
          if (!failure) {
            failure = "job " + job.name + " failed (deck kept at " + (folder / "deck.sp").string() + "): " + attempt.reason;
          }
          return;
        }

        const fs::path cached = install(root_, key, folder.filename().string(), folder, job);
        fs::remove_all(root_ / "jobs" / key);
        std::lock_guard<std::mutex> lock(mutex);
        results[slot] = Result{cached, false, retried};
        progress.count(false, retried);
      } catch (const std::exception& error) {
        std::lock_guard<std::mutex> lock(mutex);
        if (!failure) failure = "job " + job.name + " failed (run folder " + folder.string() + "): " + error.what();
        return;
      }
    }
  };

  std::vector<std::thread> threads;
  for (int worker = 0; worker < count; ++worker) threads.emplace_back(work, worker);
  for (auto& thread : threads) thread.join();
  if (failure) throw RunError(*failure);

  std::vector<Result> ordered;
  for (std::size_t index = 0; index < jobs.size(); ++index) ordered.push_back(*results[slot_of[index]]);
  return ordered;
}

std::vector<std::string> Pool::pending(const std::vector<Job>& jobs) {
  if (jobs.empty()) return {};
  const std::string version = ngspice_version();
  std::vector<std::string> keys;
  for (const auto& job : jobs) keys.push_back(cache_key(job, version));
  check_jobs(jobs, keys);

  std::vector<std::string> lines;
  std::set<std::string> seen;
  for (std::size_t index = 0; index < jobs.size(); ++index) {
    const Job& job = jobs[index];
    const std::string& key = keys[index];
    if (!seen.insert(key).second) continue;
    if (cache_valid(root_ / "cache" / key, job)) continue;

    // A folder prepared earlier for the same deck keeps what an outside run has written into it
    const fs::path folder = root_ / "jobs" / key;
    std::error_code status;
    const bool current = fs::is_regular_file(folder / "deck.sp", status) &&
                         fs::is_regular_file(folder / ".spiceinit", status) &&
                         read_bytes(folder / "deck.sp") == job.deck &&
                         read_bytes(folder / ".spiceinit") == spiceinit_text(job);
    if (!current) {
      fs::remove_all(folder);
      fs::create_directories(folder);
      write_bytes(folder / "deck.sp", job.deck);
      write_bytes(folder / ".spiceinit", spiceinit_text(job));
    }
    lines.push_back("cd " + shell_word(folder.string()) + " && ngspice -b deck.sp > ngspice.log 2>&1");
  }
  return lines;
}

void run_once(const Job& job, const fs::path& folder) {
  const Attempt attempt = simulate(folder, job, job.deck);
  if (!attempt.passed) throw RunError("deck " + job.name + " in " + folder.string() + ": " + attempt.reason);
}

}  // namespace eracm::run

namespace eracm::run {

int run_tool(const std::vector<std::string>& command, const fs::path& folder, const fs::path& log,
             const std::map<std::string, std::string>& settings) {
  if (command.empty()) throw RunError("run_tool: no program named");
  std::error_code error;
  fs::create_directories(folder, error);
  if (error) throw RunError(folder.string() + ": cannot create the folder for " + command.front());

  std::vector<std::string> variables;
  for (char** entry = environ; entry != nullptr && *entry != nullptr; ++entry) {
    const std::string variable = *entry;
    const auto equals = variable.find('=');
    if (equals != std::string::npos && settings.count(variable.substr(0, equals))) continue;
    variables.push_back(variable);
  }
  for (const auto& [name, value] : settings) variables.push_back(name + "=" + value);

  std::string failure;
  const int status = spawn(command, folder, fs::absolute(log), variables, failure);
  if (status < 0) throw RunError(failure + " (log " + log.string() + ")");
  return status;
}

}  // namespace eracm::run
