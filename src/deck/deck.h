#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>

namespace eracm::deck {

struct DeckError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

using Values = std::map<std::string, std::string>;

// A template names its fields as {{name}}. Every field must have a value and every value must be used,
// so a misspelt field is an error that names the template.
std::string expand(const std::string& template_text, const Values& values, const std::string& template_name);

// Reads decks/<name> from the source tree and expands it.
std::string expand_file(const std::string& name, const Values& values);
std::filesystem::path template_folder();  // <source>/decks

// A number written the way every deck writes it, so that equal values give equal deck text and cache keys.
std::string number(double value);

}  // namespace eracm::deck
