#include "kit/detail.h"
#include "kit/kit.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <regex>

namespace eracm::kit {

namespace {

const std::vector<std::string>& asap7_cards() {
  static const std::vector<std::string> cards = {"nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt"};
  return cards;
}

const std::vector<std::string>& sg13g2_devices() {
  static const std::vector<std::string> devices = {"sg13_lv_nmos", "sg13_lv_pmos"};
  return devices;
}

// The card of each device at its test device's length keeps the device's name, and the card of the other length
// that the seven SG13G2 cells use (sg13g2_o21ai_1) adds _l150.
const std::vector<std::string>& sg13g2_cards() {
  static const std::vector<std::string> cards = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_lv_nmos_l150",
                                                 "sg13_lv_pmos_l150"};
  return cards;
}

const std::string length_tag = "_l";

bool listed(const std::vector<std::string>& list, const std::string& name) {
  return std::find(list.begin(), list.end(), name) != list.end();
}

const std::vector<std::string>& sg13g2_cards();

// Lengths and widths in the netlist are written to 10 pm at most (130.00n, 1.12u), so values within 1 pm are one.
long picometres(double metres) { return std::lround(metres * 1e12); }

// The most frequent value of a count table, the smaller on a tie.
std::pair<long, int> most_frequent(const std::map<long, int>& counts) {
  std::pair<long, int> found{0, 0};
  for (const auto& [value, count] : counts) {
    if (count > found.second) found = {value, count};
  }
  return found;
}

std::filesystem::path existing_file(const std::filesystem::path& path, const std::string& what) {
  std::error_code status;
  if (!std::filesystem::is_regular_file(path, status)) throw KitError(what + " " + path.string() + " does not exist");
  return path;
}

// The section of cornerMOSlv.lib that holds the devices of a corner.
std::string model_section(const Corner& corner) {
  if (corner.name == "typ") return "mos_tt";
  throw KitError("SG13G2 corner " + corner.name + " has no model section");
}

// SPICE numbers of an instance line, as the deck writes them: 740n, not 7.4e-07.
std::string spice_length(double metres) {
  char text[32];
  std::snprintf(text, sizeof text, "%.10gn", metres * 1e9);
  return text;
}

}  // namespace

// KITS
std::string kit_name(Kit kit) { return kit == Kit::asap7 ? "asap7" : "sg13g2"; }

Kit parse_kit(const std::string& text) {
  if (text == "asap7") return Kit::asap7;
  if (text == "sg13g2") return Kit::sg13g2;
  throw KitError("unknown kit \"" + text + "\" (expected asap7 or sg13g2)");
}

std::string device_model(Kit kit) { return kit == Kit::asap7 ? "BSIM-CMG" : "PSP 103"; }

std::string device_model_tag(Kit kit) { return kit == Kit::asap7 ? "bsimcmg" : "psp"; }

const std::vector<std::string>& device_cards(Kit kit) { return kit == Kit::asap7 ? asap7_cards() : sg13g2_cards(); }

std::vector<std::string> table_cards(Kit kit) {
  std::vector<std::string> cards;
  for (const auto& card : device_cards(kit)) {
    if (kit == Kit::asap7 || kit_device(card) == card) cards.push_back(card);
  }
  return cards;
}

std::string kit_device(const std::string& card) {
  for (const auto& device : sg13g2_devices()) {
    if (card.rfind(device + length_tag, 0) == 0 && listed(sg13g2_cards(), card)) return device;
  }
  return card;
}

std::optional<double> card_length(const std::string& card) {
  const std::string device = kit_device(card);
  if (device == card) return std::nullopt;
  const std::string nanometres = card.substr(device.size() + length_tag.size());
  return std::stod(nanometres) * 1e-9;
}

std::string planar_card(const Paths& paths, const std::string& device, double length, const std::string& cell,
                        const std::string& instance) {
  if (!listed(sg13g2_devices(), device)) {
    throw KitError(cell + "/" + instance + ": device " + device + " is not one of the SG13G2 core devices");
  }
  for (const auto& card : sg13g2_cards()) {
    if (kit_device(card) != device) continue;
    if (picometres(test_device(paths, card).length) == picometres(length)) return card;
  }
  char text[32];
  std::snprintf(text, sizeof text, "%.10g nm", length * 1e9);
  throw KitError(cell + "/" + instance + ": no eracm card of " + device + " at l = " + text);
}

Kit kit_of_card(const std::string& card) {
  if (listed(asap7_cards(), card)) return Kit::asap7;
  if (listed(sg13g2_cards(), card)) return Kit::sg13g2;
  throw KitError("card " + card + " is not one of the ASAP7 BSIM-CMG cards or the SG13G2 core devices");
}

// SG13G2 FILES
std::filesystem::path Paths::sg13g2_models() const {
  return pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib";
}

std::filesystem::path Paths::psp_osdi() const {
  return pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi";
}

std::filesystem::path Paths::sg13g2_netlist() const {
  return pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice";
}

std::filesystem::path Paths::sg13g2_liberty(const std::string& corner) const {
  const std::string name = corner_name(Kit::sg13g2, corner);
  const std::map<std::string, std::string> files = {{"typ", "sg13g2_stdcell_typ_1p20V_25C.lib"}};
  return pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / files.at(name);
}

// TEST DEVICE
TestDevice planar_device(const Netlist& netlist, const std::string& card, std::optional<double> at_length) {
  std::map<long, int> lengths, widths;
  struct Line {
    long length, width;
    double fingers;
    std::optional<std::pair<double, double>> drain;  // ad and pd
  };
  std::vector<Line> lines;
  int instances = 0;
  for (const auto& name : netlist.names()) {
    for (const auto& element : netlist.subcircuit(name).elements) {
      if (detail::lower(element.model) != detail::lower(card)) continue;
      const std::string where = netlist.path().string() + ": " + name + "/" + element.name;
      const auto value = [&](const std::string& key, const std::string& fallback) {
        const auto found = element.parameters.find(key);
        if (found == element.parameters.end() && fallback.empty()) throw KitError(where + " gives no " + key);
        return detail::spice_number(found == element.parameters.end() ? fallback : found->second, where + " " + key);
      };
      const double length = value("l", "");
      const double width = value("w", "");
      const double fingers = value("ng", "1");
      if (!(length > 0) || !(width > 0) || !(fingers >= 1) || fingers != std::floor(fingers)) {
        throw KitError(where + ": l, w and ng must be positive and ng whole");
      }
      ++instances;
      Line line{picometres(length), picometres(width / fingers), fingers, std::nullopt};
      if (element.parameters.count("ad") && element.parameters.count("pd")) {
        line.drain = std::make_pair(value("ad", ""), value("pd", ""));
      }
      lines.push_back(line);
      if (at_length && picometres(length) != picometres(*at_length)) continue;
      ++lengths[picometres(length)];
      ++widths[picometres(width / fingers)];
    }
  }
  if (instances == 0) throw KitError(netlist.path().string() + " has no instance of " + card);
  if (lengths.empty()) {
    char text[32];
    std::snprintf(text, sizeof text, "%.10g nm", *at_length * 1e9);
    throw KitError(netlist.path().string() + " has no instance of " + card + " at l = " + text);
  }

  TestDevice device;
  device.card = card;
  device.kit = Kit::sg13g2;
  const auto length = most_frequent(lengths);
  const auto width = most_frequent(widths);
  device.length = length.first * 1e-12;
  device.width = width.first * 1e-12;
  device.instances = instances;
  device.at_length = length.second;
  device.at_width = width.second;

  // The drain junction of the most frequent single-finger line of that size, the smaller area on a tie.
  std::map<std::pair<long long, long>, int> drains;
  for (const auto& line : lines) {
    if (line.length != length.first || line.width != width.first || line.fingers != 1 || !line.drain) continue;
    ++drains[{std::llround(line.drain->first * 1e24), picometres(line.drain->second)}];
  }
  std::pair<std::pair<long long, long>, int> drain{{0, 0}, 0};
  for (const auto& [value, count] : drains) {
    if (count > drain.second) drain = {value, count};
  }
  device.drain_area = drain.first.first * 1e-24;
  device.drain_perimeter = drain.first.second * 1e-12;
  return device;
}

TestDevice test_device(const Paths& paths, const std::string& card) {
  if (kit_of_card(card) == Kit::asap7) {
    TestDevice device;
    device.card = card;
    device.length = 20e-9;
    device.nfin = 1;
    return device;
  }
  // Every deck of a card asks for its device, so each netlist and card is read once a process. The device of a card
  // for another length is the most frequent finger width at that length.
  static std::map<std::pair<std::string, std::string>, TestDevice> read;
  const auto key = std::make_pair(paths.sg13g2_netlist().string(), card);
  const auto found = read.find(key);
  if (found != read.end()) return found->second;
  return read.emplace(key, planar_device(Netlist::read(paths.sg13g2_netlist()), kit_device(card), card_length(card)))
      .first->second;
}

std::string device_text(const TestDevice& device) {
  const auto nanometres = [](double metres) {
    char text[32];
    std::snprintf(text, sizeof text, "%.10g nm", metres * 1e9);
    return std::string(text);
  };
  if (device.kit == Kit::asap7) return "nfin = " + std::to_string(static_cast<int>(device.nfin)) + ", l = " +
                                       nanometres(device.length);
  return "w = " + nanometres(device.width) + ", l = " + nanometres(device.length) + ", ng = 1";
}

// DECK LINES
DeviceDeck device_deck(const Paths& paths, const Corner& corner, const TestDevice& device) {
  if (corner.kit != device.kit) {
    throw KitError("card " + device.card + " is run at a corner of " + kit_name(corner.kit));
  }
  DeviceDeck deck;
  if (device.kit == Kit::asap7) {
    const auto models = paths.model_file(corner.name);
    const auto osdi = paths.bsimcmg_osdi();
    deck.models = ".include " + models.string();
    deck.spiceinit = "osdi " + osdi.string() + "\n";
    deck.inputs = {models, osdi};
    deck.instance = "n1 d g s b " + device.card + " l=20n nfin=1";
    deck.ids = "@n1[ids]";
    deck.gms = "-@n1[didsdvs]";
    deck.gmg = "@n1[didsdvg]";
    deck.gmd = "@n1[didsdvd]";
    deck.cgg = "@n1[cgg]";
    deck.cgs = "@n1[cgs]";
    deck.cgd = "@n1[cgd]";
    return deck;
  }

  // PSP 103 INSIDE THE KIT'S SUBCIRCUIT
  // The device has no didsdvs. Under the mirror of a p-type card gm, gds and gmb come out positive, and
  // g_ms = gm + gds + gmb. Its cgg, cgs and cgd leave out the overlap, which cgsol and cgdol give.
  const auto models = existing_file(paths.sg13g2_models(), "SG13G2 model library");
  const auto osdi = existing_file(paths.psp_osdi(), "PSP 103 OSDI file");
  deck.models = ".lib " + models.string() + " " + model_section(corner);
  deck.spiceinit = "osdi " + osdi.string() + "\n";
  deck.inputs = {models, osdi};
  deck.instance = "x1 d g s b " + device.card + " w=" + spice_length(device.width) + " l=" +
                  spice_length(device.length) + " ng=1 m=1";
  const std::string op = "@n.x1.n" + device.card;
  deck.ids = op + "[ids]";
  deck.gms = op + "[gm]+" + op + "[gds]+" + op + "[gmb]";
  deck.gmg = op + "[gm]";
  deck.gmd = op + "[gds]";
  deck.cgg = op + "[cgg]+" + op + "[cgsol]+" + op + "[cgdol]";
  deck.cgs = op + "[cgs]+" + op + "[cgsol]";
  deck.cgd = op + "[cgd]+" + op + "[cgdol]";
  return deck;
}

std::string saved_vectors(const std::vector<std::string>& expressions) {
  static const std::regex vector(R"(@[A-Za-z0-9_.]+\[[A-Za-z0-9_]+\])");
  std::vector<std::string> found;
  for (const auto& expression : expressions) {
    for (auto match = std::sregex_iterator(expression.begin(), expression.end(), vector); match != std::sregex_iterator();
         ++match) {
      if (!listed(found, match->str())) found.push_back(match->str());
    }
  }
  std::string text;
  for (const auto& name : found) text += (text.empty() ? "" : " ") + name;
  return text;
}

}  // namespace eracm::kit
