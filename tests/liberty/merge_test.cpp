#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

#include "kit/kit.h"
#include "liberty/liberty.h"
#include "liberty/merge.h"
#include "liberty/reader.h"

namespace {

namespace fs = std::filesystem;
using eracm::liberty::LibertyError;
using eracm::liberty::ReadCell;
using eracm::liberty::ReaderError;
using eracm::liberty::ReadLibrary;

const fs::path source = ERACM_SOURCE_DIR;
const fs::path cases = source / "tests" / "cases" / "liberty";
const fs::path scratch = fs::path(ERACM_BINARY_DIR) / "scratch" / "merge";
const fs::path script = source / "sta" / "read_library.tcl";

const fs::path inverter = cases / "merge_TESTINV_ASAP7_75t_R.lib";
const fs::path nand = cases / "merge_TESTNAND2_ASAP7_75t_R.lib";
const std::vector<fs::path> case_files = {inverter, nand, cases / "merge_TESTINV_ASAP7_75t_L.lib",
                                          cases / "merge_TESTINV_ASAP7_75t_SL.lib"};

std::string message_of(const std::function<void()>& action) {
  try {
    action();
  } catch (const LibertyError& error) {
    return error.what();
  }
  return "no LibertyError";
}

std::string read(const fs::path& file) {
  std::ifstream stream(file, std::ios::binary);
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

void write(const fs::path& file, const std::string& text) {
  fs::create_directories(file.parent_path());
  std::ofstream stream(file, std::ios::binary | std::ios::trunc);
  stream << text;
}

// Each test has a folder of its own, since the tests of one binary may run at once.
fs::path fresh(const std::string& name) {
  const fs::path folder = scratch / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  const std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("no '" + from + "' in the case text");
  return text.replace(at, from.size(), to);
}

std::string replaced_all(std::string text, const std::string& from, const std::string& to) {
  for (std::size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size())) {
    text.replace(at, from.size(), to);
  }
  return text;
}

std::size_t count_of(const std::string& text, const std::string& part) {
  std::size_t count = 0;
  for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
  return count;
}

// The cell group as our writer lays it out, from "  cell (" to its closing line.
std::string cell_group_of(const std::string& text) {
  const std::size_t start = text.find("  cell (");
  const std::size_t end = text.rfind("}\n");
  if (start == std::string::npos || end == std::string::npos) throw std::runtime_error("no cell group");
  return text.substr(start, end - start);
}

bool same_number(double a, double b) { return (std::isnan(a) && std::isnan(b)) || a == b; }

const ReadCell& cell_named(const ReadLibrary& library, const std::string& name) {
  for (const auto& cell : library.cells) {
    if (cell.name == name) return cell;
  }
  throw std::runtime_error("no cell " + name + " in " + library.name);
}

// Equal text gives equal numbers, so the comparison is exact.
void expect_same_cell(const ReadCell& merged, const ReadCell& single) {
  ASSERT_EQ(merged.pins.size(), single.pins.size()) << single.name;
  for (std::size_t p = 0; p < single.pins.size(); ++p) {
    const auto& got = merged.pins[p];
    const auto& want = single.pins[p];
    EXPECT_EQ(got.name, want.name);
    EXPECT_EQ(got.direction, want.direction);
    EXPECT_EQ(got.function, want.function);
    EXPECT_TRUE(same_number(got.capacitance, want.capacitance)) << single.name << " " << want.name;
    EXPECT_TRUE(same_number(got.rise_capacitance, want.rise_capacitance)) << single.name << " " << want.name;
    EXPECT_TRUE(same_number(got.fall_capacitance, want.fall_capacitance)) << single.name << " " << want.name;
    ASSERT_EQ(got.arcs.size(), want.arcs.size());
    for (std::size_t a = 0; a < want.arcs.size(); ++a) {
      EXPECT_EQ(got.arcs[a].related_pin, want.arcs[a].related_pin);
      EXPECT_EQ(got.arcs[a].timing_sense, want.arcs[a].timing_sense);
      EXPECT_EQ(got.arcs[a].when, want.arcs[a].when);
      ASSERT_EQ(got.arcs[a].tables.size(), 4u);
      for (std::size_t t = 0; t < 4; ++t) {
        const auto& table = got.arcs[a].tables[t];
        const auto& expected = want.arcs[a].tables[t];
        EXPECT_EQ(table.name, expected.name);
        EXPECT_EQ(table.index_1, expected.index_1) << single.name << " " << table.name;
        EXPECT_EQ(table.index_2, expected.index_2) << single.name << " " << table.name;
        EXPECT_EQ(table.values, expected.values) << single.name << " " << table.name;
      }
    }
  }
}

std::map<eracm::kit::Flavour, std::size_t> committed_counts() {
  std::map<eracm::kit::Flavour, std::size_t> counts;
  for (const auto& entry : fs::directory_iterator(source / "liberty" / "tt")) {
    ++counts[eracm::kit::flavour_of_cell(entry.path().stem().string())];
  }
  return counts;
}

}  // namespace

// MERGE OF CASE FILES
TEST(LibertyMerge, TwoCellsKeepTheirTablesAndTemplates) {
  const std::string text = eracm::liberty::merged_library_text({inverter, nand}, "eracm_R_tt", "eracm liberty");
  const std::string opening =
      "/* Generated by `eracm liberty` from the files merge_TESTINV_ASAP7_75t_R.lib, merge_TESTNAND2_ASAP7_75t_R.lib; "
      "do not edit.\n   Model cards eracm_nmos_rvt, eracm_pmos_rvt from eracm_tt.lib. */\nlibrary (eracm_R_tt) {\n";
  EXPECT_EQ(text.substr(0, opening.size()), opening);
  EXPECT_EQ(count_of(text, "lu_table_template (eracm_2x2_s5_10_c0p36_0p72)"), 1u);
  EXPECT_EQ(count_of(text, "lu_table_template (eracm_2x3_s5_10_c0p36_1p44)"), 1u);
  EXPECT_NE(text.find(cell_group_of(read(inverter))), std::string::npos);
  EXPECT_NE(text.find(cell_group_of(read(nand))), std::string::npos);

  // Library attributes as in the first file
  const std::string single = read(inverter);
  const std::size_t from = single.find("{\n") + 2;
  const std::string attributes = single.substr(from, single.find("  lu_table_template") - from);
  EXPECT_NE(text.find("library (eracm_R_tt) {\n" + attributes + "  lu_table_template"), std::string::npos);

  const ReadLibrary merged = eracm::liberty::parse_library(text, "eracm_R_tt.lib");
  EXPECT_EQ(merged.name, "eracm_R_tt");
  EXPECT_EQ(merged.command, "eracm liberty");
  EXPECT_EQ(merged.cards, "eracm_nmos_rvt, eracm_pmos_rvt");
  EXPECT_EQ(merged.card_source, "eracm_tt.lib");
  ASSERT_EQ(merged.cells.size(), 2u);
  EXPECT_EQ(merged.cells[0].name, "TESTINV_ASAP7_75t_R");
  EXPECT_EQ(merged.cells[1].name, "TESTNAND2_ASAP7_75t_R");
  for (const fs::path& file : {inverter, nand}) {
    const ReadLibrary one = eracm::liberty::read_library(file);
    expect_same_cell(cell_named(merged, one.cells.front().name), one.cells.front());
  }
}

TEST(LibertyMerge, CellsComeInTheOrderOfTheFiles) {
  const std::string text = eracm::liberty::merged_library_text({nand, inverter}, "eracm_R_tt", "eracm liberty");
  const ReadLibrary merged = eracm::liberty::parse_library(text, "eracm_R_tt.lib");
  ASSERT_EQ(merged.cells.size(), 2u);
  EXPECT_EQ(merged.cells[0].name, "TESTNAND2_ASAP7_75t_R");
  EXPECT_EQ(merged.cells[1].name, "TESTINV_ASAP7_75t_R");
  EXPECT_NE(text.find("from the files merge_TESTNAND2_ASAP7_75t_R.lib, merge_TESTINV_ASAP7_75t_R.lib;"),
            std::string::npos);
}

// FAILURES
TEST(LibertyMerge, DifferentLibraryAttributesFailNamingBothFiles) {
  const fs::path folder = fresh("attributes");
  const fs::path other = folder / "merge_TESTNAND2_ASAP7_75t_R.lib";
  write(other, replaced(read(nand), "  nom_voltage : 0.7;", "  nom_voltage : 0.75;"));
  for (const auto& files : {std::vector<fs::path>{inverter, other}, std::vector<fs::path>{other, inverter}}) {
    const std::string message = message_of([&] { eracm::liberty::merged_library_text(files, "eracm_R_tt", "eracm"); });
    EXPECT_NE(message.find(files[0].string() + " and " + files[1].string() + " differ in their library attributes"),
              std::string::npos)
        << message;
    EXPECT_NE(message.find("nom_voltage : 0.75;"), std::string::npos) << message;
  }
}

TEST(LibertyMerge, RepeatedCellFails) {
  const fs::path copy = fresh("repeated") / "copy_TESTINV_ASAP7_75t_R.lib";
  write(copy, read(inverter));
  const std::string message =
      message_of([&] { eracm::liberty::merged_library_text({inverter, nand, copy}, "eracm_R_tt", "eracm"); });
  EXPECT_NE(message.find("cell TESTINV_ASAP7_75t_R is in both " + inverter.string() + " and " + copy.string()),
            std::string::npos)
      << message;
}

TEST(LibertyMerge, TemplateOfOneNameWithOtherTextFails) {
  const fs::path other = fresh("template") / "merge_TESTNAND2_ASAP7_75t_R.lib";
  write(other, replaced_all(read(nand), "eracm_2x3_s5_10_c0p36_1p44", "eracm_2x2_s5_10_c0p36_0p72"));
  for (const auto& files : {std::vector<fs::path>{inverter, other}, std::vector<fs::path>{other, inverter}}) {
    const std::string message = message_of([&] { eracm::liberty::merged_library_text(files, "eracm_R_tt", "eracm"); });
    EXPECT_NE(message.find("template eracm_2x2_s5_10_c0p36_0p72 differs between " + files[0].string() + " and " +
                           files[1].string()),
              std::string::npos)
        << message;
  }
}

TEST(LibertyMerge, GarbledFileFailsWithTheReaderMessage) {
  const fs::path garbled = fresh("garbled") / "merge_TESTINV_ASAP7_75t_R.lib";
  write(garbled, replaced(read(inverter), "\"3.0001, 4.1004\"", "\"3.0001\""));
  try {
    eracm::liberty::merged_library_text({nand, garbled}, "eracm_R_tt", "eracm");
    ADD_FAILURE() << "no ReaderError";
  } catch (const ReaderError& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find(garbled.string() + ":69: a row of cell_rise has 1 values where index_2 has 2"),
              std::string::npos)
        << message;
  }
}

TEST(LibertyMerge, FileWithTwoCellsFails) {
  const fs::path two = fresh("two") / "merge_TESTINV_ASAP7_75t_R.lib";
  const std::string text = read(inverter);
  const std::string second = replaced(cell_group_of(text), "cell (TESTINV_ASAP7_75t_R)", "cell (TESTINV2_ASAP7_75t_R)");
  write(two, text.substr(0, text.rfind("}\n")) + second + "}\n");
  ASSERT_EQ(eracm::liberty::read_library(two).cells.size(), 2u);
  const std::string message = message_of([&] { eracm::liberty::merged_library_text({two}, "eracm_R_tt", "eracm"); });
  EXPECT_NE(message.find(two.string() + ": holds 2 cells, not one"), std::string::npos) << message;
}

TEST(LibertyMerge, EmptyListFails) {
  const std::string message = message_of([&] { eracm::liberty::merged_library_text({}, "eracm_R_tt", "eracm"); });
  EXPECT_NE(message.find("library eracm_R_tt: no files to merge"), std::string::npos) << message;
}

TEST(LibertyMerge, FileWithoutModelCardsFails) {
  const fs::path bare = fresh("cards") / "merge_TESTINV_ASAP7_75t_R.lib";
  write(bare, replaced(read(inverter), "\n   Model cards eracm_nmos_rvt, eracm_pmos_rvt from eracm_tt.lib.", ""));
  const std::string message =
      message_of([&] { eracm::liberty::merged_library_text({nand, bare}, "eracm_R_tt", "eracm"); });
  EXPECT_NE(message.find(bare.string() + ": its leading comment names no model cards"), std::string::npos) << message;
}

TEST(LibertyMerge, AttributeAfterTheCellFails) {
  const fs::path late = fresh("late") / "merge_TESTINV_ASAP7_75t_R.lib";
  const std::string text = read(inverter);
  write(late, text.substr(0, text.rfind("}\n")) + "  default_max_transition : 320;\n}\n");
  const std::string message =
      message_of([&] { eracm::liberty::merged_library_text({nand, late}, "eracm_R_tt", "eracm"); });
  EXPECT_NE(message.find(late.string() + ": default_max_transition comes after the templates or cells"),
            std::string::npos)
      << message;
}

// FLAVOUR LIBRARIES OF A CASE FOLDER
TEST(FlavourLibraries, CaseFolderGivesThreeLibraries) {
  const fs::path committed = fresh("flavours") / "tt";
  for (const fs::path& file : case_files) write(committed / file.filename(), read(file));
  const fs::path output = scratch / "flavours" / "libraries";

  const auto written = eracm::liberty::write_flavour_libraries(committed, output, "eracm liberty");
  ASSERT_EQ(written.size(), 3u);
  EXPECT_EQ(written[0], output / "eracm_R_tt.lib");
  EXPECT_EQ(written[1], output / "eracm_L_tt.lib");
  EXPECT_EQ(written[2], output / "eracm_SL_tt.lib");

  const std::vector<std::vector<std::string>> cells = {
      {"TESTINV_ASAP7_75t_R", "TESTNAND2_ASAP7_75t_R"}, {"TESTINV_ASAP7_75t_L"}, {"TESTINV_ASAP7_75t_SL"}};
  const std::vector<std::string> cards = {"eracm_nmos_rvt, eracm_pmos_rvt", "eracm_nmos_lvt, eracm_pmos_lvt",
                                          "eracm_nmos_slvt, eracm_pmos_slvt"};
  for (std::size_t f = 0; f < 3; ++f) {
    const ReadLibrary library = eracm::liberty::read_library(written[f]);
    EXPECT_EQ(library.name, written[f].stem().string());
    EXPECT_EQ(library.cards, cards[f]);
    ASSERT_EQ(library.cells.size(), cells[f].size()) << written[f];
    for (std::size_t c = 0; c < cells[f].size(); ++c) EXPECT_EQ(library.cells[c].name, cells[f][c]);
  }
  EXPECT_FALSE(fs::exists(output / "eracm_R_tt.lib.partial"));
}

TEST(FlavourLibraries, FolderWithoutOneFlavourFails) {
  const fs::path committed = fresh("lacking") / "tt";
  for (std::size_t f = 0; f < 3; ++f) write(committed / case_files[f].filename(), read(case_files[f]));
  const fs::path output = scratch / "lacking" / "libraries";
  const std::string message =
      message_of([&] { eracm::liberty::write_flavour_libraries(committed, output, "eracm liberty"); });
  EXPECT_NE(message.find(committed.string() + ": no file of flavour SL"), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(output / "eracm_R_tt.lib"));
}

TEST(FlavourLibraries, FileWithAnotherEndingFails) {
  for (const std::string name : {"merge_TESTINV_ASAP7_75t_X.lib", "merge_TESTINV_ASAP7_75t_R.lib.orig"}) {
    const fs::path committed = fresh("ending") / "tt";
    for (const fs::path& file : case_files) write(committed / file.filename(), read(file));
    write(committed / name, read(inverter));
    const std::string message =
        message_of([&] { eracm::liberty::write_flavour_libraries(committed, scratch / "ending" / "out", "eracm"); });
    EXPECT_NE(message.find(committed.string() + ": " + name + " does not end in _ASAP7_75t_R.lib"), std::string::npos)
        << message;
  }
}

TEST(FlavourLibraries, CellOfAnotherFlavourFails) {
  const fs::path committed = fresh("mixed") / "tt";
  for (const fs::path& file : case_files) write(committed / file.filename(), read(file));
  write(committed / "other_TESTINV_ASAP7_75t_L.lib", read(inverter));
  const std::string message =
      message_of([&] { eracm::liberty::write_flavour_libraries(committed, scratch / "mixed" / "out", "eracm"); });
  EXPECT_NE(message.find("other_TESTINV_ASAP7_75t_L.lib: holds cell TESTINV_ASAP7_75t_R, which is not of flavour L"),
            std::string::npos)
      << message;
}

TEST(FlavourLibraries, MissingFolderFails) {
  const fs::path committed = scratch / "nokit_missing";
  const std::string message =
      message_of([&] { eracm::liberty::write_flavour_libraries(committed, scratch / "nokit_out", "eracm"); });
  EXPECT_NE(message.find(committed.string() + ": no such folder"), std::string::npos) << message;
}

// COMMITTED FILES
TEST(FlavourLibraries, CommittedFilesGiveEveryCell) {
  const fs::path output = fresh("committed");
  const auto written = eracm::liberty::write_flavour_libraries(source / "liberty" / "tt", output, "eracm liberty");
  const auto counts = committed_counts();
  const std::vector<eracm::kit::Flavour> flavours = {eracm::kit::Flavour::R, eracm::kit::Flavour::L,
                                                     eracm::kit::Flavour::SL};
  ASSERT_EQ(written.size(), 3u);
  for (std::size_t f = 0; f < 3; ++f) {
    const ReadLibrary library = eracm::liberty::read_library(written[f]);
    EXPECT_EQ(library.name, eracm::liberty::flavour_library_name(flavours[f]));
    ASSERT_GT(counts.count(flavours[f]), 0u);
    EXPECT_EQ(library.cells.size(), counts.at(flavours[f])) << written[f];
    for (const auto& cell : library.cells) {
      const ReadLibrary single = eracm::liberty::read_library(source / "liberty" / "tt" / (cell.name + ".lib"));
      expect_same_cell(cell, single.cells.front());
    }
  }
}

// OPENSTA
TEST(OpenStaRead, MergedCommittedLibrariesGiveTheirCellCounts) {
  const fs::path output = fresh("opensta");
  const auto written = eracm::liberty::write_flavour_libraries(source / "liberty" / "tt", output, "eracm liberty");
  const auto counts = committed_counts();
  const std::vector<eracm::kit::Flavour> flavours = {eracm::kit::Flavour::R, eracm::kit::Flavour::L,
                                                     eracm::kit::Flavour::SL};
  for (std::size_t f = 0; f < 3; ++f) {
    const int count = eracm::liberty::opensta_read_cells(written[f], script, output / ("sta_" + std::to_string(f)));
    EXPECT_EQ(static_cast<std::size_t>(count), counts.at(flavours[f])) << written[f];
  }
}

TEST(OpenStaRead, ShortRowFails) {
  const fs::path folder = fresh("short");
  const auto written = eracm::liberty::write_flavour_libraries(source / "liberty" / "tt", folder, "eracm liberty");
  std::string text = read(written[0]);
  const std::size_t row = text.find('"', text.find("values ( \\\n"));
  const std::size_t close = text.find('"', row + 1);
  const std::size_t last = text.rfind(',', close);
  text.erase(last, close - last);
  const fs::path garbled = folder / "eracm_R_tt_short.lib";
  write(garbled, text);
  const std::string message = message_of([&] { eracm::liberty::opensta_read_cells(garbled, script, folder / "sta"); });
  EXPECT_NE(message.find(garbled.string() + ": OpenSTA reading the library printed 'Warning"), std::string::npos)
      << message;
  EXPECT_NE(message.find("row has 12 columns but axis has 13"), std::string::npos) << message;
}

TEST(OpenStaRead, MissingLibraryFails) {
  const fs::path folder = fresh("missing");
  const fs::path missing = folder / "nokit.lib";
  const std::string message = message_of([&] { eracm::liberty::opensta_read_cells(missing, script, folder); });
  EXPECT_NE(message.find(missing.string() + ": OpenSTA exited with status 1"), std::string::npos) << message;
  EXPECT_NE(message.find("Error"), std::string::npos) << message;
}

TEST(OpenStaRead, ScriptsWithoutOneLibraryLineFail) {
  const fs::path folder = fresh("scripts");
  const std::vector<std::pair<std::string, std::string>> expected = {
      {"merge_silent.tcl", "OpenSTA printed no 'library NAME cells COUNT' line"},
      {"merge_twice.tcl", "OpenSTA printed 2 library lines"},
      {"merge_garbled.tcl", "OpenSTA printed a garbled library line 'library TESTINV_ASAP7_75t_R cells 1.5'"},
      {"merge_zero.tcl", "OpenSTA found no cells in the library"},
  };
  for (const auto& [name, text] : expected) {
    const std::string message =
        message_of([&] { eracm::liberty::opensta_read_cells(inverter, cases / name, folder / name); });
    EXPECT_NE(message.find(inverter.string() + ": " + text), std::string::npos) << message;
  }
}
