#include "liberty/merge.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include "kit/kit.h"
#include "liberty/reader.h"
#include "run/run.h"

namespace eracm::liberty {

namespace {

namespace fs = std::filesystem;

[[noreturn]] void fail(const std::string& complaint) { throw LibertyError(complaint); }

std::string read_text(const fs::path& file) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream) fail(file.string() + ": cannot read");
  std::ostringstream text;
  text << stream.rdbuf();
  if (stream.bad()) fail(file.string() + ": read failed");
  return text.str();
}

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

// STATEMENTS OF THE LIBRARY GROUP
struct Parts {
  std::vector<LibraryStatement> attributes;
  std::vector<LibraryStatement> templates;
  std::vector<LibraryStatement> cells;
};

// Library attributes run up to the first template or cell. Anything else after them is an error, so that no
// attribute escapes the comparison between files.
Parts split(const LibraryOutline& outline, const fs::path& file) {
  Parts parts;
  for (const auto& found : outline.statements) {
    if (found.name == "lu_table_template") {
      parts.templates.push_back(found);
    } else if (found.name == "cell") {
      parts.cells.push_back(found);
    } else if (!parts.templates.empty() || !parts.cells.empty()) {
      fail(file.string() + ": " + found.name + " comes after the templates or cells, not among the library attributes");
    } else {
      parts.attributes.push_back(found);
    }
  }
  return parts;
}

std::string first_difference(const std::vector<LibraryStatement>& first, const std::vector<LibraryStatement>& other) {
  for (std::size_t i = 0; i < first.size() && i < other.size(); ++i) {
    if (first[i].text != other[i].text) return "'" + first[i].text + "' against '" + other[i].text + "'";
  }
  return std::to_string(first.size()) + " statements against " + std::to_string(other.size());
}

std::vector<std::string> list_items(const std::string& list) {
  std::vector<std::string> items;
  std::stringstream stream(list);
  std::string item;
  while (std::getline(stream, item, ',')) {
    item = trim(item);
    if (!item.empty()) items.push_back(item);
  }
  return items;
}

std::string joined(const std::set<std::string>& items) {
  std::string text;
  for (const std::string& item : items) text += (text.empty() ? "" : ", ") + item;
  return text;
}

struct Merged {
  std::string text;
  std::vector<std::string> cells;  // in the order of the files
};

Merged merge(const std::vector<fs::path>& files, const std::string& library, const std::string& command) {
  if (library.empty()) fail("merged library without a name");
  if (files.empty()) fail("library " + library + ": no files to merge");
  if (command.find('`') != std::string::npos || command.find("*/") != std::string::npos) {
    fail("library " + library + ": the command `" + command + "` cannot stand in the leading comment");
  }

  std::vector<LibraryStatement> attributes;
  std::map<std::string, std::pair<LibraryStatement, fs::path>> templates;
  std::map<std::string, fs::path> owners;
  std::set<std::string> cards, card_sources;
  std::string names;
  Merged merged;
  std::string cell_text;
  for (std::size_t f = 0; f < files.size(); ++f) {
    const fs::path& file = files[f];
    const std::string text = read_text(file);
    const ReadLibrary read = parse_library(text, file.string());
    if (read.cells.size() != 1) {
      fail(file.string() + ": holds " + std::to_string(read.cells.size()) + " cells, not one");
    }
    const std::string& cell = read.cells.front().name;
    const Parts parts = split(outline_library(text, file.string()), file);
    if (parts.cells.size() != 1 || parts.cells.front().argument != cell) {
      fail(file.string() + ": the reader finds cell " + cell + " but the text holds " +
           std::to_string(parts.cells.size()) + " cell groups");
    }
    if (read.cards.empty() || read.card_source.empty()) {
      fail(file.string() + ": its leading comment names no model cards");
    }
    for (const std::string& card : list_items(read.cards)) cards.insert(card);
    card_sources.insert(read.card_source);

    // LIBRARY ATTRIBUTES
    if (f == 0) {
      attributes = parts.attributes;
    } else {
      bool same = attributes.size() == parts.attributes.size();
      for (std::size_t i = 0; same && i < attributes.size(); ++i) same = attributes[i].text == parts.attributes[i].text;
      if (!same) {
        fail(files.front().string() + " and " + file.string() + " differ in their library attributes, " +
             first_difference(attributes, parts.attributes));
      }
    }

    // TEMPLATES
    for (const LibraryStatement& found : parts.templates) {
      const auto known = templates.find(found.argument);
      if (known == templates.end()) {
        templates.emplace(found.argument, std::make_pair(found, file));
      } else if (known->second.first.text != found.text) {
        fail("template " + found.argument + " differs between " + known->second.second.string() + " and " +
             file.string());
      }
    }

    // CELLS
    const auto [owner, added] = owners.emplace(cell, file);
    if (!added) fail("cell " + cell + " is in both " + owner->second.string() + " and " + file.string());
    merged.cells.push_back(cell);
    cell_text += "  " + parts.cells.front().text + "\n";
    names += (names.empty() ? "" : ", ") + file.filename().string();
  }

  std::ostringstream out;
  out << "/* Generated by `" << command << "` from the files " << names << "; do not edit.\n";
  out << "   Model cards " << joined(cards) << " from " << joined(card_sources) << ". */\n";
  out << "library (" << library << ") {\n";
  for (const LibraryStatement& attribute : attributes) out << "  " << attribute.text << "\n";
  for (const auto& [name, found] : templates) out << "  " << found.first.text << "\n";
  out << cell_text;
  out << "}\n";
  merged.text = out.str();

  // The merged text goes through the reader once more, so that a fault of the merge shows here and not in Yosys.
  const ReadLibrary check = parse_library(merged.text, library);
  if (check.cells.size() != files.size()) {
    fail("library " + library + ": the merged text reads back with " + std::to_string(check.cells.size()) +
         " cells where " + std::to_string(files.size()) + " files went in");
  }
  return merged;
}

bool ends_with(const std::string& text, const std::string& ending) {
  return text.size() > ending.size() && text.compare(text.size() - ending.size(), ending.size(), ending) == 0;
}

// "library NAME cells COUNT", or nothing when the line does not start with the word library
std::optional<int> library_count(const std::string& line, bool& garbled) {
  std::istringstream stream(line);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  garbled = false;
  if (words.empty() || words.front() != "library") return std::nullopt;
  const bool digits = words.size() == 4 && !words[3].empty() && words[3].size() <= 9 &&
                      std::all_of(words[3].begin(), words[3].end(), [](unsigned char c) { return std::isdigit(c); });
  if (!digits || words[2] != "cells") {
    garbled = true;
    return std::nullopt;
  }
  return std::stoi(words[3]);
}

}  // namespace

std::string merged_library_text(const std::vector<fs::path>& files, const std::string& library,
                                const std::string& command) {
  return merge(files, library, command).text;
}

std::vector<fs::path> write_flavour_libraries(const fs::path& committed, const fs::path& output,
                                              const std::string& command, const std::string& corner) {
  const std::vector<kit::Flavour> flavours = {kit::Flavour::R, kit::Flavour::L, kit::Flavour::SL};
  std::error_code error;
  if (!fs::is_directory(committed, error)) fail(committed.string() + ": no such folder");

  // FILES BY FLAVOUR
  std::map<kit::Flavour, std::vector<fs::path>> files;
  for (const auto& entry : fs::directory_iterator(committed)) {
    const std::string name = entry.path().filename().string();
    std::optional<kit::Flavour> found;
    for (kit::Flavour flavour : flavours) {
      if (ends_with(name, "_ASAP7_75t_" + kit::suffix(flavour) + ".lib")) found = flavour;
    }
    if (!found) {
      fail(committed.string() + ": " + name +
           " does not end in _ASAP7_75t_R.lib, _ASAP7_75t_L.lib or _ASAP7_75t_SL.lib");
    }
    if (!entry.is_regular_file()) fail(entry.path().string() + ": not a file");
    files[*found].push_back(entry.path());
  }

  // MERGE
  std::vector<std::pair<fs::path, std::string>> libraries;
  for (kit::Flavour flavour : flavours) {
    auto& list = files[flavour];
    if (list.empty()) fail(committed.string() + ": no file of flavour " + kit::suffix(flavour));
    std::sort(list.begin(), list.end(),
              [](const fs::path& a, const fs::path& b) { return a.filename().string() < b.filename().string(); });
    const std::string library = flavour_library_name(flavour, corner);
    const Merged merged = merge(list, library, command);
    for (std::size_t i = 0; i < list.size(); ++i) {
      std::optional<kit::Flavour> cell_flavour;
      try {
        cell_flavour = kit::flavour_of_cell(merged.cells[i]);
      } catch (const kit::KitError& problem) {
        fail(list[i].string() + ": " + problem.what());
      }
      if (*cell_flavour != flavour) {
        fail(list[i].string() + ": holds cell " + merged.cells[i] + ", which is not of flavour " +
             kit::suffix(flavour));
      }
    }
    libraries.emplace_back(output / (library + ".lib"), merged.text);
  }

  // WRITE
  std::vector<fs::path> written;
  for (const auto& [file, text] : libraries) {
    write_text(file, text);
    written.push_back(file);
  }
  return written;
}

int opensta_read_cells(const fs::path& library, const fs::path& script, const fs::path& folder) {
  const fs::path absolute = fs::absolute(library);
  const fs::path log = folder / "read_library.log";
  const std::string name = absolute.string();
  int status = 0;
  try {
    status = run::run_tool({"sta", "-no_init", "-exit", fs::absolute(script).string()}, folder, log,
                           {{"LIBERTY", name}});
  } catch (const run::RunError& problem) {
    fail(name + ": OpenSTA did not run: " + problem.what());
  }

  std::ifstream stream(log, std::ios::binary);
  if (!stream) fail(name + ": OpenSTA left no log " + log.string());
  std::string line, flagged, garbled_line, last;
  std::vector<int> counts;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (!trim(line).empty()) last = line;
    if (flagged.empty() && (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)) {
      flagged = line;
    }
    bool garbled = false;
    const auto count = library_count(line, garbled);
    if (garbled && garbled_line.empty()) garbled_line = line;
    if (count) counts.push_back(*count);
  }

  if (status != 0) {
    fail(name + ": OpenSTA exited with status " + std::to_string(status) + ", '" + (flagged.empty() ? last : flagged) +
         "' (log " + log.string() + ")");
  }
  if (!flagged.empty()) fail(name + ": OpenSTA reading the library printed '" + flagged + "'");
  if (!garbled_line.empty()) fail(name + ": OpenSTA printed a garbled library line '" + garbled_line + "'");
  if (counts.empty()) fail(name + ": OpenSTA printed no 'library NAME cells COUNT' line (log " + log.string() + ")");
  if (counts.size() > 1) fail(name + ": OpenSTA printed " + std::to_string(counts.size()) + " library lines");
  if (counts.front() == 0) fail(name + ": OpenSTA found no cells in the library");
  return counts.front();
}

}  // namespace eracm::liberty
