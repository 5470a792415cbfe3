#include "support.h"

#include <cstdlib>

namespace {

using eracm::kit::Flavour;

double level(const std::filesystem::path& file, const std::string& name) {
  std::istringstream stream(kit_test::file_text(file));
  std::string word;
  std::string equals;
  double value = 0;
  if (!(stream >> word >> equals >> value) || word != name || equals != "=") {
    throw std::runtime_error("cannot read " + file.string());
  }
  return value;
}

// The rewritten NAND3 closure with the kit's own cards must load in ngspice through OSDI and give the
// function's levels: low with every input high, high with A low.
TEST(RewriteInNgspice, Nand3Levels) {
  const auto paths = kit_test::kit();
  const auto netlist = eracm::kit::Netlist::read(paths.netlist(Flavour::R));
  const std::string cell = eracm::kit::rewrite_devices(netlist.closure_text("NAND3xp33_ASAP7_75t_R"),
                                                       {{"nmos_rvt", "nmos_rvt"}, {"pmos_rvt", "pmos_rvt"}});
  const auto folder = kit_test::scratch("nand3_levels");
  kit_test::write_text(folder / ".spiceinit",
                       "osdi " + paths.bsimcmg_osdi().string() + "\nset num_threads=1\n");
  kit_test::write_text(folder / "deck.sp",
                       "nand3 levels\n"
                       ".include " + paths.model_file("tt").string() + "\n" + cell +
                       "vdd vdd 0 0.7\nva a 0 0.7\nvb b 0 0.7\nvc c 0 0.7\n"
                       "x1 0 vdd a b c y NAND3xp33_ASAP7_75t_R\n"
                       ".control\nset numdgt=15\nop\nlet high = v(y)\nprint high > high.txt\n"
                       "alter va = 0\nop\nlet low = v(y)\nprint low > low.txt\n.endc\n.end\n");

  const std::string command = "cd '" + folder.string() + "' && HOME='" + folder.string() +
                              "' ngspice -b deck.sp > ngspice.log 2>&1";
  ASSERT_EQ(std::system(command.c_str()), 0) << kit_test::file_text(folder / "ngspice.log");
  const std::string log = kit_test::file_text(folder / "ngspice.log");
  EXPECT_EQ(log.find("Error"), std::string::npos) << log;

  EXPECT_LT(level(folder / "high.txt", "high"), 0.01 * 0.7);
  EXPECT_GT(level(folder / "low.txt", "low"), 0.99 * 0.7);
}

}  // namespace
