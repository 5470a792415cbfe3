#include "run/run.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>
#include <tuple>
#include <utility>

namespace eracm::run {

namespace fs = std::filesystem;

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

// The words of a directive line. A quoted word may hold spaces, and a comment ends the line.
std::vector<std::string> words_of(const std::string& line) {
  std::vector<std::string> words;
  std::size_t at = 0;
  while (at < line.size()) {
    if (std::isspace(static_cast<unsigned char>(line[at]))) {
      ++at;
      continue;
    }
    if (line[at] == ';' || line[at] == '$') break;
    if (line[at] == '"' || line[at] == '\'') {
      const std::size_t end = line.find(line[at], at + 1);
      if (end == std::string::npos) return {};
      words.push_back(line.substr(at + 1, end - at - 1));
      at = end + 1;
      continue;
    }
    std::size_t end = at;
    while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end]))) ++end;
    words.push_back(line.substr(at, end - at));
    at = end;
  }
  return words;
}

// ngspice takes .inc, .incl and so on up to .include alike.
bool is_include(const std::string& directive) {
  return directive.size() >= 4 && std::string(".include").compare(0, directive.size(), directive) == 0;
}

// The files that ngspice reads for a deck. It reads a file that .include names wherever the line stands, but takes
// a .lib line only inside the section that it was asked for, or outside every section of an included file.
class Walk {
 public:
  explicit Walk(std::string deck) : deck_(std::move(deck)) {}

  // asked names the line that took the file
  void text(const std::string& text, const fs::path& file, const std::string& section, bool active,
            const std::string& asked) {
    const std::string name = file.empty() ? "the deck" : file.string();
    std::istringstream stream(text);
    std::string line;
    std::string inside;
    std::string opened;  // where the section inside began
    bool control = false;
    bool found = false;
    int number = 0;
    while (std::getline(stream, line)) {
      ++number;
      const std::string where = name + " line " + std::to_string(number);
      const std::size_t start = line.find_first_not_of(" \t\r");
      if (start == std::string::npos || line[start] != '.') continue;
      const std::size_t end = line.find_first_of(" \t\r;", start);
      const std::string directive = lower(line.substr(start, end == std::string::npos ? end : end - start));
      if (directive == ".control") control = true;
      if (directive == ".endc") control = false;
      if (control || (directive != ".lib" && directive != ".endl" && !is_include(directive))) continue;
      const auto words = words_of(line.substr(start));
      if (words.empty()) fail(where + ": a quote is not closed");

      if (directive == ".endl") {
        if (inside.empty()) fail(where + ": .endl outside a .lib section");
        inside.clear();
        continue;
      }
      const bool taken = section.empty() ? active && inside.empty() : inside == section;
      if (directive == ".lib" && words.size() == 2) {
        if (!inside.empty()) fail(where + ": section " + words[1] + " opens inside section " + inside);
        inside = lower(words[1]);
        opened = where;
        found = found || inside == section;
      } else if (directive == ".lib") {
        if (words.size() < 3) fail(where + ": .lib names neither a file nor a section");
        if (taken) follow(words[1], lower(words[2]), true, file, where);
      } else if (is_include(directive)) {
        if (words.size() < 2) fail(where + ": " + words[0] + " names no file");
        follow(words[1], "", taken, file, where);
      }
    }
    if (!inside.empty()) fail(opened + ": section " + inside + " has no .endl");
    if (!section.empty() && !found) fail(asked + ": " + name + " has no section " + section);
  }

  std::vector<fs::path> files;

 private:
  [[noreturn]] void fail(const std::string& reason) const { throw RunError("job " + deck_ + ": " + reason); }

  void follow(const std::string& word, const std::string& section, bool active, const fs::path& from,
              const std::string& where) {
    fs::path path(word);
    if (path.is_relative()) {
      if (from.empty()) fail(where + ": " + word + " is a relative path, which the deck's run folder cannot resolve");
      path = from.parent_path() / path;
    }
    path = path.lexically_normal();
    std::error_code status;
    if (!fs::is_regular_file(path, status)) fail(where + ": " + path.string() + " does not exist");

    // ngspice crashes on a file that includes itself and loops on a section that takes itself.
    const auto key = std::make_pair(fs::weakly_canonical(path).string(), section);
    if (std::find(open_.begin(), open_.end(), key) != open_.end()) {
      std::string chain;
      for (const auto& opened : open_) chain += opened.first + " -> ";
      fail(where + ": " + path.string() + " includes itself (" + chain + key.first + ")");
    }
    if (!walked_.insert(std::make_tuple(key.first, section, active)).second) return;
    if (listed_.insert(key.first).second) files.push_back(path);

    std::ifstream stream(path, std::ios::binary);
    if (!stream) fail(where + ": cannot read " + path.string());
    std::ostringstream bytes;
    bytes << stream.rdbuf();
    open_.push_back(key);
    text(bytes.str(), path, section, active, where);
    open_.pop_back();
  }

  std::string deck_;
  std::vector<std::pair<std::string, std::string>> open_;
  std::set<std::tuple<std::string, std::string, bool>> walked_;
  std::set<std::string> listed_;
};

}  // namespace

std::vector<fs::path> reached_files(const std::string& deck_text, const std::string& deck) {
  Walk walk(deck);
  walk.text(deck_text, {}, "", true, "");
  return walk.files;
}

}  // namespace eracm::run
