#pragma once

#include "kit/kit.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

namespace kit_test {

inline const std::filesystem::path cases = std::filesystem::path(ERACM_SOURCE_DIR) / "tests/cases/kit";

// A fresh folder under the build tree for one test
inline std::filesystem::path scratch(const std::string& name) {
  const auto folder = std::filesystem::path(ERACM_BINARY_DIR) / "test-kit" / name;
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  return folder;
}

inline std::string file_text(const std::filesystem::path& path) {
  std::ifstream stream(path, std::ios::binary);
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

inline void write_text(const std::filesystem::path& path, const std::string& text) {
  std::ofstream stream(path, std::ios::binary);
  stream << text;
}

inline std::string error_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const eracm::kit::KitError& error) {
    return error.what();
  }
  ADD_FAILURE() << "no KitError";
  return "";
}

inline void expect_names(const std::string& message, const std::vector<std::string>& parts) {
  for (const auto& part : parts) EXPECT_NE(message.find(part), std::string::npos) << message << " lacks " << part;
}

// Sets or clears environment variables for one test and restores them after it
class Environment {
 public:
  void set(const std::string& name, const std::optional<std::string>& value) {
    if (!saved_.count(name)) {
      const char* old = std::getenv(name.c_str());
      saved_[name] = old ? std::optional<std::string>(old) : std::nullopt;
    }
    if (value) setenv(name.c_str(), value->c_str(), 1);
    else unsetenv(name.c_str());
  }
  ~Environment() {
    for (const auto& [name, value] : saved_) {
      if (value) setenv(name.c_str(), value->c_str(), 1);
      else unsetenv(name.c_str());
    }
  }

 private:
  std::map<std::string, std::optional<std::string>> saved_;
};

// The kit named by the environment; a missing PDK_ROOT or FLOW_HOME fails the test that needs it
inline eracm::kit::Paths kit() { return eracm::kit::Paths::from_environment(); }

}  // namespace kit_test
