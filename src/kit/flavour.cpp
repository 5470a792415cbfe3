#include "kit/kit.h"

namespace eracm::kit {

// FLAVOURS
std::string suffix(Flavour flavour) {
  switch (flavour) {
    case Flavour::R: return "R";
    case Flavour::L: return "L";
    case Flavour::SL: return "SL";
  }
  throw KitError("unknown flavour");
}

std::string threshold_tag(Flavour flavour) {
  switch (flavour) {
    case Flavour::R: return "RVT";
    case Flavour::L: return "LVT";
    case Flavour::SL: return "SLVT";
  }
  throw KitError("unknown flavour");
}

Flavour parse_flavour(const std::string& text) {
  if (text == "R") return Flavour::R;
  if (text == "L") return Flavour::L;
  if (text == "SL") return Flavour::SL;
  throw KitError("unknown flavour \"" + text + "\" (expected R, L or SL)");
}

Flavour flavour_of_cell(const std::string& cell) {
  const std::string marker = "_ASAP7_75t_";
  const auto place = cell.rfind(marker);
  if (place == std::string::npos || place == 0) throw KitError("cell " + cell + " has no _ASAP7_75t_<flavour> ending");
  try {
    return parse_flavour(cell.substr(place + marker.size()));
  } catch (const KitError&) {
    throw KitError("cell " + cell + " has no _ASAP7_75t_R, _L or _SL ending");
  }
}

// CARDS
CardPair kit_cards(Flavour flavour) {
  switch (flavour) {
    case Flavour::R: return {"nmos_rvt", "pmos_rvt"};
    case Flavour::L: return {"nmos_lvt", "pmos_lvt"};
    case Flavour::SL: return {"nmos_slvt", "pmos_slvt"};
  }
  throw KitError("unknown flavour");
}

CardPair fitted_cards(Flavour flavour) {
  return kit_cards(flavour);
}

std::string eracm_card(const std::string& kit_card) {
  kit_of_card(kit_card);
  return "eracm_" + kit_card;
}

}  // namespace eracm::kit
