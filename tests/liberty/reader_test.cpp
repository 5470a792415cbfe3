#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>

#include "liberty/liberty.h"
#include "liberty/reader.h"

namespace {

using eracm::cell::Matrix;
using eracm::cell::Tables;
using eracm::liberty::ReadLibrary;
using eracm::liberty::ReaderError;

const std::filesystem::path source = ERACM_SOURCE_DIR;
const std::filesystem::path cases = source / "tests" / "cases";
const std::filesystem::path scratch = std::filesystem::path(ERACM_BINARY_DIR) / "scratch" / "reader";

std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const ReaderError& error) {
    return error.what();
  }
  return "no ReaderError";
}

std::string read(const std::filesystem::path& file) {
  std::ifstream stream(file, std::ios::binary);
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

const eracm::liberty::ReadTable& table_of(const eracm::liberty::ReadArc& arc, const std::string& name) {
  for (const auto& table : arc.tables) {
    if (table.name == name) return table;
  }
  throw std::runtime_error("no table " + name);
}

// Every entry differs: base + 10 * slew row + load column / 10, with a fifth decimal that the writer rounds off.
Matrix distinct(double base, std::size_t rows, std::size_t columns) {
  Matrix matrix(rows, std::vector<double>(columns));
  for (std::size_t i = 0; i < rows; ++i)
    for (std::size_t j = 0; j < columns; ++j) matrix[i][j] = base + 10.0 * i + 0.1 * j + 0.00002 * (i + j);
  return matrix;
}

// The majority cell of tests/cases/cell with a 5 x 5 grid, in the shape that the writer takes.
Tables majority_tables() {
  Tables tables;
  tables.cell = "TESTMAJI";
  tables.header.time_unit = "1ps";
  tables.header.capacitive_load_unit = "1,ff";
  tables.header.voltage_unit = "1V";
  tables.header.current_unit = "1mA";
  tables.header.leakage_power_unit = "1pW";
  tables.header.pulling_resistance_unit = "1kohm";
  tables.header.nom_voltage = 0.7;
  tables.header.voltage_map = {{"VDD", 0.7}, {"VSS", 0}};
  tables.header.operating_conditions = "PVT_0P7V_25C";
  tables.area = 0.08748;
  tables.function = eracm::cell::cell_function(eracm::kit::Netlist::read(cases / "cell" / "cells.sp"), "TESTMAJI");
  tables.grid.slew = eracm::cell::refine_axis({5, 10, 20}, "slew");
  tables.grid.load = eracm::cell::refine_axis({0.36, 0.72, 1.44}, "load");
  double base = 3;
  for (const eracm::cell::Arc& arc : eracm::cell::find_arcs(tables.function)) {
    tables.arcs.push_back({arc, distinct(base, 5, 5), distinct(base + 1, 5, 5), distinct(base + 2, 5, 5),
                           distinct(base + 3, 5, 5)});
    base += 0.5;
  }
  for (const auto& input : tables.function.inputs) tables.capacitance[input] = {0.5, 0.6};
  tables.cards = {"eracm_nmos_rvt", "eracm_pmos_rvt"};
  tables.card_source = "eracm_tt.lib";
  return tables;
}

}  // namespace

// CASE FILE
TEST(LibertyReader, CaseFileArcsAndTables) {
  const ReadLibrary library = eracm::liberty::read_library(cases / "liberty" / "reader_cell.lib");
  EXPECT_EQ(library.name, "reader_cell");
  EXPECT_EQ(library.command, "");
  ASSERT_EQ(library.cells.size(), 1u);
  const auto& cell = library.cells.front();
  EXPECT_EQ(cell.name, "TESTNAND2");
  ASSERT_EQ(cell.pins.size(), 3u);
  EXPECT_EQ(cell.pins[0].direction, "input");
  EXPECT_TRUE(cell.pins[0].arcs.empty());

  const auto& output = cell.pins[2];
  EXPECT_EQ(output.name, "Y");
  EXPECT_EQ(output.direction, "output");
  ASSERT_EQ(output.arcs.size(), 3u);
  EXPECT_EQ(output.arcs[0].related_pin, "A");
  EXPECT_EQ(output.arcs[0].when, "");
  EXPECT_EQ(output.arcs[0].timing_sense, "negative_unate");
  EXPECT_EQ(output.arcs[1].when, "B");
  EXPECT_EQ(output.arcs[1].line, 64u);
  EXPECT_EQ(output.arcs[2].related_pin, "B");
  EXPECT_EQ(output.arcs[2].timing_type, "combinational");  // not written, so combinational

  // Tables come back in one order whatever the order in the file.
  for (const auto& arc : output.arcs) {
    ASSERT_EQ(arc.tables.size(), 4u);
    for (std::size_t t = 0; t < 4; ++t) EXPECT_EQ(arc.tables[t].name, eracm::liberty::table_names()[t]);
  }
  const auto& rise = output.arcs[0].tables[0];
  EXPECT_EQ(rise.index_1, (std::vector<double>{5, 10}));
  EXPECT_EQ(rise.index_2, (std::vector<double>{0.36, 0.72, 1.44}));
  EXPECT_EQ(rise.values, (Matrix{{1.1, 1.2, 1.3}, {2.1, 2.2, 2.35}}));
  EXPECT_DOUBLE_EQ(table_of(output.arcs[1], "cell_fall").values[1][2], 16.35);
  EXPECT_DOUBLE_EQ(table_of(output.arcs[1], "fall_transition").values[0][0], 17.1);
  EXPECT_DOUBLE_EQ(table_of(output.arcs[2], "fall_transition").values[1][1], 28.2);
}

// ROUND TRIP
TEST(LibertyReader, WrittenTablesReadBack) {
  const Tables tables = majority_tables();
  const std::filesystem::path file = scratch / "TESTMAJI.lib";
  eracm::liberty::write_cell(file, tables, "eracm liberty --cells TESTMAJI");

  const ReadLibrary library = eracm::liberty::read_library(file);
  EXPECT_EQ(library.command, "eracm liberty --cells TESTMAJI");
  EXPECT_EQ(library.cards, "eracm_nmos_rvt, eracm_pmos_rvt");
  EXPECT_EQ(library.card_source, "eracm_tt.lib");
  ASSERT_EQ(library.cells.size(), 1u);
  const auto& pins = library.cells.front().pins;
  ASSERT_EQ(pins.size(), 4u);
  EXPECT_EQ(pins.back().name, "Y");

  const auto groups = eracm::cell::timing_groups(tables);
  const auto& arcs = pins.back().arcs;
  ASSERT_EQ(arcs.size(), groups.size());
  for (std::size_t a = 0; a < arcs.size(); ++a) {
    const auto& group = groups[a];
    EXPECT_EQ(arcs[a].related_pin, group.pin);
    EXPECT_EQ(arcs[a].timing_sense, eracm::cell::sense_name(group.sense));
    EXPECT_EQ(arcs[a].when, group.condition ? group.condition->when(tables.function) : "");
    const std::vector<const Matrix*> written = {&group.cell_rise, &group.rise_transition, &group.cell_fall,
                                                &group.fall_transition};
    for (std::size_t t = 0; t < 4; ++t) {
      const auto& table = arcs[a].tables[t];
      ASSERT_EQ(table.index_1.size(), tables.grid.slew.size());
      ASSERT_EQ(table.index_2.size(), tables.grid.load.size());
      for (std::size_t i = 0; i < table.index_1.size(); ++i) EXPECT_NEAR(table.index_1[i], tables.grid.slew[i], 5e-5);
      for (std::size_t j = 0; j < table.index_2.size(); ++j) EXPECT_NEAR(table.index_2[j], tables.grid.load[j], 5e-6);
      for (std::size_t i = 0; i < table.values.size(); ++i)
        for (std::size_t j = 0; j < table.values[i].size(); ++j)
          EXPECT_NEAR(table.values[i][j], (*written[t])[i][j], 5e-5) << table.name << " " << i << " " << j;
    }
  }
}

// COMMITTED FILE
// The first and the last entry of the first cell_rise table, found in the text itself.
TEST(LibertyReader, CommittedEntryEqualsItsText) {
  const std::filesystem::path file = source / "liberty" / "tt" / "INVx1_ASAP7_75t_R.lib";
  const std::string text = read(file);
  const std::size_t table = text.find("cell_rise (");
  ASSERT_NE(table, std::string::npos);
  const std::size_t values = text.find("values (", table);
  const std::size_t first = text.find('"', values) + 1;
  const double first_entry = std::strtod(text.substr(first, text.find(',', first) - first).c_str(), nullptr);
  const std::size_t close = text.find(");", values);
  const std::size_t last_quote = text.rfind('"', close);
  const std::size_t last = text.rfind(',', last_quote) + 1;
  const double last_entry = std::strtod(text.substr(last, last_quote - last).c_str(), nullptr);
  ASSERT_GT(first_entry, 0);
  ASSERT_GT(last_entry, first_entry);

  const ReadLibrary library = eracm::liberty::read_library(file);
  EXPECT_EQ(library.cards, "eracm_nmos_rvt, eracm_pmos_rvt");
  const auto& arc = library.cells.front().pins.back().arcs.front();
  const auto& rise = table_of(arc, "cell_rise");
  EXPECT_EQ(rise.index_1.size(), 13u);
  EXPECT_EQ(rise.index_2.size(), 13u);
  EXPECT_DOUBLE_EQ(rise.values.front().front(), first_entry);
  EXPECT_DOUBLE_EQ(rise.values.back().back(), last_entry);
}

// FAILURES
TEST(LibertyReader, GarbledFilesFailNamingFileAndLine) {
  const auto folder = cases / "liberty";
  const std::vector<std::pair<std::string, std::string>> expected = {
      {"reader_bad_number.lib", "reader_bad_number.lib:34: a row of cell_fall: '4.00x0' is not a finite number"},
      {"reader_short_row.lib", "reader_short_row.lib:26: a row of rise_transition has 1 values where index_2 has 2"},
      {"reader_missing_index.lib", "reader_missing_index.lib:13: table cell_rise has no index_2"},
      {"reader_missing_table.lib", "reader_missing_table.lib:10: timing group of pin A has no fall_transition"},
      {"reader_extra_brace.lib", "reader_extra_brace.lib:49: closing brace without an open group"},
      {"open_brace.lib", "open_brace.lib:2: group library opened here is never closed"},
  };
  for (const auto& [name, text] : expected) {
    const std::string message = message_of([&] { eracm::liberty::read_library(folder / name); });
    EXPECT_NE(message.find((folder / name).string()), std::string::npos) << message;
    EXPECT_NE(message.find(text), std::string::npos) << message;
  }
}

TEST(LibertyReader, MissingFileFails) {
  const auto file = cases / "liberty" / "nokit_missing.lib";
  const std::string message = message_of([&] { eracm::liberty::read_library(file); });
  EXPECT_NE(message.find(file.string() + ": cannot read"), std::string::npos) << message;
}

TEST(LibertyReader, GarbledStatementsFail) {
  auto message = [](const std::string& text) {
    return message_of([&] { eracm::liberty::parse_library(text, "case.lib"); });
  };
  EXPECT_NE(message("library (x) {\n  cell (A) {\n    area 0.5;\n  }\n}\n").find("case.lib:3: expected '('"),
            std::string::npos);
  EXPECT_NE(message("library (x) {\n  time_unit : \"1ps;\n}\n").find("case.lib:2: quote is never closed"),
            std::string::npos);
  EXPECT_NE(message("/* open\nlibrary (x) {\n}\n").find("case.lib:1: comment is never closed"), std::string::npos);
  EXPECT_NE(message("").find("case.lib: no library group"), std::string::npos);
  EXPECT_NE(message("library (x) {\n}\n").find("case.lib:1: library x has no cell"), std::string::npos);
  EXPECT_NE(message("library (x) {\n  cell (A) {\n    pin (Y) {\n      timing () {\n      }\n    }\n  }\n}\n")
                .find("case.lib:4: timing group without related_pin"),
            std::string::npos);
}

TEST(LibertyReader, UnknownGroupInATimingGroupFails) {
  std::string text = read(cases / "liberty" / "reader_cell.lib");
  const std::size_t at = text.find("        rise_transition (eracm_2x3) {");
  text.replace(at, std::string("        rise_transition").size(), "        rise_power");
  const std::string message = message_of([&] { eracm::liberty::parse_library(text, "case.lib"); });
  EXPECT_NE(message.find("case.lib:39: unknown group rise_power in a timing group"), std::string::npos) << message;
}

// PIN ATTRIBUTES
TEST(LibertyReader, CaseFilePinAttributes) {
  const ReadLibrary library = eracm::liberty::read_library(cases / "liberty" / "reader_cell.lib");
  const auto& pins = library.cells.front().pins;
  ASSERT_EQ(pins.size(), 3u);
  EXPECT_DOUBLE_EQ(pins[0].capacitance, 0.5);
  EXPECT_DOUBLE_EQ(pins[1].capacitance, 0.6);
  EXPECT_TRUE(std::isnan(pins[0].rise_capacitance));
  EXPECT_TRUE(std::isnan(pins[0].fall_capacitance));
  EXPECT_EQ(pins[0].function, "");
  EXPECT_EQ(pins[2].function, "!(A & B)");
  EXPECT_TRUE(std::isnan(pins[2].capacitance));
}

TEST(LibertyReader, WrittenPinAttributesReadBack) {
  Tables tables = majority_tables();
  double rise = 0.41;
  for (const auto& input : tables.function.inputs) {
    tables.capacitance[input] = {rise, rise + 0.1234};
    rise += 0.01;
  }
  const std::filesystem::path file = scratch / "TESTMAJI_pins.lib";
  eracm::liberty::write_cell(file, tables, "eracm liberty --cells TESTMAJI");

  const ReadLibrary library = eracm::liberty::read_library(file);
  const auto& pins = library.cells.front().pins;
  ASSERT_EQ(pins.size(), tables.function.inputs.size() + 1);
  for (std::size_t p = 0; p + 1 < pins.size(); ++p) {
    const auto& written = tables.capacitance.at(pins[p].name);
    EXPECT_NEAR(pins[p].rise_capacitance, written.rise, 5e-6) << pins[p].name;
    EXPECT_NEAR(pins[p].fall_capacitance, written.fall, 5e-6) << pins[p].name;
    EXPECT_NEAR(pins[p].capacitance, written.value(), 5e-6) << pins[p].name;
    EXPECT_EQ(pins[p].function, "");
  }
  EXPECT_EQ(pins.back().function, eracm::cell::sum_of_products(tables.function));
  EXPECT_TRUE(std::isnan(pins.back().capacitance));
}

TEST(LibertyReader, CommittedCapacitanceEqualsItsText) {
  const std::filesystem::path file = source / "liberty" / "tt" / "INVx1_ASAP7_75t_R.lib";
  const std::string text = read(file);
  auto value_of = [&](const std::string& name) {
    const std::size_t at = text.find("      " + name + " : ");
    if (at == std::string::npos) throw std::runtime_error("no " + name);
    return std::strtod(text.c_str() + at + 6 + name.size() + 3, nullptr);
  };
  const ReadLibrary library = eracm::liberty::read_library(file);
  const auto& pins = library.cells.front().pins;
  ASSERT_EQ(pins.front().name, "A");
  EXPECT_GT(value_of("capacitance"), 0);
  EXPECT_DOUBLE_EQ(pins.front().capacitance, value_of("capacitance"));
  EXPECT_DOUBLE_EQ(pins.front().rise_capacitance, value_of("rise_capacitance"));
  EXPECT_DOUBLE_EQ(pins.front().fall_capacitance, value_of("fall_capacitance"));
  EXPECT_EQ(pins.back().function, "!A");
}

TEST(LibertyReader, GarbledPinAttributesFail) {
  const std::string text = read(cases / "liberty" / "reader_cell.lib");
  auto message = [&](const std::string& from, const std::string& to) {
    std::string changed = text;
    changed.replace(changed.find(from), from.size(), to);
    return message_of([&] { eracm::liberty::parse_library(changed, "case.lib"); });
  };
  const std::string letter = message("capacitance : 0.5;", "capacitance : 0.5x;");
  EXPECT_NE(letter.find("case.lib:18: pin A capacitance: '0.5x' is not a finite number"), std::string::npos) << letter;
  const std::string two = message("capacitance : 0.6;", "capacitance : \"0.6, 0.7\";");
  EXPECT_NE(two.find("case.lib:22: pin B capacitance holds 2 numbers, not one"), std::string::npos) << two;
  const std::string repeated = message("capacitance : 0.6;", "capacitance : 0.6;\n      capacitance : 0.6;");
  EXPECT_NE(repeated.find("case.lib:23: pin B capacitance is repeated"), std::string::npos) << repeated;
  const std::string function = message("function : \"!(A & B)\";", "function : \"!(A & B)\";\n      function : \"A\";");
  EXPECT_NE(function.find("case.lib:27: pin Y function is repeated"), std::string::npos) << function;
}
