#pragma once

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

#include "drive/drive.h"
#include "kit/kit.h"

namespace drive_test {

inline const std::filesystem::path source = ERACM_SOURCE_DIR;
inline const std::filesystem::path cases = source / "tests" / "cases" / "drive";

// A fresh folder under the build tree for one test
inline std::filesystem::path scratch(const std::string& name) {
  const auto folder = std::filesystem::path(ERACM_BINARY_DIR) / "scratch" / "drive" / name;
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  return folder;
}

inline std::string case_text(const std::string& name) {
  std::ifstream stream(cases / name);
  std::ostringstream text;
  text << stream.rdbuf();
  if (text.str().empty()) throw std::runtime_error("missing test case " + name);
  return text.str();
}

inline eracm::drive::Geometry geometry_of(const std::string& device, double width, double length, int fingers) {
  eracm::drive::Geometry geometry;
  geometry.device = device;
  geometry.card = device;
  geometry.width = width;
  geometry.length = length;
  geometry.fingers = fingers;
  return geometry;
}

inline eracm::kit::Paths case_kit(const std::string& folder = "pdk") {
  eracm::kit::Paths paths;
  paths.pdk_root = cases / folder;
  return paths;
}

inline void expect_failure(const std::function<void()>& call, const std::string& fragment) {
  try {
    call();
    ADD_FAILURE() << "no error for " << fragment;
  } catch (const std::exception& error) {
    EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
  }
}

}  // namespace drive_test
