#include "gmid/gmid.h"

#include <algorithm>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "deck/deck.h"
#include "fit/fit.h"
#include "measure/measure.h"

namespace eracm::gmid {

namespace fs = std::filesystem;

namespace {

constexpr double bias_tolerance = 1e-9;  // V
constexpr double model_step = 1e-6;      // V; central differences on the C++ model
constexpr int points_a_decade = 10;
constexpr double first_level = 1e-3;
constexpr double last_level = 1e2;
constexpr int drain_steps = 14;          // of the rail

// Against a dense BSIM-CMG run of the six TT cards (40 points a decade, 12.5 mV steps), the 0.05 V steps alone gave
// a worst gm/I_D interpolation error of 1.66 percent, in the first V_DS interval near i_f = 8. With 0.075 V and
// 0.125 V added the worst is 0.65 percent. They are kept as the same fractions of the rail at every corner.
const std::vector<double> added_drains = {1.5, 2.5};  // in steps of the rail

double thermal_voltage(const kit::Corner& corner) { return model::thermal_voltage(corner.nom_temperature); }

double nanovolts(double value) { return std::round(value * 1e9) / 1e9; }

std::string figure(double value) {
  std::ostringstream text;
  text.precision(6);
  text << value;
  return text.str();
}

double rounded(double value, int digits) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
  return std::strtod(buffer, nullptr);
}

std::string read_whole(const fs::path& file, const std::string& what) {
  std::ifstream stream(file, std::ios::binary);
  if (!stream) throw GmidError(file.string() + ": cannot read " + what);
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

void write_whole(const fs::path& file, const std::string& text) {
  std::ofstream stream(file, std::ios::binary | std::ios::trunc);
  stream << text;
  if (!stream.flush()) throw GmidError("cannot write " + file.string());
}

void check_extracted(const fit::ExtractionData& extracted, const std::string& card) {
  const bool usable = std::isfinite(extracted.is) && extracted.is > 0 && std::isfinite(extracted.n_slope) &&
                      extracted.n_slope > 0 && std::isfinite(extracted.n_ratio) && extracted.n_ratio > 0 &&
                      std::isfinite(extracted.vt0);
  if (!usable) {
    throw GmidError(card + ": extracted values I_S " + figure(extracted.is) + " A, n " + figure(extracted.n_ratio) +
                    " and " + figure(extracted.n_slope) + ", V_T0 " + figure(extracted.vt0) + " V are not usable");
  }
}

}  // namespace

// GRID
const std::vector<double>& levels() {
  static const std::vector<double> axis = [] {
    std::vector<double> values;
    const int count = static_cast<int>(std::lround(std::log10(last_level / first_level) * points_a_decade));
    for (int k = 0; k <= count; ++k) {
      values.push_back(rounded(first_level * std::pow(10.0, static_cast<double>(k) / points_a_decade), 6));
    }
    return values;
  }();
  return axis;
}

std::vector<double> drain_voltages(double nom_voltage) {
  if (!(nom_voltage > 0) || !std::isfinite(nom_voltage)) {
    throw GmidError("the drain axis needs a positive rail, not " + figure(nom_voltage) + " V");
  }
  std::vector<double> values;
  for (const double steps : added_drains) values.push_back(nanovolts(nom_voltage * steps / drain_steps));
  for (int k = 1; k <= drain_steps; ++k) values.push_back(nanovolts(nom_voltage * k / drain_steps));
  std::sort(values.begin(), values.end());
  return values;
}

double gate_voltage(const fit::ExtractionData& extracted, double level, double phit) {
  return extracted.vt0 + extracted.n_slope * phit * model::voltage_of_level(level);
}

double universal_gm_over_id(double n, double level, double phit) { return 2 / (n * phit * (1 + std::sqrt(1 + level))); }

// TABLE
const Row& Table::at(std::size_t level, std::size_t drain) const {
  if (level >= levels.size() || drain >= drains.size()) throw GmidError(source + ": table index out of range");
  return rows.at(drain * levels.size() + level);
}

std::vector<std::string> column_names(kit::Kit kit) {
  const std::string tag = kit::device_model_tag(kit);
  return {"if", "vds", "vg", "gmid_" + tag, "gmid_eracm", "gmid_universal", "id_" + tag, "id_eracm", "id_universal"};
}

namespace {

std::vector<double> values_of(const Row& row) {
  return {row.level,          row.vds,    row.vg,       row.gmid_kit, row.gmid_eracm,
          row.gmid_universal, row.id_kit, row.id_eracm, row.id_universal};
}

Row row_of(const std::vector<double>& values) {
  Row row;
  row.level = values[0];
  row.vds = values[1];
  row.vg = values[2];
  row.gmid_kit = values[3];
  row.gmid_eracm = values[4];
  row.gmid_universal = values[5];
  row.id_kit = values[6];
  row.id_eracm = values[7];
  row.id_universal = values[8];
  return row;
}

std::vector<std::string> fields(const std::string& line) {
  std::vector<std::string> result;
  std::string field;
  std::istringstream stream(line);
  while (std::getline(stream, field, ',')) {
    const auto first = field.find_first_not_of(" \t");
    const auto last = field.find_last_not_of(" \t");
    result.push_back(first == std::string::npos ? "" : field.substr(first, last - first + 1));
  }
  if (!line.empty() && line.back() == ',') result.push_back("");
  return result;
}

bool parse_double(const std::string& text, double& value) {
  if (text.empty()) return false;
  const char* end = text.data() + text.size();
  const auto parsed = std::from_chars(text.data(), end, value);
  return parsed.ec == std::errc() && parsed.ptr == end && std::isfinite(value);
}

}  // namespace

std::string table_file_name(const std::string& card) {
  return fs::path(fit::parameter_file_name(card)).replace_extension(".csv").string();
}

std::string table_text(const Table& table, const Origin& origin, const kit::Corner& corner,
                       const std::string& command) {
  const auto& extracted = origin.extracted;
  const std::string tag = kit::device_model_tag(table.kit);
  std::ostringstream text;
  text << "# Generated by `" << command << "` from the " << kit::device_model(table.kit) << " card " << origin.card
       << " and " << origin.parameter_file << ". Do not edit.\n";
  if (table.kit == kit::Kit::asap7) {
    text << "# gm/I_D and I_D per fin against i_f and V_DS at V_S = 0, in type-normalised voltages, nfin = 1,\n"
         << "# l = 20 nm, ";
  } else {
    text << "# gm/I_D and I_D at the test device against i_f and V_DS at V_S = 0, in type-normalised voltages,\n"
         << "# " << origin.device << ", ";
  }
  text << figure(corner.nom_temperature) << " C. V_G = V_T0 + n phi_t x(i_f) with the extracted V_T0 = "
       << figure(extracted.vt0) << " V\n"
       << "# and n from the V_P slope = " << figure(extracted.n_slope) << " (n from g_ms/g_mg = "
       << figure(extracted.n_ratio) << ").\n";
  if (table.kit == kit::Kit::asap7) {
    text << "# bsimcmg: ngspice operating points, gm = didsdvg and I_D the terminal current.\n";
  } else {
    text << "# " << tag << ": ngspice operating points of the kit's subcircuit, gm of PSP 103 and I_D the terminal "
         << "current.\n";
  }
  text << "# eracm: the C++ model with " << origin.parameter_file << ", gm by central differences.\n"
       << "# universal: 2/(n phi_t (1 + sqrt(1 + i_f))) and I_S i_f with the extracted I_S = " << figure(extracted.is)
       << " A.\n"
       << "# Units: vds and vg V, gmid 1/V, id A.\n";
  const auto names = column_names(table.kit);
  for (std::size_t column = 0; column < names.size(); ++column) text << (column ? "," : "") << names[column];
  text << "\n";

  // The axes and V_G keep every digit, so that they read back as the same doubles.
  char buffer[32];
  for (const auto& row : table.rows) {
    const auto values = values_of(row);
    for (std::size_t column = 0; column < values.size(); ++column) {
      text << (column ? "," : "");
      if (column < 3) {
        text << deck::number(values[column]);
      } else {
        std::snprintf(buffer, sizeof buffer, "%.9g", values[column]);
        text << buffer;
      }
    }
    text << "\n";
  }
  return text.str();
}

// READER
Table parse_table(const std::string& text, const std::string& source) {
  std::vector<std::string> lines;
  {
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
      if (!line.empty() && line.back() == '\r') line.pop_back();
      lines.push_back(line);
    }
  }
  auto where = [&](std::size_t index) { return source + ", line " + std::to_string(index + 1); };

  // HEADER
  std::size_t index = 0;
  while (index < lines.size() && !lines[index].empty() && lines[index][0] == '#') ++index;
  if (index == lines.size()) throw GmidError(where(index) + ": no header row");
  const auto header = fields(lines[index]);
  // The kit is that whose model column the header names.
  kit::Kit kit = kit::Kit::asap7;
  for (const auto candidate : {kit::Kit::asap7, kit::Kit::sg13g2}) {
    if (std::find(header.begin(), header.end(), "gmid_" + kit::device_model_tag(candidate)) != header.end()) {
      kit = candidate;
    }
  }
  const auto names = column_names(kit);
  std::map<std::string, std::size_t> place;
  for (std::size_t column = 0; column < header.size(); ++column) {
    const auto& name = header[column];
    if (std::find(names.begin(), names.end(), name) == names.end()) {
      throw GmidError(where(index) + ": unknown column \"" + name + "\"");
    }
    if (!place.emplace(name, column).second) throw GmidError(where(index) + ": column " + name + " repeats");
  }
  for (const auto& name : names) {
    if (!place.count(name)) throw GmidError(where(index) + ": column " + name + " is missing");
  }

  // ROWS
  std::vector<Row> rows;
  std::vector<std::size_t> row_lines;
  for (++index; index < lines.size(); ++index) {
    const auto values = fields(lines[index]);
    if (values.size() != header.size()) {
      throw GmidError(where(index) + ": " + std::to_string(values.size()) + " fields, the header has " +
                      std::to_string(header.size()));
    }
    std::vector<double> numbers;
    for (const auto& name : names) {
      double value = 0;
      if (!parse_double(values[place[name]], value)) {
        throw GmidError(where(index) + ": " + name + " \"" + values[place[name]] + "\" is not a finite number");
      }
      numbers.push_back(value);
    }
    const Row row = row_of(numbers);
    for (const double positive : {row.level, row.id_kit, row.id_eracm, row.id_universal}) {
      if (!(positive > 0)) throw GmidError(where(index) + ": i_f and every I_D must be positive");
    }
    rows.push_back(row);
    row_lines.push_back(index);
  }
  if (rows.empty()) throw GmidError(where(index) + ": the table has a header and no rows");

  // GRID
  Table table;
  table.kit = kit;
  table.source = source;
  std::set<double> level_set, drain_set;
  for (const auto& row : rows) {
    level_set.insert(row.level);
    drain_set.insert(row.vds);
  }
  table.levels.assign(level_set.begin(), level_set.end());
  table.drains.assign(drain_set.begin(), drain_set.end());
  if (table.levels.size() < 2 || table.drains.size() < 2) {
    throw GmidError(source + ": the grid needs two values of i_f and of V_DS at least");
  }
  const std::size_t count = table.levels.size() * table.drains.size();
  for (std::size_t r = 0; r < count; ++r) {
    const double level = table.levels[r % table.levels.size()];
    const double vds = table.drains[r / table.levels.size()];
    const std::string expected = "i_f = " + deck::number(level) + ", V_DS = " + deck::number(vds) + " V";
    if (r == rows.size()) {
      throw GmidError(where(index) + ": the table ends after " + std::to_string(rows.size()) + " rows, the point " +
                      expected + " and " + std::to_string(count - rows.size() - 1) + " more are missing");
    }
    if (rows[r].level != level || rows[r].vds != vds) {
      throw GmidError(where(row_lines[r]) + ": expected " + expected + ", so a row is missing or repeated");
    }
    if (rows[r].vg != rows[r % table.levels.size()].vg) {
      throw GmidError(where(row_lines[r]) + ": V_G differs from that of the same i_f at the first V_DS");
    }
  }
  if (rows.size() > count) throw GmidError(where(row_lines[count]) + ": a row beyond the grid repeats a point");
  table.rows = std::move(rows);
  return table;
}

Table read_table(const fs::path& file) { return parse_table(read_whole(file, "the gm/I_D table"), file.string()); }

// BSIM-CMG DECK
namespace {

std::string pwl_points(const std::vector<Bias>& plan, double Bias::*member) {
  std::ostringstream text;
  std::size_t row = 0;
  for (const auto& bias : plan) {
    for (int visit = 0; visit < 2; ++visit, ++row) {
      if (row) text << (row % 8 == 0 ? ",\n+ " : ", ");
      text << row << ", " << deck::number(bias.*member);
    }
  }
  return text.str();
}

}  // namespace

std::string points_deck(const std::string& card, const kit::Corner& corner, const kit::DeviceDeck& device,
                        const std::vector<Bias>& plan, const std::string& models) {
  if (plan.empty()) throw GmidError(card + ": the bias plan is empty");
  const int type = fit::card_type(card);
  return deck::expand_file("gmid_points.sp", {
                                                 {"card", card},
                                                 {"models", models},
                                                 {"device", device.instance},
                                                 {"saved", kit::saved_vectors({device.gmg})},
                                                 {"gm", device.gmg},
                                                 {"rail", deck::number(type > 0 ? 0.0 : corner.nom_voltage)},
                                                 {"gain", deck::number(type)},
                                                 {"current_sign", deck::number(-type)},
                                                 {"gate_points", pwl_points(plan, &Bias::vg)},
                                                 {"drain_points", pwl_points(plan, &Bias::vd)},
                                                 {"last", std::to_string(2 * plan.size() - 1)},
                                                 {"output", points_output},
                                             });
}

run::Job points_job(const kit::Paths& paths, const std::string& card, const kit::Corner& corner,
                    const std::vector<Bias>& plan) {
  const auto device = kit::device_deck(paths, corner, kit::test_device(paths, card));
  run::Job job;
  job.name = "gmid_points_" + card;
  job.deck = points_deck(card, corner, device, plan, device.models + "\n.temp " + deck::number(corner.nom_temperature));
  job.spiceinit = device.spiceinit;
  job.inputs = device.inputs;
  job.outputs = {points_output};
  return job;
}

// gm is BSIM-CMG's didsdvg. Once, on nmos_rvt and pmos_rvt over the 714 points of the plain 0.05 V grid, it was
// compared with the drain current's response in a 1 Hz AC run (within 0.07 percent, GIDL making the difference on
// nmos_rvt) and with central differences of the terminal current over 1 mV (within 0.6 percent on nmos_rvt and
// 2.3 percent on pmos_rvt, where the solved current of a 0.1 nA point moves in steps of 1e-13 A).
std::vector<Point> parse_points(const std::string& text, const std::string& deck, const std::vector<Bias>& plan) {
  measure::Table table;
  try {
    table = measure::parse_table(text, deck, {"vg", "vd", "id", "gm"});
  } catch (const measure::MeasureError& error) {
    throw GmidError(error.what());
  }
  const auto& vg = table.at("vg");
  const auto& vd = table.at("vd");
  if (vg.size() != 2 * plan.size()) {
    throw GmidError("deck " + deck + ": " + std::to_string(vg.size()) + " rows, the plan has " +
                    std::to_string(2 * plan.size()));
  }
  std::vector<Point> points;
  for (std::size_t row = 0; row < vg.size(); ++row) {
    const Bias& bias = plan[row / 2];
    if (std::fabs(vg[row] - bias.vg) > bias_tolerance || std::fabs(vd[row] - bias.vd) > bias_tolerance) {
      throw GmidError("deck " + deck + ": row " + std::to_string(row + 1) + " has V_G = " + deck::number(vg[row]) +
                      " V, V_D = " + deck::number(vd[row]) + " V, the plan " + deck::number(bias.vg) + " V, " +
                      deck::number(bias.vd) + " V");
    }
    if (row % 2 == 0) continue;
    const Point point{table.at("id")[row], table.at("gm")[row]};
    if (!(point.id > 0) || !(point.gm > 0)) {
      throw GmidError("deck " + deck + ": row " + std::to_string(row + 1) + " has I_D = " + figure(point.id) +
                      " A, gm = " + figure(point.gm) + " S, both must be positive");
    }
    points.push_back(point);
  }
  return points;
}

// BUILDING
std::vector<Bias> table_plan(const fit::ExtractionData& extracted, const kit::Corner& corner) {
  const double phit = thermal_voltage(corner);
  std::vector<Bias> plan;
  for (const double vd : drain_voltages(corner.nom_voltage)) {
    for (const double level : levels()) plan.push_back({gate_voltage(extracted, level, phit), vd});
  }
  return plan;
}

Table assemble_table(const std::string& card, const kit::Corner& corner, const fit::ExtractionData& extracted,
                     const model::Parameters& parameters, const std::vector<Point>& points) {
  check_extracted(extracted, card);
  if (parameters.type != fit::card_type(card)) throw GmidError(card + ": the parameters are of the other type");
  const auto plan = table_plan(extracted, corner);
  const double phit = thermal_voltage(corner);
  if (points.size() != plan.size()) {
    throw GmidError(card + ": " + std::to_string(points.size()) + " operating points for " +
                    std::to_string(plan.size()) + " planned");
  }

  auto current = [&](double vd, double vg) { return fit::normalised_current(parameters, corner, vd, vg, 0); };
  Table table;
  table.kit = corner.kit;
  table.source = card;
  table.levels = levels();
  table.drains = drain_voltages(corner.nom_voltage);
  for (std::size_t k = 0; k < plan.size(); ++k) {
    const double vg = plan[k].vg;
    const double vd = plan[k].vd;
    Row row;
    row.level = table.levels[k % table.levels.size()];
    row.vds = vd;
    row.vg = vg;
    row.id_kit = points[k].id;
    row.gmid_kit = points[k].gm / points[k].id;
    row.id_eracm = current(vd, vg);
    const double gm = (current(vd, vg + model_step) - current(vd, vg - model_step)) / (2 * model_step);
    row.gmid_eracm = gm / row.id_eracm;
    row.id_universal = extracted.is * row.level;
    row.gmid_universal = universal_gm_over_id(extracted.n_slope, row.level, phit);
    for (const double value : values_of(row)) {
      if (!std::isfinite(value)) throw GmidError(card + ": a value at i_f = " + figure(row.level) + " is not finite");
    }
    if (!(row.id_eracm > 0)) {
      throw GmidError(card + ": the eracm I_D at i_f = " + figure(row.level) + ", V_DS = " + figure(vd) +
                      " V is not positive");
    }
    table.rows.push_back(row);
  }
  return table;
}

std::vector<Table> make_tables(run::Pool& pool, const kit::Paths& paths, const std::vector<Card>& cards,
                               const kit::Corner& corner) {
  std::vector<run::Job> jobs;
  std::vector<std::string> names;
  for (const auto& card : cards) {
    names.push_back(fit::card_of_parameter_file(card.parameter_file));
    check_extracted(card.extracted, names.back());
    jobs.push_back(points_job(paths, names.back(), corner, table_plan(card.extracted, corner)));
  }
  const auto results = pool.run(jobs);
  if (results.size() != jobs.size()) throw GmidError("the job pool returned a result count unlike the job count");

  std::vector<Table> tables;
  for (std::size_t k = 0; k < cards.size(); ++k) {
    const auto output = results[k].folder / points_output;
    const auto points = parse_points(read_whole(output, "the points of " + jobs[k].name), jobs[k].name,
                                     table_plan(cards[k].extracted, corner));
    const auto parameters = fit::read_parameter_file(cards[k].parameter_file);
    tables.push_back(assemble_table(names[k], corner, cards[k].extracted, parameters, points));
  }
  return tables;
}

void write_tables(run::Pool& pool, const kit::Paths& paths, const std::vector<Card>& cards, const fs::path& folder,
                  const kit::Corner& corner, const std::string& command) {
  const auto tables = make_tables(pool, paths, cards, corner);
  fs::create_directories(folder);
  for (std::size_t k = 0; k < cards.size(); ++k) {
    const std::string card = fit::card_of_parameter_file(cards[k].parameter_file);
    const Origin origin{card, cards[k].parameter_file.filename().string(), cards[k].extracted,
                        kit::device_text(kit::test_device(paths, card))};
    const fs::path file = folder / table_file_name(card);

    // Written to a temporary name and renamed, so a failed run leaves the previous table in place.
    fs::path temporary = file;
    temporary += ".tmp";
    write_whole(temporary, table_text(tables[k], origin, corner, command));
    fs::rename(temporary, file);
  }
}

// LOOK-UP
namespace {

struct Bracket {
  std::size_t low = 0;
  double weight = 0;  // of the upper node
};

Bracket bracket(const std::vector<double>& axis, double value, const std::string& name, const std::string& source,
                bool logarithmic) {
  if (!(value >= axis.front() && value <= axis.back())) {
    throw GmidError(source + ": " + name + " = " + figure(value) + " is outside the table's " + name + " range " +
                    figure(axis.front()) + " to " + figure(axis.back()));
  }
  std::size_t low = std::upper_bound(axis.begin(), axis.end(), value) - axis.begin();
  low = std::min(low == 0 ? 0 : low - 1, axis.size() - 2);
  const double a = axis[low], b = axis[low + 1];
  const double weight = logarithmic ? std::log(value / a) / std::log(b / a) : (value - a) / (b - a);
  return {low, weight};
}

double blend(double first, double second, double weight) { return first + weight * (second - first); }

}  // namespace

Row look_up(const Table& table, double level, double vds) {
  const auto along = bracket(table.levels, level, "i_f", table.source, true);
  const auto across = bracket(table.drains, vds, "V_DS", table.source, false);
  const std::size_t i = along.low, j = across.low;
  const double t = along.weight, u = across.weight;

  auto surface = [&](double Row::*column, double (*in)(double), double (*out)(double), double weight) {
    auto value = [&](std::size_t level_index, std::size_t drain_index) {
      return in(table.at(level_index, drain_index).*column);
    };
    const double low = blend(value(i, j), value(i + 1, j), weight);
    const double high = blend(value(i, j + 1), value(i + 1, j + 1), weight);
    return out(blend(low, high, u));
  };
  auto same = [](double value) { return value; };

  // I_D goes in its logarithm along i_f and as it is along V_DS, where it grows about in proportion at low V_DS. Its
  // logarithm there read low by 2.2 percent between the first two drain points.
  auto current = [&](double Row::*column) {
    auto along = [&](std::size_t drain_index) {
      return std::exp(blend(std::log(table.at(i, drain_index).*column), std::log(table.at(i + 1, drain_index).*column), t));
    };
    return blend(along(j), along(j + 1), u);
  };

  const double x_low = model::voltage_of_level(table.levels[i]);
  const double x_high = model::voltage_of_level(table.levels[i + 1]);
  const double x_weight = (model::voltage_of_level(level) - x_low) / (x_high - x_low);

  Row row;
  row.level = level;
  row.vds = vds;
  row.vg = surface(&Row::vg, same, same, x_weight);
  row.gmid_kit = surface(&Row::gmid_kit, same, same, t);
  row.gmid_eracm = surface(&Row::gmid_eracm, same, same, t);
  row.gmid_universal = surface(&Row::gmid_universal, same, same, t);
  row.id_kit = current(&Row::id_kit);
  row.id_eracm = current(&Row::id_eracm);
  row.id_universal = current(&Row::id_universal);
  return row;
}

Row inverse(const Table& table, double gm_over_id, double vds) {
  const auto across = bracket(table.drains, vds, "V_DS", table.source, false);
  if (!std::isfinite(gm_over_id)) throw GmidError(table.source + ": the target gm/I_D is not finite");
  std::vector<double> column;
  for (std::size_t i = 0; i < table.levels.size(); ++i) {
    column.push_back(blend(table.at(i, across.low).gmid_kit, table.at(i, across.low + 1).gmid_kit,
                           across.weight));
  }

  // SOLUTIONS ALONG i_f
  std::vector<double> solutions;
  for (std::size_t i = 0; i + 1 < column.size(); ++i) {
    const double a = column[i], b = column[i + 1];
    if (gm_over_id < std::min(a, b) || gm_over_id > std::max(a, b)) continue;
    if (a == b) {
      throw GmidError(table.source + ": the kit's gm/I_D at V_DS = " + figure(vds) + " V is flat at " +
                      figure(a) + " 1/V between i_f = " + figure(table.levels[i]) + " and " +
                      figure(table.levels[i + 1]));
    }
    const double weight = (gm_over_id - a) / (b - a);
    const double level = std::clamp(table.levels[i] * std::pow(table.levels[i + 1] / table.levels[i], weight),
                                    table.levels[i], table.levels[i + 1]);
    if (solutions.empty() || solutions.back() != level) solutions.push_back(level);
  }
  if (solutions.empty()) {
    const auto [least, greatest] = std::minmax_element(column.begin(), column.end());
    throw GmidError(table.source + ": gm/I_D = " + figure(gm_over_id) +
                    " 1/V is outside the kit's column at V_DS = " + figure(vds) + " V, which spans " +
                    figure(*least) + " to " + figure(*greatest) + " 1/V");
  }
  if (solutions.size() > 1) {
    throw GmidError(table.source + ": the kit's gm/I_D at V_DS = " + figure(vds) +
                    " V is not monotonic in i_f and reaches " + figure(gm_over_id) + " 1/V at i_f = " +
                    figure(solutions[0]) + " and " + figure(solutions[1]));
  }
  return look_up(table, solutions.front(), vds);
}

// PLAYBACK
// At 0.7 V the points lie at V_DS = 0.6875, 0.0625, 0.3125 V and so on.
std::vector<Probe> playback_points(double nom_voltage) {
  constexpr double parts = 56;
  static const std::vector<std::pair<double, int>> points = {
      {1.12e-3, 55}, {4.47e-3, 5}, {0.0178, 25}, {0.07, 11}, {0.3, 45}, {1.5, 7},  {4.47, 5},
      {8.9, 9},      {22, 18},     {44.7, 14},   {60, 53},   {89.1, 35}, {89.1, 55}, {89.1, 5},
  };
  if (!(nom_voltage > 0) || !std::isfinite(nom_voltage)) {
    throw GmidError("the playback points need a positive rail, not " + figure(nom_voltage) + " V");
  }
  std::vector<Probe> probes;
  for (const auto& [level, share] : points) probes.push_back({level, nanovolts(nom_voltage * share / parts)});
  return probes;
}

namespace {

const Comparison& largest(const std::vector<Comparison>& comparisons, double Comparison::*error) {
  if (comparisons.empty()) throw GmidError("no comparison to take the worst of");
  const Comparison* found = &comparisons.front();
  for (const auto& comparison : comparisons) {
    if (!std::isfinite(comparison.*error)) throw GmidError("a playback error is not finite");
    if (std::fabs(comparison.*error) > std::fabs(found->*error)) found = &comparison;
  }
  return *found;
}

}  // namespace

const Comparison& worst(const std::vector<Comparison>& comparisons) { return largest(comparisons, &Comparison::error); }

const Comparison& worst_current(const std::vector<Comparison>& comparisons) {
  return largest(comparisons, &Comparison::id_error);
}

std::vector<Comparison> play_back(const Table& table, const kit::Paths& paths, const std::string& card,
                                  const kit::Corner& corner, const fs::path& folder, const fs::path& header) {
  if (!fs::is_regular_file(header)) throw GmidError(header.string() + ": the sign-off's model header is missing");
  if (table.kit != corner.kit) {
    throw GmidError(table.source + ": a table of " + kit::kit_name(table.kit) + " played back at a corner of " +
                    kit::kit_name(corner.kit));
  }
  if (table.drains != drain_voltages(corner.nom_voltage)) {
    throw GmidError(table.source + ": the V_DS axis ends at " + figure(table.drains.back()) +
                    " V and is not that of corner " + corner.name + " at " + figure(corner.nom_voltage) + " V");
  }
  std::vector<Comparison> comparisons;
  std::vector<Bias> plan;
  for (const auto& probe : playback_points(corner.nom_voltage)) {
    const Row row = look_up(table, probe.level, probe.vds);
    Comparison comparison;
    comparison.probe = probe;
    comparison.vg = row.vg;
    comparison.table = row.gmid_kit;
    comparison.table_id = row.id_kit;
    comparisons.push_back(comparison);
    plan.push_back({row.vg, probe.vds});
  }

  const std::string name = "gmid_playback_" + card;
  const fs::path place = folder / name;
  const auto device = kit::device_deck(paths, corner, kit::test_device(paths, card));
  run::Job job;
  job.name = name;
  job.deck = points_deck(card, corner, device, plan, ".include " + header.string());
  job.spiceinit = device.spiceinit;
  job.outputs = {points_output};
  try {
    run::run_once(job, place);
  } catch (const run::RunError& error) {
    throw GmidError(error.what());
  }

  const auto points = parse_points(read_whole(place / points_output, "the points of " + name), name, plan);
  for (std::size_t k = 0; k < comparisons.size(); ++k) {
    comparisons[k].simulated = points[k].gm / points[k].id;
    comparisons[k].error = comparisons[k].table / comparisons[k].simulated - 1;
    comparisons[k].simulated_id = points[k].id;
    comparisons[k].id_error = comparisons[k].table_id / comparisons[k].simulated_id - 1;
  }
  return comparisons;
}

// SIGN-OFF BENCH
namespace {

std::string variable(const char* name) {
  const char* value = std::getenv(name);
  return value ? value : "";
}

}  // namespace

int run_playback(const fs::path& reports, kit::Kit kit, std::ostream& out, std::ostream& errors) {
  const std::string folder = variable("SIGNOFF_DIR");
  const std::string header = variable("SIGNOFF_HEADER");
  kit::Corner corner;
  std::string name = variable("SIGNOFF_CORNER");
  int failures = 0;
  try {
    const auto paths = kit::Paths::from_environment();
    corner = kit::signoff_corner(paths, kit);
    name = corner.name;
    if (folder.empty() || header.empty()) {
      errors << "eracm gmid-playback: SIGNOFF_DIR and SIGNOFF_HEADER must be set\n";
      return 1;
    }

    const fs::path tables = reports / kit::corner_folder(corner) / "gmid";
    for (const auto& card : kit::table_cards(kit)) {
      const std::string stem = fs::path(table_file_name(card)).stem().string();
      try {
        const auto table = read_table(tables / table_file_name(card));
        const auto comparisons = play_back(table, paths, card, corner, folder, header);
        const auto& found = worst(comparisons);
        const auto& current = worst_current(comparisons);
        out << "worst_" << stem << "_pct = " << figure(100 * std::fabs(found.error)) << "\n"
            << "worst_id_" << stem << "_pct = " << figure(100 * std::fabs(current.id_error)) << "\n";
        errors << "eracm gmid-playback: " << name << " " << stem << " gm/I_D worst at i_f = "
               << figure(found.probe.level) << ", V_DS = " << figure(found.probe.vds) << " V, V_G = "
               << figure(found.vg) << " V: table " << figure(found.table) << " 1/V, ngspice "
               << figure(found.simulated) << " 1/V\n"
               << "eracm gmid-playback: " << name << " " << stem << " I_D worst at i_f = "
               << figure(current.probe.level) << ", V_DS = " << figure(current.probe.vds) << " V, V_G = "
               << figure(current.vg) << " V: table " << figure(current.table_id) << " A, ngspice "
               << figure(current.simulated_id) << " A\n";
      } catch (const std::exception& error) {
        errors << "eracm gmid-playback: " << name << " " << stem << ": " << error.what() << "\n";
        ++failures;
      }
    }
  } catch (const std::exception& error) {
    errors << "eracm gmid-playback: corner " << name << ": " << error.what() << "\n";
    return 1;
  }
  return failures ? 1 : 0;
}

}  // namespace eracm::gmid
