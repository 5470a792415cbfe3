#include <gtest/gtest.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <map>
#include <utility>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "cards.h"
#include "model/model.h"

namespace eracm::model {
namespace {

namespace fs = std::filesystem;
using testing::n_card;
using testing::n_width_card;
using testing::p_card;
using testing::p_width_card;
using testing::terminals_of;

const fs::path source_dir = ERACM_SOURCE_DIR;
const fs::path binary_dir = ERACM_BINARY_DIR;

// RUN FOLDERS AND TOOLS
fs::path fresh_folder(const std::string& name) {
  fs::path folder = binary_dir / "model_tests" / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

std::string read_text(const fs::path& path) {
  std::ifstream stream(path);
  if (!stream) throw std::runtime_error("cannot read " + path.string());
  std::ostringstream text;
  text << stream.rdbuf();
  return text.str();
}

void write_text(const fs::path& path, const std::string& text) {
  std::ofstream stream(path);
  stream << text;
  if (!stream) throw std::runtime_error("cannot write " + path.string());
}

// Runs a command in the folder with its output in log_name; returns the exit status, or -1 when it did not exit.
int run_in(const fs::path& folder, const std::string& command, const std::string& log_name) {
  std::string line = "cd '" + folder.string() + "' && TMPDIR=/tmp " + command + " > " + log_name + " 2>&1";
  int status = std::system(line.c_str());
  if (status == -1 || !WIFEXITED(status)) return -1;
  return WEXITSTATUS(status);
}

int compile_model(const fs::path& source, const fs::path& folder) {
  return run_in(folder, "openvaf '" + source.string() + "' -o '" + (folder / "eracm.osdi").string() + "'",
                "openvaf.log");
}

std::string lowercase(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

// PRINT OUTPUT
// Every non-empty line is "name = value"; anything else is an error naming the line.
std::map<std::string, double> parse_print(const std::string& text, const std::string& file) {
  std::map<std::string, double> values;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream fields(line);
    std::string name, equals, value, extra;
    fields >> name >> equals >> value;
    char* end = nullptr;
    double parsed = value.empty() ? 0 : std::strtod(value.c_str(), &end);
    if (name.empty() || equals != "=" || value.empty() || *end != '\0' || (fields >> extra) ||
        !std::isfinite(parsed)) {
      throw std::runtime_error(file + " line " + std::to_string(number) + " not read: " + line);
    }
    if (!values.emplace(name, parsed).second) {
      throw std::runtime_error(file + " line " + std::to_string(number) + " repeats " + name);
    }
  }
  return values;
}

TEST(PrintParser, ReadsValuesAndRejectsGarbledLines) {
  auto values = parse_print("@n1[ids] = 2.5e-05\n\n@n1[qg] = -1.0e-17\n", "op.txt");
  EXPECT_EQ(values.at("@n1[ids]"), 2.5e-05);
  EXPECT_EQ(values.at("@n1[qg]"), -1.0e-17);
  EXPECT_THROW(parse_print("@n1[ids] = 2.5e-05x\n", "op.txt"), std::runtime_error);
  EXPECT_THROW(parse_print("@n1[ids] 2.5e-05\n", "op.txt"), std::runtime_error);
  EXPECT_THROW(parse_print("@n1[ids] =\n", "op.txt"), std::runtime_error);
  EXPECT_THROW(parse_print("@n1[ids] = nan\n", "op.txt"), std::runtime_error);
  EXPECT_THROW(parse_print("@n1[ids] = 1 2\n", "op.txt"), std::runtime_error);
  EXPECT_THROW(parse_print("@n1[ids] = 1\n@n1[ids] = 2\n", "op.txt"), std::runtime_error);
}

// DECK
struct Point {
  int card = 0;
  Instance instance;
  Terminals terminals;
};

std::string number(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.17g", value);
  return text;
}

std::string card_line(const std::string& name, const Parameters& card) {
  std::string line = ".model " + name + " eracm";
  for (const auto& parameter : parameter_names()) {
    line += " " + parameter + "=" + (parameter == "type" ? std::to_string(card.type) : number(get(card, parameter)));
  }
  return line + "\n";
}

// A card line without ideality, vdibl or gain would leave the compiled model at their defaults.
TEST(VerilogA, CardLineWritesTheNewTermsAndNoStudyField) {
  Parameters card = n_width_card();
  card.weak_slope = 1.5;
  const std::string line = card_line("card0", card);
  std::istringstream words(line);
  std::string word;
  std::vector<std::string> names;
  std::map<std::string, double> values;
  while (words >> word) {
    const auto equals = word.find('=');
    if (equals == std::string::npos) continue;
    names.push_back(word.substr(0, equals));
    values[names.back()] = std::stod(word.substr(equals + 1));
  }
  EXPECT_EQ(names, parameter_names()) << line;
  EXPECT_EQ(values["ideality"], 1.2) << line;
  EXPECT_EQ(values["vdibl"], 0.25) << line;
  EXPECT_EQ(values["gain"], 0.3) << line;
  EXPECT_EQ(line.find("weak_slope"), std::string::npos) << line;
}

// The op values of the device, and the current of each drain source beside them.
const std::vector<std::string> quantities = {"ids", "qg", "qd", "qs", "qb", "qjd", "qjs", "cjd", "cjs"};
const std::size_t printed_per_point = quantities.size() + 1;

std::string comparison_deck(const std::vector<Parameters>& cards, const std::vector<Point>& points, int digits = 15) {
  std::ostringstream deck;
  deck << "eracm Verilog-A model against its C++ copy\n";
  for (std::size_t index = 0; index < cards.size(); ++index) deck << card_line("card" + std::to_string(index), cards[index]);
  for (std::size_t index = 0; index < points.size(); ++index) {
    const Point& point = points[index];
    std::string k = std::to_string(index + 1);
    deck << "N" << k << " d" << k << " g" << k << " s" << k << " b" << k << " card" << point.card
         << " l=" << number(point.instance.length) << " nfin=" << number(point.instance.nfin)
         << " w=" << number(point.instance.width) << " ng=" << number(point.instance.fingers)
         << " m=" << number(point.instance.multiplier);
    const std::pair<const char*, double> geometry[] = {{"as", point.instance.area_source},
                                                       {"ad", point.instance.area_drain},
                                                       {"ps", point.instance.perimeter_source},
                                                       {"pd", point.instance.perimeter_drain}};
    for (const auto& [name, value] : geometry) {
      if (value != 0) deck << " " << name << "=" << number(value);
    }
    deck << "\n";
    deck << "vd" << k << " d" << k << " 0 " << number(point.terminals.vd) << "\n";
    deck << "vg" << k << " g" << k << " 0 " << number(point.terminals.vg) << "\n";
    deck << "vs" << k << " s" << k << " 0 " << number(point.terminals.vs) << "\n";
    deck << "vb" << k << " b" << k << " 0 " << number(point.terminals.vb) << "\n";
  }
  deck << ".options temp=25\n.control\n";
  for (std::size_t index = 0; index < points.size(); ++index) {
    deck << "save";
    for (const auto& quantity : quantities) deck << " @n" << index + 1 << "[" << quantity << "]";
    deck << " i(vd" << index + 1 << ")\n";
  }
  deck << "op\nset numdgt=" << digits << "\n";
  for (std::size_t index = 0; index < points.size(); ++index) {
    deck << "print";
    for (const auto& quantity : quantities) deck << " @n" << index + 1 << "[" << quantity << "]";
    deck << " i(vd" << index + 1 << ")";
    deck << (index == 0 ? " > op.txt\n" : " >> op.txt\n");
  }
  deck << ".endc\n.end\n";
  return deck.str();
}

void write_spiceinit(const fs::path& folder, const fs::path& osdi) {
  write_text(folder / ".spiceinit", "osdi " + osdi.string() + "\nset num_threads=1\n");
}

// BIAS POINTS
// Fixed seed; normalised voltages drawn over the whole range and mirrored for the p-type cards, one point in ten
// at V_DS = 0 and one in twenty-five deep in weak inversion.
std::vector<Point> bias_points(const std::vector<Parameters>& cards, int count) {
  std::mt19937 generator(7);
  auto uniform = [&](double low, double high) { return low + (high - low) * (generator() / 4294967296.0); };
  const double lengths[] = {18e-9, 20e-9, 22e-9, 26e-9};
  std::vector<Point> points;
  for (int index = 0; index < count; ++index) {
    Point point;
    point.card = index % static_cast<int>(cards.size());
    point.instance = {lengths[(index / 16) % 4], static_cast<double>(1 + (index / 4) % 4)};
    double vg = uniform(-0.15, 0.85);
    double vs = uniform(0, 0.7);
    double vd = uniform(0, 0.7);
    if (index % 10 == 3) vd = vs;
    if (index % 25 == 7) {
      vg = -0.15;
      vs = 0.5;
    }
    point.terminals = terminals_of(cards[point.card], vd, vg, vs);
    points.push_back(point);
  }
  return points;
}

// VERILOG-A COMPILE
TEST(VerilogA, OpenVafCompilesWithoutWarnings) {
  fs::path folder = fresh_folder("openvaf");
  ASSERT_EQ(compile_model(source_dir / "va" / "eracm.va", folder), 0) << read_text(folder / "openvaf.log");
  ASSERT_TRUE(fs::exists(folder / "eracm.osdi"));
  EXPECT_GT(fs::file_size(folder / "eracm.osdi"), 0u);
  std::string log = lowercase(read_text(folder / "openvaf.log"));
  EXPECT_EQ(log.find("warn"), std::string::npos) << log;
  EXPECT_EQ(log.find("error"), std::string::npos) << log;
  EXPECT_NE(log.find("finished"), std::string::npos) << log;
}

// C++ AGAINST THE COMPILED MODEL
// I_D, the four charges and the junction charges and capacitances agree to 1e-9 relative. The floors are 1e-21 A
// and 1e-30 C or F, nine decades below the off current of one fin (about 1e-12 A) and the weak-inversion channel
// charge (about 1e-21 C).
TEST(VerilogA, CompiledModelMatchesCppAt200BiasPoints) {
  fs::path osdi = binary_dir / "eracm.osdi";
  ASSERT_TRUE(fs::exists(osdi)) << osdi << " is missing; build the osdi target";

  Parameters n_long = n_card(), p_long = p_card();
  n_long.zeta = 0;
  p_long.zeta = 0;
  std::vector<Parameters> cards = {n_card(), p_card(), n_long, p_long};
  std::vector<Point> points = bias_points(cards, 200);

  fs::path folder = fresh_folder("compare");
  write_spiceinit(folder, osdi);
  write_text(folder / "compare.cir", comparison_deck(cards, points));
  int status = run_in(folder, "ngspice -b compare.cir", "ngspice.log");
  ASSERT_EQ(status, 0) << read_text(folder / "ngspice.log");
  ASSERT_TRUE(fs::exists(folder / "op.txt")) << read_text(folder / "ngspice.log");
  auto printed = parse_print(read_text(folder / "op.txt"), "op.txt");
  ASSERT_EQ(printed.size(), points.size() * printed_per_point);

  int forward = 0, reverse = 0, zero = 0, weak = 0, strong = 0, p_type = 0;
  double worst = 0;
  std::string worst_name;
  for (std::size_t index = 0; index < points.size(); ++index) {
    const Point& point = points[index];
    const Parameters& card = cards[point.card];
    State state = evaluate(card, point.instance, point.terminals);
    double expected[] = {state.id,  state.qg,  state.qd,  state.qs, state.qb,
                         state.qjd, state.qjs, state.cjd, state.cjs};
    ASSERT_EQ(std::size(expected), quantities.size());
    for (std::size_t column = 0; column < quantities.size(); ++column) {
      std::string name = "@n" + std::to_string(index + 1) + "[" + quantities[column] + "]";
      auto found = printed.find(name);
      ASSERT_NE(found, printed.end()) << name << " not printed";
      double floor = column == 0 ? 1e-21 : 1e-30;
      double difference = std::fabs(found->second - expected[column]);
      double scale = std::fmax(std::fabs(found->second), std::fabs(expected[column]));
      EXPECT_LE(difference, 1e-9 * scale + floor) << name << " ngspice " << found->second << " C++ "
                                                  << expected[column];
      if (scale > 0 && difference / scale > worst) {
        worst = difference / scale;
        worst_name = name;
      }
    }

    double vs = card.type * (point.terminals.vs - point.terminals.vb);
    double vd = card.type * (point.terminals.vd - point.terminals.vb);
    if (vs < vd) ++forward;
    if (vs > vd) ++reverse;
    if (vs == vd) ++zero;
    double level = std::max(state.forward, state.reverse);
    if (level < 1e-2) ++weak;
    if (level > 100) ++strong;
    if (card.type == -1) ++p_type;
  }
  std::printf("worst relative difference %.3g at %s\n", worst, worst_name.c_str());
  std::printf("points: %d forward, %d reverse, %d at V_DS = 0, %d below i = 0.01, %d above i = 100, %d p-type\n",
              forward, reverse, zero, weak, strong, p_type);
  EXPECT_GE(forward, 50);
  EXPECT_GE(reverse, 50);
  EXPECT_GE(zero, 15);
  EXPECT_GE(weak, 15);
  EXPECT_GE(strong, 15);
  EXPECT_EQ(p_type, 100);
}

TEST(VerilogA, ExchangingSourceAndDrainFlipsCurrentExactly) {
  fs::path osdi = binary_dir / "eracm.osdi";
  ASSERT_TRUE(fs::exists(osdi)) << osdi << " is missing; build the osdi target";
  std::vector<Parameters> cards = {n_card(), p_card()};
  std::vector<Point> points;
  for (const Point& point : bias_points(cards, 20)) {
    points.push_back(point);
    Point swapped = point;
    std::swap(swapped.terminals.vd, swapped.terminals.vs);
    points.push_back(swapped);
  }

  // ngspice prints a negative number with one digit fewer, so exact equality needs numdgt=17 to keep 17 digits
  fs::path folder = fresh_folder("exchange");
  write_spiceinit(folder, osdi);
  write_text(folder / "exchange.cir", comparison_deck(cards, points, 17));
  ASSERT_EQ(run_in(folder, "ngspice -b exchange.cir", "ngspice.log"), 0) << read_text(folder / "ngspice.log");
  auto printed = parse_print(read_text(folder / "op.txt"), "op.txt");
  ASSERT_EQ(printed.size(), points.size() * printed_per_point);
  int nonzero = 0;
  for (std::size_t index = 0; index < points.size(); index += 2) {
    double current = printed.at("@n" + std::to_string(index + 1) + "[ids]");
    double swapped = printed.at("@n" + std::to_string(index + 2) + "[ids]");
    EXPECT_EQ(swapped, -current) << "pair " << index / 2;
    if (current != 0) ++nonzero;
  }
  EXPECT_GE(nonzero, 15);
}

// CARD GEOMETRY
// ngspice applies m itself. The op values (@n1[ids], @n1[qg] and the rest) are those of one device, while the
// current of the drain source and the AC current of the gate source carry m. The C++ copy gives these terminal
// figures, so its current is compared with -i(vd) and its charges with m times the op values.
TEST(VerilogA, MultiplierScalesTheTerminalsAndNotTheOpValues) {
  fs::path osdi = binary_dir / "eracm.osdi";
  ASSERT_TRUE(fs::exists(osdi)) << osdi << " is missing; build the osdi target";
  const Parameters card = n_width_card();
  const double frequency = 1e9;

  // the instance lines as the kit's netlists write them, less the junction areas and perimeters
  std::ostringstream deck;
  deck << "eracm instance multiplier\n" << card_line("card0", card);
  for (int k : {1, 2}) {
    deck << "N" << k << " d" << k << " g" << k << " 0 0 card0 w=740.00n l=130.00n ng=1 m=" << k << "\n";
    deck << "vd" << k << " d" << k << " 0 0.5\n";
    deck << "vg" << k << " g" << k << " 0 dc 0.6 ac 1\n";
  }
  deck << ".options temp=25\n.control\n"
       << "save @n1[ids] @n1[qg] @n2[ids] @n2[qg] i(vd1) i(vd2) i(vg1) i(vg2)\n"
       << "op\nset numdgt=15\n"
       << "print @n1[ids] @n1[qg] @n2[ids] @n2[qg] i(vd1) i(vd2) > op.txt\n"
       << "ac lin 1 " << number(frequency) << " " << number(frequency) << "\n"
       << "print imag(i(vg1)) imag(i(vg2)) > ac.txt\n"
       << ".endc\n.end\n";

  fs::path folder = fresh_folder("multiplier");
  write_spiceinit(folder, osdi);
  write_text(folder / "multiplier.cir", deck.str());
  ASSERT_EQ(run_in(folder, "ngspice -b multiplier.cir", "ngspice.log"), 0) << read_text(folder / "ngspice.log");
  auto op = parse_print(read_text(folder / "op.txt"), "op.txt");
  auto ac = parse_print(read_text(folder / "ac.txt"), "ac.txt");
  ASSERT_EQ(op.size(), 6u);
  ASSERT_EQ(ac.size(), 2u);

  EXPECT_EQ(op.at("@n2[ids]"), op.at("@n1[ids]"));
  EXPECT_EQ(op.at("@n2[qg]"), op.at("@n1[qg]"));
  EXPECT_NEAR(op.at("i(vd2)") / op.at("i(vd1)"), 2, 1e-12);
  EXPECT_NEAR(ac.at("imag(i(vg2))") / ac.at("imag(i(vg1))"), 2, 1e-12);

  Terminals bias{0.5, 0.6, 0, 0};
  Instance pair{130e-9, 1, 740e-9, 1, 2};
  State state = evaluate(card, pair, bias);
  double cgg = capacitances(card, pair, bias).cgg;
  double terminal_cgg = -ac.at("imag(i(vg2))") / (2 * std::acos(-1.0) * frequency);
  std::printf("m = 2: @n2[ids] %.15g A, -i(vd2) %.15g A, C++ %.15g A\n", op.at("@n2[ids]"), -op.at("i(vd2)"),
              state.id);
  std::printf("m = 2: @n2[qg] %.15g C, C++ %.15g C; cgg from the AC gate current %.15g F, C++ %.15g F\n",
              op.at("@n2[qg]"), state.qg, terminal_cgg, cgg);
  EXPECT_NEAR(state.id / -op.at("i(vd2)"), 1, 1e-9);
  EXPECT_NEAR(state.qg / (2 * op.at("@n2[qg]")), 1, 1e-9);
  EXPECT_NEAR(cgg / terminal_cgg, 1, 1e-9);
}

// Per-width cards at widths other than wref, with ng = 2, m = 2 and an nfin of 3 that the cards must not use.
TEST(VerilogA, PerWidthCardsMatchCppWithTwoFingersAndTwoDevices) {
  fs::path osdi = binary_dir / "eracm.osdi";
  ASSERT_TRUE(fs::exists(osdi)) << osdi << " is missing; build the osdi target";
  std::vector<Parameters> cards = {n_width_card(), p_width_card()};
  for (const Parameters& card : cards) {
    ASSERT_NE(card.ideality, 1) << "type " << card.type;
    ASSERT_GT(card.vdibl, 0) << "type " << card.type;
    ASSERT_GT(card.gain, 0) << "type " << card.type;
  }
  std::vector<Point> points = bias_points(cards, 80);

  // The drawn gate voltages reach i = 100 only a few times on these cards, so strong inversion is added.
  for (int card = 0; card < 2; ++card) {
    for (auto [vd, vs] : {std::pair{0.7, 0.0}, {0.05, 0.0}, {0.0, 0.7}, {0.0, 0.05}}) {
      Point point;
      point.card = card;
      point.terminals = terminals_of(cards[card], vd, 0.85, vs);
      points.push_back(point);
    }
  }
  const double lengths[] = {130e-9, 260e-9, 390e-9};
  const double widths[] = {740e-9, 2.2e-6, 0.5e-6};
  for (std::size_t index = 0; index < points.size(); ++index) {
    points[index].instance = {lengths[index % 3], 3, widths[(index / 3) % 3], 2, 2};
  }

  fs::path folder = fresh_folder("per_width");
  write_spiceinit(folder, osdi);
  write_text(folder / "per_width.cir", comparison_deck(cards, points));
  ASSERT_EQ(run_in(folder, "ngspice -b per_width.cir", "ngspice.log"), 0) << read_text(folder / "ngspice.log");
  auto printed = parse_print(read_text(folder / "op.txt"), "op.txt");
  ASSERT_EQ(printed.size(), points.size() * printed_per_point);

  int forward = 0, reverse = 0, strong = 0, p_type = 0;
  double worst = 0;
  for (std::size_t index = 0; index < points.size(); ++index) {
    const Point& point = points[index];
    const Parameters& card = cards[point.card];
    State state = evaluate(card, point.instance, point.terminals);
    std::string k = std::to_string(index + 1);
    double multiplier = point.instance.multiplier;
    std::vector<std::pair<std::string, double>> pairs = {
        {"-i(vd" + k + ")", -printed.at("i(vd" + k + ")")},
        {"m @n" + k + "[ids]", multiplier * printed.at("@n" + k + "[ids]")},
        {"m @n" + k + "[qg]", multiplier * printed.at("@n" + k + "[qg]")},
        {"m @n" + k + "[qd]", multiplier * printed.at("@n" + k + "[qd]")},
        {"m @n" + k + "[qs]", multiplier * printed.at("@n" + k + "[qs]")},
        {"m @n" + k + "[qb]", multiplier * printed.at("@n" + k + "[qb]")},
        {"m @n" + k + "[qjd]", multiplier * printed.at("@n" + k + "[qjd]")},
        {"m @n" + k + "[qjs]", multiplier * printed.at("@n" + k + "[qjs]")},
        {"m @n" + k + "[cjd]", multiplier * printed.at("@n" + k + "[cjd]")},
        {"m @n" + k + "[cjs]", multiplier * printed.at("@n" + k + "[cjs]")}};
    double expected[] = {state.id,  state.id,  state.qg,  state.qd,  state.qs,
                         state.qb,  state.qjd, state.qjs, state.cjd, state.cjs};
    ASSERT_EQ(std::size(expected), pairs.size());
    for (std::size_t column = 0; column < pairs.size(); ++column) {
      double floor = column < 2 ? 1e-21 : 1e-30;
      double difference = std::fabs(pairs[column].second - expected[column]);
      double scale = std::fmax(std::fabs(pairs[column].second), std::fabs(expected[column]));
      EXPECT_LE(difference, 1e-9 * scale + floor)
          << pairs[column].first << " ngspice " << pairs[column].second << " C++ " << expected[column];
      if (scale > 0) worst = std::fmax(worst, difference / scale);
    }

    double vs = card.type * (point.terminals.vs - point.terminals.vb);
    double vd = card.type * (point.terminals.vd - point.terminals.vb);
    if (vs < vd) ++forward;
    if (vs > vd) ++reverse;
    if (std::max(state.forward, state.reverse) > 100) ++strong;
    if (card.type == -1) ++p_type;
  }
  std::printf("per-width cards: worst relative difference %.3g; %d forward, %d reverse, %d above i = 100\n", worst,
              forward, reverse, strong);
  EXPECT_GE(forward, 20);
  EXPECT_GE(reverse, 20);
  EXPECT_GE(strong, 8);
  EXPECT_EQ(p_type, 44);
}

// JUNCTIONS
// Drain and source areas and perimeters of a 740 nm device of the SG13G2 kit's drawing, no two of them equal.
Instance junction_instance(double length, double fingers, double multiplier) {
  Instance instance{length, 1, 740e-9, fingers, multiplier};
  instance.area_drain = 2.516e-13;
  instance.perimeter_drain = 2.16e-6;
  instance.area_source = 1.406e-13;
  instance.perimeter_source = 1.12e-6;
  return instance;
}

// Reverse bias up to 1.2 V and forward bias up to 0.4 V on either junction, past the knee of both parts of both
// cards at 0.4 V, with the geometry as drawn and with source and drain exchanged, and m = 2 on half the points.
TEST(VerilogA, PerWidthCardsWithJunctionsMatchCppInReverseAndForwardBias) {
  fs::path osdi = binary_dir / "eracm.osdi";
  ASSERT_TRUE(fs::exists(osdi)) << osdi << " is missing; build the osdi target";
  std::vector<Parameters> cards = {n_width_card(), p_width_card()};
  for (const Parameters& card : cards) {
    ASSERT_GT(card.cj, 0) << "type " << card.type;
    ASSERT_GT(card.cjsw, 0) << "type " << card.type;
    ASSERT_LT(card.pb, 0.8) << "type " << card.type;
    ASSERT_LT(card.pbsw, 0.8) << "type " << card.type;
  }

  const std::pair<double, double> drain_source[] = {{1.2, 0.1},  {0.7, 0.3},  {-0.2, 0.0},  {-0.4, 0.05},
                                                    {0.3, -0.4}, {-0.4, -0.4}, {-0.1, -0.25}};
  std::vector<Point> points;
  for (int card = 0; card < 2; ++card) {
    for (bool exchanged : {false, true}) {
      for (auto [vd, vs] : drain_source) {
        for (double vg : {0.0, 0.8}) {
          Point point;
          point.card = card;
          point.instance = junction_instance(points.size() % 3 ? 130e-9 : 260e-9, 1 + points.size() % 2,
                                             1 + (points.size() / 2) % 2);
          if (exchanged) {
            std::swap(point.instance.area_drain, point.instance.area_source);
            std::swap(point.instance.perimeter_drain, point.instance.perimeter_source);
          }
          point.terminals = terminals_of(cards[card], vd, vg, vs);
          points.push_back(point);
        }
      }
    }
  }

  fs::path folder = fresh_folder("junctions");
  write_spiceinit(folder, osdi);
  write_text(folder / "junctions.cir", comparison_deck(cards, points));
  ASSERT_EQ(run_in(folder, "ngspice -b junctions.cir", "ngspice.log"), 0) << read_text(folder / "ngspice.log");
  auto printed = parse_print(read_text(folder / "op.txt"), "op.txt");
  ASSERT_EQ(printed.size(), points.size() * printed_per_point);

  int reverse = 0, below_knee = 0, past_knee = 0, pairs_of_devices = 0, p_type = 0;
  double worst = 0;
  std::string worst_name;
  for (std::size_t index = 0; index < points.size(); ++index) {
    const Point& point = points[index];
    const Parameters& card = cards[point.card];
    State state = evaluate(card, point.instance, point.terminals);
    std::string k = std::to_string(index + 1);
    double multiplier = point.instance.multiplier;
    double expected[] = {state.id, state.qg, state.qd, state.qs, state.qb, state.qjd, state.qjs, state.cjd, state.cjs};
    for (std::size_t column = 0; column < quantities.size(); ++column) {
      std::string name = "@n" + k + "[" + quantities[column] + "]";
      double value = multiplier * printed.at(name);
      double floor = column == 0 ? 1e-21 : 1e-30;
      double difference = std::fabs(value - expected[column]);
      double scale = std::fmax(std::fabs(value), std::fabs(expected[column]));
      EXPECT_LE(difference, 1e-9 * scale + floor)
          << "m " << name << " ngspice " << value << " C++ " << expected[column];
      if (column >= 5 && scale > 0 && difference / scale > worst) {
        worst = difference / scale;
        worst_name = name;
      }
    }

    for (double terminal : {point.terminals.vd, point.terminals.vs}) {
      double forward = -card.type * (terminal - point.terminals.vb);
      if (forward < 0) ++reverse;
      if (forward > 0 && forward < 0.5 * std::fmin(card.pb, card.pbsw)) ++below_knee;
      if (forward > 0.5 * std::fmax(card.pb, card.pbsw)) ++past_knee;
    }
    if (multiplier == 2) ++pairs_of_devices;
    if (card.type == -1) ++p_type;
  }
  std::printf("junctions: worst relative difference of qjd, qjs, cjd, cjs %.3g at %s; %d reverse, %d forward below "
              "the knee, %d past it\n",
              worst, worst_name.c_str(), reverse, below_knee, past_knee);
  EXPECT_EQ(points.size(), 56u);
  EXPECT_GE(reverse, 40);
  EXPECT_GE(below_knee, 20);
  EXPECT_GE(past_knee, 20);
  EXPECT_EQ(pairs_of_devices, 28);
  EXPECT_EQ(p_type, 28);
}

// AC DRAIN-BODY CAPACITANCE
// With cox = cgso = cgdo = 0 and I_S of 1e-30 A only the drain junction is left between drain and body, so the
// imaginary part of the body source's current over 2 pi f is cjd. The figure carries m, as the C++ cjd does.
TEST(VerilogA, AcDrainBodyCapacitanceIsTheJunctionCapacitance) {
  fs::path osdi = binary_dir / "eracm.osdi";
  ASSERT_TRUE(fs::exists(osdi)) << osdi << " is missing; build the osdi target";
  const double frequency = 1e6;
  std::vector<Parameters> cards = {n_width_card(), p_width_card()};
  for (Parameters& card : cards) {
    card.cox = 0;
    card.cgso = 0;
    card.cgdo = 0;
    card.is = 1e-30;
  }
  struct Device {
    int card;
    double drain;  // normalised V_DB
    double multiplier;
  };
  const Device devices[] = {{0, 0.5, 1}, {0, -0.4, 2}, {1, 0.7, 2}, {1, -0.2, 1}};

  std::ostringstream deck;
  deck << "eracm drain-body capacitance\n" << card_line("card0", cards[0]) << card_line("card1", cards[1]);
  std::vector<Terminals> biases;
  for (std::size_t index = 0; index < std::size(devices); ++index) {
    const Device& device = devices[index];
    const std::string k = std::to_string(index + 1);
    const Terminals bias = terminals_of(cards[device.card], device.drain, 0.3, 0.1);
    biases.push_back(bias);
    deck << "N" << k << " d" << k << " g" << k << " s" << k << " b" << k << " card" << device.card
         << " l=130n w=740n m=" << device.multiplier << " as=1.406e-13 ad=2.516e-13 ps=1.12e-6 pd=2.16e-6\n"
         << "vd" << k << " d" << k << " 0 dc " << number(bias.vd) << " ac 1\n"
         << "vg" << k << " g" << k << " 0 " << number(bias.vg) << "\n"
         << "vs" << k << " s" << k << " 0 " << number(bias.vs) << "\n"
         << "vb" << k << " b" << k << " 0 " << number(bias.vb) << "\n";
  }
  deck << ".options temp=25\n.control\nac lin 1 " << number(frequency) << " " << number(frequency)
       << "\nset numdgt=15\nprint imag(i(vb1)) imag(i(vb2)) imag(i(vb3)) imag(i(vb4)) > ac.txt\n.endc\n.end\n";

  fs::path folder = fresh_folder("drain_body");
  write_spiceinit(folder, osdi);
  write_text(folder / "drain_body.cir", deck.str());
  ASSERT_EQ(run_in(folder, "ngspice -b drain_body.cir", "ngspice.log"), 0) << read_text(folder / "ngspice.log");
  auto ac = parse_print(read_text(folder / "ac.txt"), "ac.txt");
  ASSERT_EQ(ac.size(), std::size(devices));

  for (std::size_t index = 0; index < std::size(devices); ++index) {
    const Device& device = devices[index];
    const Parameters& card = cards[device.card];
    Instance instance{130e-9, 1, 740e-9, 1, device.multiplier};
    const State bare = evaluate(card, instance, biases[index]);
    instance.area_source = 1.406e-13;
    instance.area_drain = 2.516e-13;
    instance.perimeter_source = 1.12e-6;
    instance.perimeter_drain = 2.16e-6;
    const State state = evaluate(card, instance, biases[index]);
    ASSERT_EQ(bare.qb, 0) << "device " << index + 1 << " keeps a channel charge";
    const double measured = ac.at("imag(i(vb" + std::to_string(index + 1) + "))") / (2 * std::acos(-1.0) * frequency);
    std::printf("type %+d, V_DB %+.1f V normalised, m %g: d-b capacitance from ngspice %.12g F, cjd %.12g F\n",
                card.type, device.drain, device.multiplier, measured, state.cjd);
    EXPECT_NEAR(measured / state.cjd, 1, 1e-6) << "device " << index + 1;
  }
}

// Each deck holds a per-width card without w, or one value just past a range of the card, of the junction geometry
// or of the multiplier, and ngspice must stop with the reason and the instance in its log. The last three decks sit
// on the limits and must run.
TEST(VerilogA, PerWidthCardWithoutWidthOrPastALimitStopsTheRun) {
  fs::path osdi = binary_dir / "eracm.osdi";
  ASSERT_TRUE(fs::exists(osdi)) << osdi << " is missing; build the osdi target";
  Parameters negative_wref = n_card();
  negative_wref.wref = -1e-30;
  Parameters zero_ideality = n_width_card(), negative_vdibl = n_width_card(), negative_gain = p_width_card();
  zero_ideality.ideality = 0;
  negative_vdibl.vdibl = -1e-3;
  negative_gain.gain = -1e-3;
  Parameters small_ideality = n_width_card();
  small_ideality.ideality = 1e-3;
  small_ideality.vdibl = 0;
  small_ideality.gain = 0;
  Parameters negative_cj = n_width_card(), unit_mj = n_width_card(), zero_mjsw = p_width_card();
  Parameters zero_pb = n_width_card(), zero_pbsw = p_width_card();
  negative_cj.cj = -1e-30;
  unit_mj.mj = 1;
  zero_mjsw.mjsw = 0;
  zero_pb.pb = 0;
  zero_pbsw.pbsw = 0;
  Parameters junction_edges = n_width_card();
  junction_edges.cjsw = 0;
  junction_edges.mj = 1 - 1e-9;
  junction_edges.mjsw = 1e-9;
  junction_edges.pb = 1e-9;
  struct Case {
    std::string name;
    Parameters card;
    std::string instance;
    std::string says;
  };
  const std::vector<Case> cases = {
      {"no_width", n_width_card(), "l=130n", "needs the instance width w"},
      {"zero_width", p_width_card(), "l=130n w=0", "needs the instance width w"},
      {"wref", negative_wref, "l=20n nfin=2", "Parameter wref is out of bounds"},
      {"w", n_card(), "l=20n nfin=2 w=-1e-30", "Parameter w is out of bounds"},
      {"ng", n_width_card(), "l=130n w=740n ng=0.999999999999", "Parameter ng is out of bounds"},
      {"zero_multiplier", n_width_card(), "l=130n w=740n m=0", "n1: eracm: the multiplier m = 0 is not positive"},
      {"negative_multiplier", n_card(), "l=20n nfin=2 m=-1", "n1: eracm: the multiplier m = -1 is not positive"},
      {"ideality", zero_ideality, "l=130n w=740n", "Parameter ideality is out of bounds"},
      {"vdibl", negative_vdibl, "l=130n w=740n", "Parameter vdibl is out of bounds"},
      {"gain", negative_gain, "l=130n w=740n", "Parameter gain is out of bounds"},
      {"cj", negative_cj, "l=130n w=740n", "Parameter cj is out of bounds"},
      {"mj", unit_mj, "l=130n w=740n", "Parameter mj is out of bounds"},
      {"mjsw", zero_mjsw, "l=130n w=740n", "Parameter mjsw is out of bounds"},
      {"pb", zero_pb, "l=130n w=740n", "Parameter pb is out of bounds"},
      {"pbsw", zero_pbsw, "l=130n w=740n", "Parameter pbsw is out of bounds"},
      {"ad", n_width_card(), "l=130n w=740n ad=-1e-30", "Parameter ad is out of bounds"},
      {"ps", p_width_card(), "l=130n w=740n ps=-1e-30", "Parameter ps is out of bounds"},
      {"limits", n_card(), "l=20n nfin=2 w=0 ng=1 m=1e-30", ""},
      {"new_limits", small_ideality, "l=130n w=740n", ""},
      {"junction_limits", junction_edges, "l=130n w=740n as=0 ad=2.516e-13 ps=0 pd=2.16e-6", ""},
  };
  for (const Case& test : cases) {
    fs::path folder = fresh_folder("limit_" + test.name);
    write_spiceinit(folder, osdi);
    write_text(folder / "limit.cir", "eracm limit " + test.name + "\n" + card_line("card0", test.card) +
                                         "N1 d g 0 0 card0 " + test.instance +
                                         "\nvd d 0 0.5\nvg g 0 0.6\n.control\nop\nprint @n1[ids] > op.txt\n"
                                         ".endc\n.end\n");
    int status = run_in(folder, "ngspice -b limit.cir", "ngspice.log");
    std::string log = read_text(folder / "ngspice.log");
    if (test.says.empty()) {
      EXPECT_EQ(status, 0) << test.name << "\n" << log;
      auto printed = parse_print(read_text(folder / "op.txt"), "op.txt");
      EXPECT_GT(printed.at("@n1[ids]"), 0) << test.name;
    } else {
      EXPECT_NE(status, 0) << test.name << "\n" << log;
      EXPECT_NE(log.find(test.says), std::string::npos) << test.name << "\n" << log;
    }
  }
}

// FLIPPED LOG TERM
// The sign of the log term flipped in a copy of the Verilog-A inversion: q - ln q = x + 1 has no root for x < 0,
// and the bracket must still give finite currents so that a fault run ends in ngspice with numbers.
TEST(VerilogA, FlippedLogTermStaysFiniteThroughTheBracket) {
  fs::path osdi = binary_dir / "eracm.osdi";
  ASSERT_TRUE(fs::exists(osdi)) << osdi << " is missing; build the osdi target";
  fs::path folder = fresh_folder("flipped_log");

  // deliberate test bug, applied to a copy of the model only
  std::string text = read_text(source_dir / "va" / "eracm.va");
  const std::string original = "f = q + ln(q) - z;";
  auto at = text.find(original);
  ASSERT_NE(at, std::string::npos);
  ASSERT_EQ(text.find(original, at + 1), std::string::npos);
  text.replace(at, original.size(), "f = q - ln(q) - z;");
  write_text(folder / "flipped.va", text);
  ASSERT_EQ(compile_model(folder / "flipped.va", folder), 0) << read_text(folder / "openvaf.log");

  std::vector<Parameters> cards = {n_card()};
  std::vector<Point> points(3);
  points[0].terminals = {0.7, 0.0, 0, 0};  // off
  points[1].terminals = {0.7, 0.7, 0, 0};  // on
  points[2].terminals = {0.05, 0.7, 0, 0};  // linear
  write_spiceinit(folder, folder / "eracm.osdi");
  write_text(folder / "flipped.cir", comparison_deck(cards, points));
  ASSERT_EQ(run_in(folder, "ngspice -b flipped.cir", "ngspice.log"), 0) << read_text(folder / "ngspice.log");
  auto printed = parse_print(read_text(folder / "op.txt"), "op.txt");
  ASSERT_EQ(printed.size(), points.size() * printed_per_point);
  for (const auto& [name, value] : printed) EXPECT_TRUE(std::isfinite(value)) << name;

  double on = evaluate(n_card(), {}, points[1].terminals).id;
  std::printf("flipped log term: on-current %.6g A against %.6g A, ratio %.4g\n", printed.at("@n2[ids]"), on,
              printed.at("@n2[ids]") / on);
  std::printf("flipped log term: off-current %.6g A against %.6g A\n", printed.at("@n1[ids]"),
              evaluate(n_card(), {}, points[0].terminals).id);
  EXPECT_NE(printed.at("@n2[ids]"), on);
}

}  // namespace
}  // namespace eracm::model
