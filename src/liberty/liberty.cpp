#include "liberty/liberty.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <system_error>

#include "cell/capacitance.h"

namespace eracm::liberty {

namespace {

std::string quote(const std::string& text) { return "\"" + text + "\""; }

std::string time_value(double value) { return fixed(value, time_decimals); }
std::string load_value(double value) { return fixed(value, capacitance_decimals); }

std::string axis_text(const std::vector<double>& axis, int decimals) {
  std::string text;
  for (double value : axis) text += (text.empty() ? "" : ", ") + fixed(value, decimals);
  return quote(text);
}

// Axis end for a template name: 23.04 becomes 23p04.
std::string name_part(double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%g", value);
  std::string text = buffer;
  for (char& c : text) {
    if (c == '.') c = 'p';
    if (c == '-') c = 'm';
    if (c == '+') c = '_';
  }
  return text;
}

void table(std::ostringstream& out, const std::string& kind, const cell::Grid& grid, const cell::Matrix& values,
           const std::string& cell) {
  if (values.size() != grid.slew.size()) throw LibertyError(cell + ": " + kind + " does not match the slew axis");
  out << "        " << kind << " (" << template_name(grid) << ") {\n";
  out << "          index_1 (" << axis_text(grid.slew, time_decimals) << ");\n";
  out << "          index_2 (" << axis_text(grid.load, capacitance_decimals) << ");\n";
  out << "          values ( \\\n";
  for (std::size_t i = 0; i < values.size(); ++i) {
    if (values[i].size() != grid.load.size())
      throw LibertyError(cell + ": " + kind + " does not match the load axis");
    std::string row;
    for (double value : values[i]) row += (row.empty() ? "" : ", ") + time_value(value);
    out << "            " << quote(row) << (i + 1 < values.size() ? ", \\\n" : " \\\n");
  }
  out << "          );\n";
  out << "        }\n";
}

void check_compatible(const kit::Header& first, const kit::Header& other, const std::string& cell) {
  const bool same =
      first.time_unit == other.time_unit && first.capacitive_load_unit == other.capacitive_load_unit &&
      first.voltage_unit == other.voltage_unit && first.current_unit == other.current_unit &&
      first.leakage_power_unit == other.leakage_power_unit &&
      first.pulling_resistance_unit == other.pulling_resistance_unit && first.nom_voltage == other.nom_voltage &&
      first.nom_temperature == other.nom_temperature && first.nom_process == other.nom_process &&
      first.slew_lower_rise == other.slew_lower_rise && first.slew_lower_fall == other.slew_lower_fall &&
      first.slew_upper_rise == other.slew_upper_rise && first.slew_upper_fall == other.slew_upper_fall &&
      first.input_threshold_rise == other.input_threshold_rise &&
      first.input_threshold_fall == other.input_threshold_fall &&
      first.output_threshold_rise == other.output_threshold_rise &&
      first.output_threshold_fall == other.output_threshold_fall && first.slew_derate == other.slew_derate &&
      first.voltage_map == other.voltage_map && first.operating_conditions == other.operating_conditions;
  if (!same) throw LibertyError(cell + ": its kit header differs from the first cell's in units, thresholds or conditions");
}

std::string number(double value) {
  std::ostringstream out;
  out.precision(12);
  out << value;
  return out.str();
}

}  // namespace

// NUMBERS
std::string fixed(double value, int decimals) {
  if (!std::isfinite(value)) throw LibertyError("a table value is not finite");
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
  std::string text = buffer;
  if (text.find_first_not_of("-0.") == std::string::npos && text[0] == '-') text.erase(0, 1);
  return text;
}

// TEXT
std::string template_name(const cell::Grid& grid) {
  if (grid.slew.empty() || grid.load.empty()) throw LibertyError("template of an empty grid");
  return "eracm_" + std::to_string(grid.slew.size()) + "x" + std::to_string(grid.load.size()) + "_s" +
         name_part(grid.slew.front()) + "_" + name_part(grid.slew.back()) + "_c" + name_part(grid.load.front()) +
         "_" + name_part(grid.load.back());
}

std::string cell_group(const cell::Tables& tables) {
  cell::check_tables(tables);
  const cell::Function& function = tables.function;
  const std::string& name = tables.cell;
  std::string power, ground;
  for (const auto& [pin, voltage] : tables.header.voltage_map) {
    if (pin == "VDD") power = pin;
    if (pin == "VSS") ground = pin;
  }
  if (power.empty() || ground.empty()) throw LibertyError(name + ": the kit header maps no VDD or no VSS");

  std::ostringstream out;
  out << "  cell (" << name << ") {\n";
  out << "    area : " << number(tables.area) << ";\n";
  out << "    pg_pin (" << power << ") {\n";
  out << "      pg_type : primary_power;\n";
  out << "      voltage_name : " << quote(power) << ";\n";
  out << "    }\n";
  out << "    pg_pin (" << ground << ") {\n";
  out << "      pg_type : primary_ground;\n";
  out << "      voltage_name : " << quote(ground) << ";\n";
  out << "    }\n";

  // INPUTS
  for (const std::string& input : function.inputs) {
    const cell::PinCapacitance& capacitance = tables.capacitance.at(input);
    out << "    pin (" << input << ") {\n";
    out << "      direction : input;\n";
    out << "      related_power_pin : " << power << ";\n";
    out << "      related_ground_pin : " << ground << ";\n";
    out << "      capacitance : " << load_value(capacitance.value()) << ";\n";
    out << "      rise_capacitance : " << load_value(capacitance.rise) << ";\n";
    out << "      fall_capacitance : " << load_value(capacitance.fall) << ";\n";
    out << "    }\n";
  }

  // OUTPUT
  out << "    pin (" << function.output << ") {\n";
  out << "      direction : output;\n";
  out << "      function : " << quote(cell::sum_of_products(function)) << ";\n";
  out << "      related_power_pin : " << power << ";\n";
  out << "      related_ground_pin : " << ground << ";\n";
  out << "      max_capacitance : " << load_value(tables.grid.load.back()) << ";\n";
  for (const cell::TimingGroup& group : cell::timing_groups(tables)) {
    out << "      timing () {\n";
    out << "        related_pin : " << quote(group.pin) << ";\n";
    out << "        timing_sense : " << cell::sense_name(group.sense) << ";\n";
    out << "        timing_type : combinational;\n";
    if (group.condition) {
      out << "        when : " << quote(group.condition->when(function)) << ";\n";
      out << "        sdf_cond : " << quote(group.condition->sdf_cond(function)) << ";\n";
    }
    table(out, "cell_rise", tables.grid, group.cell_rise, name);
    table(out, "rise_transition", tables.grid, group.rise_transition, name);
    table(out, "cell_fall", tables.grid, group.cell_fall, name);
    table(out, "fall_transition", tables.grid, group.fall_transition, name);
    out << "      }\n";
  }
  out << "    }\n";
  out << "  }\n";
  return out.str();
}

std::string library_text(const std::string& library, const std::vector<const cell::Tables*>& cells,
                         const std::string& command) {
  if (cells.empty()) throw LibertyError("library " + library + ": no cells");
  for (const cell::Tables* tables : cells)
    if (tables == nullptr) throw LibertyError("library " + library + ": a cell has no tables");
  const kit::Header& header = cells.front()->header;
  std::set<std::string> names;
  std::set<std::string> cards;
  std::set<std::string> sources;
  std::map<std::string, const cell::Grid*> templates;
  for (const cell::Tables* tables : cells) {
    check_compatible(header, tables->header, tables->cell);
    if (!names.insert(tables->cell).second) throw LibertyError("library " + library + ": cell " + tables->cell + " twice");
    if (tables->cards.empty()) throw LibertyError(tables->cell + ": no model cards named");
    cards.insert(tables->cards.begin(), tables->cards.end());
    sources.insert(tables->card_source);
    const std::string name = template_name(tables->grid);
    auto found = templates.find(name);
    if (found == templates.end()) {
      templates[name] = &tables->grid;
    } else if (found->second->slew != tables->grid.slew || found->second->load != tables->grid.load) {
      throw LibertyError("library " + library + ": two grids share template " + name);
    }
  }
  std::string card_list, source_list;
  for (const std::string& card : cards) card_list += (card_list.empty() ? "" : ", ") + card;
  for (const std::string& source : sources) source_list += (source_list.empty() ? "" : ", ") + source;

  std::ostringstream out;
  out << "/* Generated by `" << command << "`; do not edit.\n";
  out << "   Model cards " << card_list << " from " << source_list << ".\n";
  out << "   Pin capacitance: " << cell::definition_about(cell::liberty_definition) << ", with a "
      << number(cell::capacitance_slew) << " ps input into the smallest load of the cell. */\n";
  out << "library (" << library << ") {\n";
  out << "  delay_model : table_lookup;\n";
  out << "  time_unit : " << quote(header.time_unit) << ";\n";
  out << "  voltage_unit : " << quote(header.voltage_unit) << ";\n";
  out << "  current_unit : " << quote(header.current_unit) << ";\n";
  out << "  capacitive_load_unit (" << header.capacitive_load_unit << ");\n";
  out << "  leakage_power_unit : " << quote(header.leakage_power_unit) << ";\n";
  out << "  pulling_resistance_unit : " << quote(header.pulling_resistance_unit) << ";\n";
  for (const auto& [pin, voltage] : header.voltage_map) out << "  voltage_map (" << pin << ", " << number(voltage) << ");\n";
  out << "  input_threshold_pct_rise : " << number(header.input_threshold_rise) << ";\n";
  out << "  input_threshold_pct_fall : " << number(header.input_threshold_fall) << ";\n";
  out << "  output_threshold_pct_rise : " << number(header.output_threshold_rise) << ";\n";
  out << "  output_threshold_pct_fall : " << number(header.output_threshold_fall) << ";\n";
  out << "  slew_lower_threshold_pct_rise : " << number(header.slew_lower_rise) << ";\n";
  out << "  slew_lower_threshold_pct_fall : " << number(header.slew_lower_fall) << ";\n";
  out << "  slew_upper_threshold_pct_rise : " << number(header.slew_upper_rise) << ";\n";
  out << "  slew_upper_threshold_pct_fall : " << number(header.slew_upper_fall) << ";\n";
  out << "  slew_derate_from_library : " << number(header.slew_derate) << ";\n";
  out << "  nom_process : " << number(header.nom_process) << ";\n";
  out << "  nom_temperature : " << number(header.nom_temperature) << ";\n";
  out << "  nom_voltage : " << number(header.nom_voltage) << ";\n";
  // The kit names most of its groups PVT_0P77V_0C, and its RVT FF SIMPLE files FF_0.77_0, so every file takes the
  // name from the figures and the files of one corner merge into one library.
  const std::string conditions = operating_conditions_name(header.nom_voltage, header.nom_temperature);
  out << "  operating_conditions (" << conditions << ") {\n";
  out << "    process : " << number(header.nom_process) << ";\n";
  out << "    temperature : " << number(header.nom_temperature) << ";\n";
  out << "    voltage : " << number(header.nom_voltage) << ";\n";
  out << "  }\n";
  out << "  default_operating_conditions : " << conditions << ";\n";

  // TEMPLATES
  for (const auto& [name, grid] : templates) {
    out << "  lu_table_template (" << name << ") {\n";
    out << "    variable_1 : input_net_transition;\n";
    out << "    variable_2 : total_output_net_capacitance;\n";
    out << "    index_1 (" << axis_text(grid->slew, time_decimals) << ");\n";
    out << "    index_2 (" << axis_text(grid->load, capacitance_decimals) << ");\n";
    out << "  }\n";
  }

  for (const cell::Tables* tables : cells) out << cell_group(*tables);
  out << "}\n";
  return out.str();
}

// FILES
void write_text(const std::filesystem::path& file, const std::string& text) {
  std::error_code error;
  if (file.has_parent_path()) std::filesystem::create_directories(file.parent_path(), error);
  if (error) throw LibertyError(file.string() + ": cannot create its folder");
  std::filesystem::path temporary = file;
  temporary += ".partial";
  {
    std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
    if (!stream) throw LibertyError(file.string() + ": cannot open " + temporary.string());
    stream << text;
    stream.flush();
    if (!stream) throw LibertyError(file.string() + ": write failed");
  }
  std::filesystem::rename(temporary, file, error);
  if (error) {
    std::filesystem::remove(temporary, error);
    throw LibertyError(file.string() + ": cannot rename the written file into place");
  }
}

void write_cell(const std::filesystem::path& file, const cell::Tables& tables, const std::string& command) {
  write_text(file, library_text(tables.cell, {&tables}, command));
}

std::string operating_conditions_name(double voltage, double temperature) {
  if (!std::isfinite(voltage) || !(voltage > 0) || !std::isfinite(temperature)) {
    throw LibertyError("operating conditions at " + number(voltage) + " V and " + number(temperature) +
                       " C have no name");
  }
  const auto figure = [](double value) {
    std::string text = number(std::fabs(value));
    std::replace(text.begin(), text.end(), '.', 'P');
    return (value < 0 ? "M" : "") + text;
  };
  return "PVT_" + figure(voltage) + "V_" + figure(temperature) + "C";
}

std::string flavour_library_name(kit::Flavour flavour, const std::string& corner) {
  return "eracm_" + kit::suffix(flavour) + "_" + corner;
}

}  // namespace eracm::liberty
