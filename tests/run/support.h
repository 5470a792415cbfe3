#pragma once

#include "run/run.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

namespace run_test {

// A fresh folder under the build tree for one test
inline std::filesystem::path scratch(const std::string& name) {
  const auto folder = std::filesystem::path(ERACM_BINARY_DIR) / "test-run" / name;
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  return folder;
}

inline std::string text_of(const std::filesystem::path& path) {
  std::ifstream stream(path, std::ios::binary);
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

inline void write(const std::filesystem::path& path, const std::string& text) {
  std::ofstream stream(path, std::ios::binary | std::ios::trunc);
  stream << text;
}

inline std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const eracm::run::RunError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no RunError";
  return "";
}

inline void expect_names(const std::string& message, const std::vector<std::string>& parts) {
  for (const auto& part : parts) EXPECT_NE(message.find(part), std::string::npos) << message << " lacks " << part;
}

}  // namespace run_test
