#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "liberty/liberty.h"

namespace eracm::liberty {

// LIBRARY OF ONE FLAVOUR
// One library from one-cell files of our writer, the cells in the order of files. The cell groups and templates
// are copied as written, so the tables keep their digits. A file that read_library refuses throws its ReaderError.
// Library attributes that differ in text between two files, two templates of one name with different text, a file
// without exactly one cell, a cell name in two files, a file that names no model cards or an empty list throw
// LibertyError naming the files.
std::string merged_library_text(const std::vector<std::filesystem::path>& files, const std::string& library,
                                const std::string& command);

// For R, L and SL the files committed/*_ASAP7_75t_<suffix>.lib, sorted by name, make
// output/eracm_<suffix>_<corner>.lib. A flavour without a file, a file of committed without one of the three endings
// and a cell whose name ends in another flavour than its file fail before anything is written.
// Returns the written files in the order R, L, SL.
std::vector<std::filesystem::path> write_flavour_libraries(const std::filesystem::path& committed,
                                                           const std::filesystem::path& output,
                                                           const std::string& command,
                                                           const std::string& corner = "tt");

// OPENSTA
// Runs `sta -no_init -exit script` in folder with LIBERTY set to the absolute path of library, its outputs in
// folder/read_library.log, and returns COUNT of the one line "library NAME cells COUNT" that the script
// (sta/read_library.tcl) prints. A non-zero exit, a line holding Warning or Error, a missing, repeated or garbled
// library line or a count of zero throws LibertyError naming the library and quoting the line.
int opensta_read_cells(const std::filesystem::path& library, const std::filesystem::path& script,
                       const std::filesystem::path& folder);

}  // namespace eracm::liberty
