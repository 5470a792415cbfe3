#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "deck/deck.h"
#include "fit/detail.h"
#include "kit/detail.h"
#include "fit/fit.h"

namespace eracm::fit {

namespace {

const std::map<std::string, std::string>& units() {
  static const std::map<std::string, std::string> table = {
      {"type", "-"},  {"is", "A"},     {"n", "-"},       {"ideality", "-"}, {"vt0", "V"},  {"cox", "F"},  {"sigma", "V/V"}, {"vdibl", "V"}, {"gain", "-"}, {"zeta", "-"},
      {"theta", "-"}, {"lambda", "1/V"}, {"msat", "-"}, {"cgso", "F"}, {"cgdo", "F"}, {"lref", "m"}, {"wref", "m"},
      {"cj", "F/m^2"}, {"mj", "-"}, {"pb", "V"}, {"cjsw", "F/m"}, {"mjsw", "-"}, {"pbsw", "V"},
  };
  return table;
}

// The extracted_* rows: values a row, unit, whether the row may repeat, and the field of a single row.
struct Row {
  std::size_t values = 1;
  std::string unit;
  bool repeats = false;
  double* (*single)(ExtractionData&) = nullptr;
};

const std::map<std::string, Row>& rows() {
  static const std::map<std::string, Row> table = {
      {"extracted_is", {1, "A", false, [](ExtractionData& d) { return &d.is; }}},
      {"extracted_is_spread", {1, "-", false, [](ExtractionData& d) { return &d.spread; }}},
      {"extracted_n_gms_gmg", {1, "-", false, [](ExtractionData& d) { return &d.n_ratio; }}},
      {"extracted_n_vp_slope", {1, "-", false, [](ExtractionData& d) { return &d.n_slope; }}},
      {"extracted_vt0", {1, "V", false, [](ExtractionData& d) { return &d.vt0; }}},
      {"extracted_ideality", {1, "-", false, [](ExtractionData& d) { return &d.ideality; }}},
      {"extracted_ideality_read", {1, "-", false, [](ExtractionData& d) { return &d.ideality_read; }}},
      {"extracted_ideality_readings", {1, "-", false, [](ExtractionData& d) { return &d.ideality_readings; }}},
      {"extracted_vp_worst_residual", {1, "V", false, [](ExtractionData& d) { return &d.vp_worst_residual; }}},
      {"extracted_vp", {2, "V", true, nullptr}},
      {"extracted_left_out", {1, "V", true, nullptr}},
      {"extracted_departure_vg", {1, "V", false, [](ExtractionData& d) { return &d.departure_gate; }}},
      {"extracted_departure", {2, "-", true, nullptr}},
  };
  return table;
}

// SG13G2's parameter files take the device's middle name and polarity, and the length tag of a card for another
// length: lv_n.param for sg13_lv_nmos, lv_n_l150.param for sg13_lv_nmos_l150.
std::string sg13g2_stem(const std::string& card) {
  const std::string device = kit::kit_device(card);
  const std::string prefix = "sg13_";
  return device.substr(prefix.size(), device.size() - prefix.size() - 4) + device.substr(device.size() - 4, 1) +
         card.substr(device.size());
}

const std::vector<kit::Flavour>& flavours() {
  static const std::vector<kit::Flavour> all = {kit::Flavour::R, kit::Flavour::L, kit::Flavour::SL};
  return all;
}

std::vector<std::string> words(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> result;
  for (std::string word; stream >> word;) result.push_back(word);
  return result;
}

std::string read_whole(const std::filesystem::path& file) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream) throw FitError("cannot read " + file.string());
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

// Written to a temporary name and renamed, so a failed run leaves the previous file in place.
void write_whole(const std::filesystem::path& file, const std::string& text) {
  if (file.has_parent_path()) std::filesystem::create_directories(file.parent_path());
  auto temporary = file;
  temporary += ".tmp";
  {
    std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
    stream << text;
    if (!stream.flush()) throw FitError("cannot write " + temporary.string());
  }
  std::filesystem::rename(temporary, file);
}

std::string percent(double fraction) {
  std::ostringstream text;
  text.precision(fraction < 0.1 ? 2 : 3);
  text << fraction * 100 << " %";
  return text.str();
}

std::string figure(double value, int digits = 4) {
  std::ostringstream text;
  text.precision(digits);
  text << value;
  return text.str();
}

std::string names(const std::vector<std::string>& list) {
  if (list.empty()) return "none";
  std::string text;
  for (const auto& name : list) text += (text.empty() ? "" : ", ") + name;
  return text;
}

std::string bias(const Errors& errors) {
  std::string text = "V_G = " + deck::number(errors.at.vg) + " V, ";
  text += errors.exchanged ? "V_S = " + deck::number(errors.at.vs) + " V (exchanged)"
                           : "V_D = " + deck::number(errors.at.vd) + " V";
  return text;
}

}  // namespace

// NAMES
std::string parameter_file_name(const std::string& card) {
  for (const auto flavour : flavours()) {
    const auto pair = kit::kit_cards(flavour);
    if (card == pair.nmos) return kit::suffix(flavour) + "_n.param";
    if (card == pair.pmos) return kit::suffix(flavour) + "_p.param";
  }
  for (const auto& device : kit::device_cards(kit::Kit::sg13g2)) {
    if (card == device) return sg13g2_stem(device) + ".param";
  }
  throw FitError("card " + card + " belongs to no flavour");
}

std::string card_of_parameter_file(const std::filesystem::path& file) {
  const std::string stem = file.stem().string();
  for (const auto& device : kit::device_cards(kit::Kit::sg13g2)) {
    if (file.extension() == ".param" && stem == sg13g2_stem(device)) return device;
  }
  const auto split = stem.rfind('_');
  if (file.extension() != ".param" || split == std::string::npos) {
    throw FitError(file.string() + ": not a <flavour>_<n|p>.param file");
  }
  const std::string polarity = stem.substr(split + 1);
  if (polarity != "n" && polarity != "p") throw FitError(file.string() + ": polarity must be n or p");
  try {
    const auto pair = kit::kit_cards(kit::parse_flavour(stem.substr(0, split)));
    return polarity == "n" ? pair.nmos : pair.pmos;
  } catch (const kit::KitError& error) {
    throw FitError(file.string() + ": " + error.what());
  }
}

// PARAMETER FILES
std::string parameter_text(const Result& result, const std::string& command) {
  const auto& p = result.parameters;
  const auto& measured = result.measured;
  std::ostringstream text;
  const std::string model_name = kit::device_model(result.corner.kit);
  text << "# Generated by `" << command << "` from the " << model_name << " card " << result.card << ". Do not edit.\n";

  text << "#\n# MODEL CORE\n"
       << "# The card of the fitted model. is, n and vt0 are solved so that the extraction on the model returns the\n"
       << "# extracted figures below, and a last pass fits a scale of is with the terms; msat "
       << (result.msat_fitted ? "fitted" : "held at 4") << ". "
       << (result.junction ? "cj to pbsw are fitted to the junction capacitances of the kit's device."
                           : "cj and cjsw are 0, since the kit's cells give no junction areas.")
       << "\n";
  for (const auto& name : model::parameter_names()) {
    text << name << " = " << deck::number(model::get(p, name)) << " " << units().at(name) << "\n";
  }

  text << "#\n# EXTRACTED FROM " << kit::detail::upper(model_name) << "\n"
       << "# V_S sweeps at " << kit::device_text(result.device) << ", " << figure(result.corner.nom_temperature)
       << " C and V_D = "
       << figure(result.corner.nom_voltage) << " V. At each V_G, V_P is\n"
       << "# the V_S where I_F/(phi_t g_ms) crosses " << figure(crossing_ratio)
       << " times the ideality m (extracted_ideality) and I_S is I_F/3 there. The V_P line\n"
       << "# V_P = (V_G - extracted_vt0)/extracted_n_vp_slope is fitted to the extracted_vp rows (V_G, V_P). The ideality\n"
       << "# is read as I_F/(phi_t g_ms) over the universal curve at i_f = " << figure(ideality_level)
       << " on every sweep where V_DS is at least " << figure(ideality_drain_phit) << " phi_t\n"
       << "# and the leakage guard passes: extracted_ideality_read is the median of extracted_ideality_readings such\n"
       << "# readings. " << (result.weak_term == WeakTerm::ideality
                                 ? "The crossings are taken at that median."
                                 : "The crossings are taken at m = 1, the paper's, which the card holds.")
       << "\n";
  text << "extracted_is = " << deck::number(measured.is) << " A\n";
  text << "extracted_is_spread = " << deck::number(measured.spread) << " -\n";
  text << "extracted_n_gms_gmg = " << deck::number(measured.n_ratio) << " -\n";
  text << "extracted_n_vp_slope = " << deck::number(measured.n_slope) << " -\n";
  text << "extracted_vt0 = " << deck::number(measured.vt0) << " V\n";
  text << "extracted_vp_worst_residual = " << deck::number(measured.vp_worst_residual) << " V\n";
  text << "extracted_ideality = " << deck::number(measured.ideality) << " -\n";
  text << "extracted_ideality_read = " << deck::number(measured.ideality_read) << " -\n";
  text << "extracted_ideality_readings = " << measured.readings.size() << " -\n";
  for (const auto& crossing : measured.crossings) {
    text << "extracted_vp = " << deck::number(crossing.vg) << " " << deck::number(crossing.vs) << " V\n";
  }
  for (const double vg : measured.left_out) text << "extracted_left_out = " << deck::number(vg) << " V\n";
  text << "# Departure from the universal curve, I_F/(phi_t g_ms) over (1 + sqrt(1 + i_f))/2, as rows (i_f, ratio)\n"
       << "# on the sweep at V_G = extracted_departure_vg.\n";
  text << "extracted_departure_vg = " << deck::number(measured.departure_gate) << " V\n";
  for (const auto& departure : measured.departures) {
    text << "extracted_departure = " << deck::number(departure.level) << " " << deck::number(departure.ratio)
         << " -\n";
  }

  text << "#\n# FIT\n";
  text << "# weak-inversion term: " << weak_term_name(result.weak_term) << "\n";
  text << "# extraction on the model before the last pass: I_S = " << figure(result.core_extraction.is, 6)
       << " A, n = " << figure(result.core_extraction.n_ratio, 6) << ", V_T0 = "
       << figure(result.core_extraction.vt0, 6) << " V\n";
  text << "# scale of is from the last pass: " << figure(result.is_scale, 4) << "\n";
  text << "# extraction on the model: I_S = " << figure(result.model_extraction.is, 6)
       << " A, n = " << figure(result.model_extraction.n_ratio, 6) << ", V_T0 = "
       << figure(result.model_extraction.vt0, 6) << " V\n";
  text << "# I-V error on fit points: worst " << percent(result.fit_points.worst) << " at " << bias(result.fit_points)
       << ", median " << percent(result.fit_points.median) << " over " << result.fit_points.points << " points\n";
  text << "# I-V error on held-back points: worst " << percent(result.held_back.worst) << " at "
       << bias(result.held_back) << ", median " << percent(result.held_back.median) << " over "
       << result.held_back.points << " points\n";
  text << "# parameters at a range limit: " << names(result.at_limit) << "\n";
  text << "# C-V error: worst " << percent(result.cv.worst) << " (" << result.cv.name << " at V_G = "
       << deck::number(result.cv.at.vg) << " V, V_D = " << deck::number(result.cv.at.vd) << " V), median "
       << percent(result.cv.median) << "\n";
  return text.str();
}

void write_parameter_file(const std::filesystem::path& file, const Result& result, const std::string& command) {
  write_whole(file, parameter_text(result, command));
}

ParameterFile parse_parameter_file(const std::string& text, const std::string& source) {
  ParameterFile file;
  auto& data = file.extracted;
  std::set<std::string> seen;
  std::istringstream stream(text);
  std::size_t number = 0;
  for (std::string line; std::getline(stream, line);) {
    ++number;
    const auto fields = words(line);
    if (fields.empty() || fields.front().front() == '#') continue;

    const std::string where = source + " line " + std::to_string(number);
    if (fields.size() < 4 || fields[1] != "=") throw FitError(where + ": expected `name = value unit`");
    const std::string& name = fields[0];
    const auto row = rows().find(name);
    const auto unit = units().find(name);
    if (row == rows().end() && unit == units().end()) throw FitError(where + ": unknown row " + name);
    const std::size_t width = row == rows().end() ? 1 : row->second.values;
    const std::string& expected_unit = row == rows().end() ? unit->second : row->second.unit;
    if (fields.size() != width + 3) {
      throw FitError(where + ": " + name + " takes " + std::to_string(width) + (width == 1 ? " value" : " values") +
                     " and a unit");
    }
    const bool repeats = row != rows().end() && row->second.repeats;
    if (!repeats && !seen.insert(name).second) throw FitError(where + ": " + name + " repeats");
    seen.insert(name);
    if (fields.back() != expected_unit) {
      throw FitError(where + ": unit of " + name + " is " + fields.back() + ", expected " + expected_unit);
    }

    std::vector<double> values;
    for (std::size_t index = 2; index < 2 + width; ++index) {
      double value = 0;
      const auto& word = fields[index];
      const auto parsed = std::from_chars(word.data(), word.data() + word.size(), value);
      if (parsed.ec != std::errc() || parsed.ptr != word.data() + word.size() || !std::isfinite(value)) {
        throw FitError(where + ": " + word + " is not a finite number");
      }
      values.push_back(value);
    }

    if (row == rows().end()) {
      try {
        model::set(file.core, name, values[0]);
      } catch (const std::runtime_error& error) {
        throw FitError(where + ": " + error.what());
      }
    } else if (name == "extracted_vp") {
      if (!data.pinch.empty() && !(values[0] > data.pinch.back().vg)) {
        throw FitError(where + ": V_G of extracted_vp does not rise");
      }
      data.pinch.push_back({values[0], values[1]});
    } else if (name == "extracted_left_out") {
      data.left_out.push_back(values[0]);
    } else if (name == "extracted_departure") {
      Departure departure;
      departure.level = values[0];
      departure.ratio = values[1];
      data.departures.push_back(departure);
    } else {
      *row->second.single(data) = values[0];
    }
  }

  for (const auto& name : model::parameter_names()) {
    if (!seen.count(name)) throw FitError(source + ": parameter " + name + " is missing");
  }
  for (const auto& [name, row] : rows()) {
    if (!seen.count(name) && !(name == "extracted_left_out")) throw FitError(source + ": row " + name + " is missing");
  }

  // Check of the line rows against the V_P rows
  if (static_cast<int>(data.pinch.size()) < minimum_crossings) {
    throw FitError(source + ": " + std::to_string(data.pinch.size()) + " extracted_vp rows, at least " +
                   std::to_string(minimum_crossings) + " are needed");
  }
  if (data.departures.size() != departure_levels().size()) {
    throw FitError(source + ": " + std::to_string(data.departures.size()) + " extracted_departure rows, expected " +
                   std::to_string(departure_levels().size()));
  }
  for (std::size_t index = 0; index < data.departures.size(); ++index) {
    if (data.departures[index].level != departure_levels()[index]) {
      throw FitError(source + ": extracted_departure row " + std::to_string(index + 1) + " is at i_f = " +
                     deck::number(data.departures[index].level) + ", expected " +
                     deck::number(departure_levels()[index]));
    }
  }
  const auto line = fit_pinch_line(data.pinch, source);
  const auto agrees = [](double written, double computed, double tolerance) {
    return std::fabs(written - computed) <= tolerance * std::max(1.0, std::fabs(computed));
  };
  if (!agrees(data.n_slope, line.n_slope, 1e-9) || !agrees(data.vt0, line.vt0, 1e-9) ||
      !agrees(data.vp_worst_residual, line.worst_residual, 1e-9)) {
    throw FitError(source + ": the extracted_vp rows give n " + deck::number(line.n_slope) + ", V_T0 " +
                   deck::number(line.vt0) + " V and a worst residual of " + deck::number(line.worst_residual) +
                   " V, which the line rows do not match");
  }
  return file;
}

model::Parameters parse_parameters(const std::string& text, const std::string& source) {
  return parse_parameter_file(text, source).core;
}

model::Parameters read_parameter_file(const std::filesystem::path& file) {
  return parse_parameters(read_whole(file), file.string());
}

ExtractionData read_extraction_data(const std::filesystem::path& file) { return read_whole_parameter_file(file).extracted; }

ParameterFile read_whole_parameter_file(const std::filesystem::path& file) {
  return parse_parameter_file(read_whole(file), file.string());
}

double pinch_line(const ExtractionData& data, double vg) { return (vg - data.vt0) / data.n_slope; }

// MODEL CARDS
std::string model_cards_text(const std::vector<std::filesystem::path>& parameter_files, const std::string& command) {
  std::ostringstream text;
  text << "* Generated by `" << command << "` from the parameter files";
  for (const auto& file : parameter_files) text << " " << file.filename().string();
  text << ". Do not edit.\n";

  for (const auto& file : parameter_files) {
    const auto card = card_of_parameter_file(file);
    const auto parameters = read_parameter_file(file);
    if (parameters.type != card_type(card)) throw FitError(file.string() + ": type does not match card " + card);
    text << "\n.model " << kit::eracm_card(card) << " eracm";
    int on_line = 0;
    for (const auto& name : model::parameter_names()) {
      if (on_line++ % 5 == 0) text << "\n+";
      text << " " << name << "=" << deck::number(model::get(parameters, name));
    }
    text << "\n";
  }
  return text.str();
}

std::string card_library_name(const std::string& corner) { return "eracm_" + corner + ".lib"; }

std::string card_library_name(const kit::Corner& corner) {
  return corner.kit == kit::Kit::asap7 ? card_library_name(corner.name)
                                       : "eracm_" + kit::kit_name(corner.kit) + "_" + corner.name + ".lib";
}

void write_model_cards(const std::filesystem::path& library, const std::vector<std::filesystem::path>& parameter_files,
                       const std::string& command) {
  write_whole(library, model_cards_text(parameter_files, command));
}

std::map<std::string, model::Parameters> parse_model_cards(const std::string& text, const std::string& source) {
  std::map<std::string, model::Parameters> cards;
  std::map<std::string, std::set<std::string>> seen;
  std::string open;
  std::istringstream lines(text);
  std::string line;
  std::size_t number_of_line = 0;

  const auto close = [&]() {
    if (open.empty()) return;
    for (const auto& name : model::parameter_names()) {
      if (!seen[open].count(name)) throw FitError(source + ": card " + open + " has no " + name);
    }
    open.clear();
  };

  while (std::getline(lines, line)) {
    ++number_of_line;
    const std::string where = source + ":" + std::to_string(number_of_line);
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    if (words.empty() || words.front().front() == '*') continue;

    if (words.front() == ".model") {
      close();
      if (words.size() != 3 || words[2] != "eracm") throw FitError(where + ": \"" + line + "\" is not an eracm card");
      if (cards.count(words[1])) throw FitError(where + ": card " + words[1] + " is repeated");
      open = words[1];
      cards[open] = model::Parameters{};
      continue;
    }
    if (words.front() != "+" || open.empty()) throw FitError(where + ": \"" + line + "\" is neither a card nor its continuation");

    for (std::size_t at = 1; at < words.size(); ++at) {
      const auto equals = words[at].find('=');
      if (equals == std::string::npos) throw FitError(where + ": \"" + words[at] + "\" is not NAME=VALUE");
      const std::string name = words[at].substr(0, equals);
      const std::string value = words[at].substr(equals + 1);
      const auto& names = model::parameter_names();
      if (std::find(names.begin(), names.end(), name) == names.end()) {
        throw FitError(where + ": card " + open + " has an unknown parameter " + name);
      }
      if (!seen[open].insert(name).second) throw FitError(where + ": card " + open + " repeats " + name);
      char* end = nullptr;
      const double number = std::strtod(value.c_str(), &end);
      if (value.empty() || end != value.c_str() + value.size() || !std::isfinite(number)) {
        throw FitError(where + ": \"" + value + "\" is not a number for " + name);
      }
      if (name == "type") {
        if (number != 1 && number != -1) throw FitError(where + ": type must be 1 or -1");
        cards[open].type = static_cast<int>(number);
      } else {
        model::set(cards[open], name, number);
      }
    }
  }
  close();
  if (cards.empty()) throw FitError(source + ": no model card");
  return cards;
}

std::map<std::string, model::Parameters> read_model_cards(const std::filesystem::path& library) {
  return parse_model_cards(read_whole(library), library.string());
}

// EXTRACTION REPORT
std::string extraction_report_text(const std::vector<Result>& results, const std::string& command) {
  if (results.empty()) throw FitError("extraction report: no card");
  const auto& first = results.front();
  for (const auto& result : results) {
    if (result.corner.name != first.corner.name || result.corner.nom_voltage != first.corner.nom_voltage ||
        result.corner.nom_temperature != first.corner.nom_temperature || result.model_file != first.model_file) {
      throw FitError("extraction report: card " + result.card + " is of another corner than card " + first.card);
    }
  }
  if (first.model_file.empty()) {
    throw FitError("extraction report: the model file of card " + first.card + " is not named");
  }
  const double phit = model::thermal_voltage(first.corner.nom_temperature);
  const bool asap7 = first.corner.kit == kit::Kit::asap7;
  std::ostringstream text;
  if (asap7) {
    text << "Generated by `" << command << "` from ngspice runs of the BSIM-CMG cards in "
         << "$PDK_ROOT/asap7/models/ngspice/" << first.model_file << ". Do not edit.\n\n";
  } else {
    text << "Generated by `" << command << "` from ngspice runs of the PSP 103 devices in "
         << "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/" << first.model_file << ". Do not edit.\n\n";
  }
  text << "# Extraction and fit\n\n";
  if (asap7) {
    text << "Every card is run at nfin = 1, l = 20 nm and ";
  } else {
    text << "Every device is run inside the kit's subcircuit at one finger, with the length and finger width that most "
         << "of the standard cells' instances of it carry (rows Test device and Instances), and at ";
  }
  text << figure(first.corner.nom_temperature) << " C in type-normalised voltages, with " << first.simulator
       << ". I_S, n and V_T0 are those of the V_S sweeps at V_D = " << figure(first.corner.nom_voltage)
       << " V, where I_F/(phi_t g_ms) crosses " << figure(crossing_ratio)
       << " times the ideality m of the crossings, and a crossing is kept when its current is at least "
       << figure(guard_factor) << " times that " << figure(guard_offset_phit) << " m phi_t (" << figure(guard_offset(phit), 3)
       << " V at m = 1) further along V_S. The ideality is read as I_F/(phi_t g_ms) over the universal curve at i_f = "
       << figure(ideality_level) << " on every sweep where V_DS is at least " << figure(ideality_drain_phit)
       << " phi_t and the point passes the same guard, and its median is m. The departure from the universal curve is measured over (1 + sqrt(1 + i_f))/2 on "
       << "the sweep at V_G = " << figure(first.measured.departure_gate)
       << " V. I-V errors are relative and count only currents above 1 nA. "
       << "The fit weighs I-V points with V_G at the rail " << figure(rail_weight) << " times, the others with V_G within "
       << figure(strong_span) << " V of the rail " << figure(strong_weight) << " times, points with V_G within "
       << figure(switching_span) << " V of half the rail " << figure(switching_weight)
       << " times at every V_D, and C-V points " << figure(capacitance_weight) << " times. "
       << "The core is solved for the extraction, and a last pass then fits a scale of is between "
       << figure(scale_low) << " and " << figure(scale_high) << " with the terms.\n\n";

  auto row = [&](const std::string& label, auto value_of) {
    text << "| " << label << " |";
    for (const auto& result : results) text << " " << value_of(result) << " |";
    text << "\n";
  };
  text << "| Figure |";
  for (const auto& result : results) text << " " << result.card << " |";
  text << "\n| --- |";
  for (std::size_t index = 0; index < results.size(); ++index) text << " --- |";
  text << "\n";

  if (!asap7) {
    row("Test device", [](const Result& r) { return kit::device_text(r.device); });
    row("Instances at this length / finger width / all", [](const Result& r) {
      return std::to_string(r.device.at_length) + " / " + std::to_string(r.device.at_width) + " / " +
             std::to_string(r.device.instances);
    });
  }
  row("I_S (A)", [](const Result& r) { return figure(r.measured.is); });
  row("I_S spread (max/min)", [](const Result& r) { return figure(r.measured.spread); });
  row("n from g_ms/g_mg", [](const Result& r) { return figure(r.measured.n_ratio); });
  row("n from the V_P slope", [](const Result& r) { return figure(r.measured.n_slope); });
  row("V_T0 (V)", [](const Result& r) { return figure(r.measured.vt0); });
  row("Ideality read (median / readings)", [](const Result& r) {
    return figure(r.measured.ideality_read) + " / " + std::to_string(r.measured.readings.size());
  });
  row("Weak-inversion term, m of the crossings",
      [](const Result& r) { return weak_term_name(r.weak_term) + ", " + figure(r.measured.ideality); });
  row("Crossings used / left out", [](const Result& r) {
    return std::to_string(r.measured.crossings.size()) + " / " + std::to_string(r.measured.left_out.size());
  });
  for (std::size_t level = 0; level < departure_levels().size(); ++level) {
    row("Departure at i_f = " + figure(departure_levels()[level]),
        [level](const Result& r) { return figure(r.measured.departures.at(level).ratio); });
  }
  row("I-V error on fit points, worst / median",
      [](const Result& r) { return percent(r.fit_points.worst) + " / " + percent(r.fit_points.median); });
  row("Worst fit point", [](const Result& r) { return bias(r.fit_points); });
  row("I-V error on held-back points, worst / median",
      [](const Result& r) { return percent(r.held_back.worst) + " / " + percent(r.held_back.median); });
  row("Worst held-back point", [](const Result& r) { return bias(r.held_back); });
  row("C-V error, worst / median", [](const Result& r) { return percent(r.cv.worst) + " / " + percent(r.cv.median); });
  row("Worst C-V point", [](const Result& r) {
    return r.cv.name + " at V_G = " + deck::number(r.cv.at.vg) + " V, V_D = " + deck::number(r.cv.at.vd) + " V";
  });
  row("Parameters at a range limit", [](const Result& r) { return names(r.at_limit); });
  row("Model core is, n, vt0", [](const Result& r) {
    return figure(r.parameters.is) + " A, " + figure(r.parameters.n) + ", " + figure(r.parameters.vt0) + " V";
  });
  row("Model ideality, sigma, vdibl, gain", [](const Result& r) {
    return figure(r.parameters.ideality) + ", " + figure(r.parameters.sigma) + ", " + figure(r.parameters.vdibl) +
           " V, " + figure(r.parameters.gain);
  });
  row("Scale of is from the last pass", [](const Result& r) { return figure(r.is_scale, 4); });
  row("I_S of the extraction on the model", [](const Result& r) { return figure(r.model_extraction.is); });
  row("Outer iterations / fit steps",
      [](const Result& r) { return std::to_string(r.outer_iterations) + " / " + std::to_string(r.fit_steps); });

  if (std::any_of(results.begin(), results.end(), [](const Result& r) { return r.junction.has_value(); })) {
    text << "\n## Junctions\n\n"
         << "The source and drain junction capacitances are PSP 103's own (its cjs and cjd), read on a device of the "
         << "card's test size with drain, gate and source at the rail and the body swept from "
         << figure(junction::forward_span) << " V forward to " << figure(first.corner.nom_voltage)
         << " V reverse in " << figure(1e3 * junction::bias_step) << " mV steps. The drain carries the ad and pd of "
         << "the most frequent single-finger line of that size in the cells, and the source the same area and twice "
         << "the perimeter, so that the two sides tell the area and perimeter parts apart. cj, mj, pb, cjsw, mjsw "
         << "and pbsw are fitted on the relative capacitance error of both sides at every bias. The charge error is "
         << "that of the charge taken from 0 V to the rail.\n\n";
    text << "| Figure |";
    for (const auto& result : results) text << " " << result.card << " |";
    text << "\n| --- |";
    for (std::size_t index = 0; index < results.size(); ++index) text << " --- |";
    text << "\n";
    const auto junction_row = [&](const std::string& label, auto value_of) {
      row(label, [&](const Result& r) { return r.junction ? value_of(r, *r.junction) : std::string("none"); });
    };
    junction_row("Drain ad (m^2), pd (m)", [](const Result&, const JunctionFit& j) {
      return figure(j.device.drain.area) + ", " + figure(j.device.drain.perimeter);
    });
    junction_row("Source as (m^2), ps (m)", [](const Result&, const JunctionFit& j) {
      return figure(j.device.source.area) + ", " + figure(j.device.source.perimeter);
    });
    junction_row("cj (F/m^2), mj, pb (V)", [](const Result& r, const JunctionFit&) {
      return figure(r.parameters.cj) + ", " + figure(r.parameters.mj) + ", " + figure(r.parameters.pb);
    });
    junction_row("cjsw (F/m), mjsw, pbsw (V)", [](const Result& r, const JunctionFit&) {
      return figure(r.parameters.cjsw) + ", " + figure(r.parameters.mjsw) + ", " + figure(r.parameters.pbsw);
    });
    junction_row("Capacitance error, worst / median",
                 [](const Result&, const JunctionFit& j) { return percent(j.worst) + " / " + percent(j.median); });
    junction_row("Worst capacitance point", [](const Result&, const JunctionFit& j) {
      return j.worst_side + " at " + figure(std::fabs(j.worst_bias)) + (j.worst_bias < 0 ? " V forward" : " V reverse");
    });
    junction_row("Charge error from 0 V to the rail, worst",
                 [](const Result&, const JunctionFit& j) { return percent(j.charge_worst) + " (" + j.charge_side + ")"; });
    junction_row("Parameters at a range limit", [](const Result&, const JunctionFit& j) { return names(j.at_limit); });
    junction_row("Fit steps", [](const Result&, const JunctionFit& j) { return std::to_string(j.steps); });
  }

  text << "\n## Runs\n\n| Card | Deck | Cache key |\n| --- | --- | --- |\n";
  for (const auto& result : results) {
    for (const auto& run : result.runs) {
      const auto space = run.find(' ');
      text << "| " << result.card << " | " << run.substr(0, space) << " | "
           << (space == std::string::npos ? "" : run.substr(space + 1)) << " |\n";
    }
  }
  return text.str();
}

void write_extraction_report(const std::filesystem::path& report, const std::vector<Result>& results,
                             const std::string& command, const std::string& sections) {
  write_whole(report, extraction_report_text(results, command) + sections);
}

}  // namespace eracm::fit
