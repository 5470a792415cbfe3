#include "kit/detail.h"
#include "kit/kit.h"

#include <algorithm>
#include <cstdlib>
#include <regex>

namespace eracm::kit {

namespace {

std::filesystem::path variable(const char* name) {
  const char* value = std::getenv(name);
  if (value == nullptr || *value == '\0') throw KitError(std::string("environment variable ") + name + " is not set");
  return value;
}

std::filesystem::path existing(const std::filesystem::path& path, const std::string& what) {
  std::error_code status;
  if (!std::filesystem::exists(path, status)) throw KitError(what + " " + path.string() + " does not exist");
  return path;
}

std::string corner_tag(const std::string& corner) {
  const std::string tag = detail::upper(corner);
  if (tag != "TT" && tag != "FF" && tag != "SS") throw KitError("unknown corner \"" + corner + "\" (expected tt, ff or ss)");
  return tag;
}

}  // namespace

// PATHS
Paths Paths::from_environment() {
  Paths paths;
  paths.pdk_root = variable("PDK_ROOT");
  paths.flow_home = variable("FLOW_HOME");

  std::error_code status;
  if (!std::filesystem::is_directory(paths.pdk_root / "asap7", status)) {
    throw KitError("PDK_ROOT " + paths.pdk_root.string() + " holds no asap7 folder");
  }
  if (!std::filesystem::is_directory(paths.flow_home / "platforms" / "asap7", status)) {
    throw KitError("FLOW_HOME " + paths.flow_home.string() + " holds no platforms/asap7 folder");
  }
  return paths;
}

std::filesystem::path Paths::model_file(const std::string& corner) const {
  return existing(pdk_root / "asap7" / "models" / "ngspice" / ("7nm_" + corner_tag(corner) + ".pm"), "model file");
}

std::filesystem::path Paths::bsimcmg_osdi() const {
  return existing(pdk_root / "asap7" / "models" / "osdi" / "bsimcmg.osdi", "BSIM-CMG OSDI file");
}

std::filesystem::path Paths::netlist(Flavour flavour) const {
  return existing(pdk_root / "asap7" / "netlist" / ("asap7sc7p5t_28_" + suffix(flavour) + ".sp"), "cell netlist");
}

std::filesystem::path Paths::lef(Flavour flavour) const {
  return existing(flow_home / "platforms" / "asap7" / "lef" / ("asap7sc7p5t_28_" + suffix(flavour) + "_1x_220121a.lef"),
                  "cell LEF");
}

// NLDM FILE OF A CELL
std::filesystem::path Paths::nldm_for_cell(const std::string& cell, const std::string& corner) const {
  const std::string tag = threshold_tag(flavour_of_cell(cell));
  const std::string corner_name = corner_tag(corner);
  const auto folder = existing(flow_home / "platforms" / "asap7" / "lib" / "NLDM", "NLDM folder");

  const std::regex pattern("asap7sc7p5t_[A-Za-z0-9]+_" + tag + "_" + corner_name + "_nldm_[A-Za-z0-9]+\\.lib(\\.gz)?");
  std::vector<std::filesystem::path> candidates;
  for (const auto& entry : std::filesystem::directory_iterator(folder)) {
    if (entry.is_regular_file() && std::regex_match(entry.path().filename().string(), pattern)) {
      candidates.push_back(entry.path());
    }
  }
  std::sort(candidates.begin(), candidates.end());

  std::vector<std::filesystem::path> holders;
  for (const auto& candidate : candidates) {
    if (detail::library_holds(candidate, cell)) holders.push_back(candidate);
  }
  if (holders.size() == 1) return holders[0];

  const auto names = [](const std::vector<std::filesystem::path>& files) {
    std::string text;
    for (const auto& file : files) text += (text.empty() ? "" : ", ") + file.filename().string();
    return text.empty() ? std::string("none") : text;
  };
  if (holders.empty()) {
    throw KitError("cell " + cell + ": no " + tag + " " + corner_name + " NLDM file in " + folder.string() +
                   " holds it (candidates: " + names(candidates) + ")");
  }
  throw KitError("cell " + cell + ": " + std::to_string(holders.size()) + " " + tag + " " + corner_name +
                 " NLDM files hold it: " + names(holders));
}

}  // namespace eracm::kit
