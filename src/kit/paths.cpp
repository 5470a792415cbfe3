#include "kit/detail.h"
#include "kit/kit.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <regex>
#include <sstream>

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

std::string corner_tag(const std::string& corner) { return detail::upper(corner_name(corner)); }

// The bytes of a file as they lie on disk, compressed or not.
std::string file_bytes(const std::filesystem::path& path) {
  std::ifstream stream(path, std::ios::binary);
  if (!stream) throw KitError("cannot read " + path.string());
  return std::string(std::istreambuf_iterator<char>(stream), std::istreambuf_iterator<char>());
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
  const std::string corner_upper = corner_tag(corner);
  const auto folder = existing(flow_home / "platforms" / "asap7" / "lib" / "NLDM", "NLDM folder");

  const std::regex pattern("asap7sc7p5t_[A-Za-z0-9]+_" + tag + "_" + corner_upper + "_nldm_[A-Za-z0-9]+\\.lib(\\.gz)?");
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
  const auto names = [](const std::vector<std::filesystem::path>& files) {
    std::string text;
    for (const auto& file : files) text += (text.empty() ? "" : ", ") + file.filename().string();
    return text.empty() ? std::string("none") : text;
  };
  if (holders.empty()) {
    throw KitError("cell " + cell + ": no " + tag + " " + corner_upper + " NLDM file in " + folder.string() +
                   " holds it (candidates: " + names(candidates) + ")");
  }

  // EQUAL FILES
  // The kit ships some files twice under two dates. Where every holder equals the first byte for byte, the first
  // by name stands for all of them.
  const std::string first = file_bytes(holders[0]);
  for (std::size_t index = 1; index < holders.size(); ++index) {
    if (file_bytes(holders[index]) != first) {
      throw KitError("cell " + cell + ": " + std::to_string(holders.size()) + " " + tag + " " + corner_upper +
                     " NLDM files hold it and they differ: " + names(holders));
    }
  }
  return holders[0];
}

// CORNERS
const std::vector<std::string>& corner_names() {
  static const std::vector<std::string> names = {"tt", "ff", "ss"};
  return names;
}

std::string corner_name(const std::string& text) {
  std::string lower = text;
  std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
  const auto& names = corner_names();
  if (std::find(names.begin(), names.end(), lower) == names.end()) {
    throw KitError("unknown corner \"" + text + "\" (expected tt, ff or ss)");
  }
  return lower;
}

Corner read_corner(const Paths& paths, const std::string& name, const std::vector<std::string>& cells) {
  Corner corner;
  corner.name = corner_name(name);
  if (cells.empty()) throw KitError("corner " + corner.name + ": no cell to read its kit header from");
  for (const auto& cell : cells) {
    const auto file = paths.nldm_for_cell(cell, corner.name);
    const Header header = read_header(file);
    if (corner.header.empty()) {
      corner.header = file;
      corner.nom_voltage = header.nom_voltage;
      corner.nom_temperature = header.nom_temperature;
      continue;
    }
    if (header.nom_voltage != corner.nom_voltage || header.nom_temperature != corner.nom_temperature) {
      std::ostringstream message;
      message << "corner " << corner.name << ": " << file.string() << " gives nom_voltage " << header.nom_voltage
              << " and nom_temperature " << header.nom_temperature << ", and " << corner.header.string() << " gives "
              << corner.nom_voltage << " and " << corner.nom_temperature;
      throw KitError(message.str());
    }
  }
  if (!(corner.nom_voltage > 0) || !std::isfinite(corner.nom_temperature)) {
    throw KitError("corner " + corner.name + ": " + corner.header.string() + " gives no positive nom_voltage");
  }
  return corner;
}

Corner read_corner(const Paths& paths, const std::string& name) {
  return read_corner(paths, name, {"INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_L", "INVx1_ASAP7_75t_SL"});
}

const std::vector<std::string>& corner_names(Kit kit) {
  static const std::vector<std::string> sg13g2 = {"typ"};
  return kit == Kit::asap7 ? corner_names() : sg13g2;
}

std::string corner_name(Kit kit, const std::string& text) {
  if (kit == Kit::asap7) return corner_name(text);
  const auto& names = corner_names(kit);
  if (std::find(names.begin(), names.end(), text) == names.end()) {
    throw KitError("unknown " + kit_name(kit) + " corner \"" + text + "\" (expected typ)");
  }
  return text;
}

std::string corner_folder(const Corner& corner) {
  return corner.kit == Kit::asap7 ? corner.name : kit_name(corner.kit) + "/" + corner.name;
}

Corner read_corner(const Paths& paths, Kit kit, const std::string& name) {
  if (kit == Kit::asap7) return read_corner(paths, name);
  Corner corner;
  corner.kit = kit;
  corner.name = corner_name(kit, name);
  corner.header = existing(paths.sg13g2_liberty(corner.name), "SG13G2 Liberty");
  const Nominal nominal = read_nominal(corner.header);
  corner.nom_voltage = nominal.voltage;
  corner.nom_temperature = nominal.temperature;
  if (!(corner.nom_voltage > 0) || !std::isfinite(corner.nom_temperature)) {
    throw KitError("corner " + corner.name + ": " + corner.header.string() + " gives no positive nom_voltage");
  }
  return corner;
}

Corner signoff_corner(const Paths& paths, Kit kit) {
  constexpr double agreement = 1e-6;  // V and C
  const auto number = [](const char* name) { return detail::plain_number(variable(name).string(), name); };
  const std::string given = variable("SIGNOFF_CORNER").string();
  std::string name;
  try {
    name = corner_name(kit, given);
  } catch (const KitError& error) {
    throw KitError(std::string("SIGNOFF_CORNER: ") + error.what());
  }
  const double vdd = number("SIGNOFF_VDD");
  const double temperature = number("SIGNOFF_TEMP");
  const Corner corner = read_corner(paths, kit, name);
  if (std::fabs(vdd - corner.nom_voltage) > agreement || std::fabs(temperature - corner.nom_temperature) > agreement) {
    std::ostringstream message;
    message << "corner " << corner.name << " is given at SIGNOFF_VDD " << vdd << " V and SIGNOFF_TEMP " << temperature
            << " C, and the kit's header " << corner.header.filename().string() << " gives " << corner.nom_voltage
            << " V and " << corner.nom_temperature << " C";
    throw KitError(message.str());
  }
  return corner;
}

}  // namespace eracm::kit
