#pragma once

#include <cstddef>
#include <filesystem>
#include <memory>
#include <string>
#include <vector>

namespace eracm::kit::detail {

// TEXT
std::string lower(std::string text);
std::string upper(std::string text);
std::string trim(const std::string& text);
std::vector<std::string> split_words(const std::string& text);

// The kit's large files, read once a process and shared by every reader.
std::shared_ptr<const std::string> cached_text(const std::filesystem::path& path);

// NUMBERS
// A plain decimal number (Liberty, LEF); context names the file and entry in the error.
double plain_number(const std::string& text, const std::string& context);
// A SPICE number with an optional scale suffix (f p n u m k meg g t); nothing may follow the suffix.
double spice_number(const std::string& text, const std::string& context);

// LIBERTY STATEMENTS
struct Statement {
  enum class Kind { simple, complex, group };
  Kind kind = Kind::simple;
  std::string name;
  std::string value;                   // simple: the text between ':' and ';', unquoted
  std::vector<std::string> arguments;  // complex and group: the text between '(' and ')', split at commas, unquoted
  std::size_t offset = 0;              // of the name
  std::size_t body_begin = 0;          // group: after '{'
  std::size_t body_end = 0;            // group: at the closing '}'
};

// The statements directly inside [begin, end), each group skipped by brace matching.
std::vector<Statement> statements(const std::string& text, std::size_t begin, std::size_t end, const std::string& file);
std::size_t line_of(const std::string& text, std::size_t offset);

// Whether the library of this Liberty file holds `cell (NAME)`; the parsed file stays cached.
bool library_holds(const std::filesystem::path& path, const std::string& cell);

}  // namespace eracm::kit::detail
