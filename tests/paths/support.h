#pragma once

#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

#include "paths/expression.h"

namespace paths_test {

// The message of the PathsError that the action throws, or "no PathsError".
inline std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const eracm::paths::PathsError& error) {
    return error.what();
  }
  return "no PathsError";
}

// A case file that is missing stops the test.
inline std::string read(const std::filesystem::path& file) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream) throw std::runtime_error(file.string() + ": the case file is missing");
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

// The text with the one place of from replaced; a case text without it, or with it twice, stops the test.
inline std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("no '" + from + "' in the case text");
  if (text.find(from, at + 1) != std::string::npos) throw std::runtime_error("'" + from + "' is in the case twice");
  return text.replace(at, from.size(), to);
}

// The text with the first place of from replaced.
inline std::string replaced_first(std::string text, const std::string& from, const std::string& to) {
  const std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("no '" + from + "' in the case text");
  return text.replace(at, from.size(), to);
}

}  // namespace paths_test
