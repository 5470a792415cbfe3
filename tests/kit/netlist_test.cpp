#include "support.h"

#include <algorithm>
#include <set>

namespace {

using eracm::kit::Flavour;
using eracm::kit::Netlist;
using eracm::kit::Transistor;
using kit_test::error_of;
using kit_test::expect_names;

const std::map<std::string, std::string> eracm_r_cards = {{"nmos_rvt", "eracm_nmos_rvt"}, {"pmos_rvt", "eracm_pmos_rvt"}};

const Netlist& cases_netlist() {
  static const Netlist netlist = Netlist::read(kit_test::cases / "cells.sp");
  return netlist;
}

const Netlist& kit_netlist(Flavour flavour) {
  static std::map<Flavour, Netlist> netlists;
  if (!netlists.count(flavour)) netlists.emplace(flavour, Netlist::read(kit_test::kit().netlist(flavour)));
  return netlists.at(flavour);
}

std::size_t count_of(const std::string& text, const std::string& part) {
  std::size_t count = 0;
  for (auto place = text.find(part); place != std::string::npos; place = text.find(part, place + 1)) ++count;
  return count;
}

// READING
TEST(Netlist, ReadsSubcircuitsWithoutAnnotations) {
  const Netlist& netlist = cases_netlist();
  EXPECT_TRUE(netlist.has("INVx1_ASAP7_75t_R"));
  EXPECT_TRUE(netlist.has("invx1_asap7_75t_r"));
  EXPECT_TRUE(netlist.has("pm_inv%a"));
  EXPECT_FALSE(netlist.has("INVx1_ASAP7_75t_nokit"));

  const auto& inverter = netlist.subcircuit("INVx1_ASAP7_75t_R");
  EXPECT_EQ(inverter.ports, (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
  ASSERT_EQ(inverter.elements.size(), 5u);

  const auto& device = inverter.elements[1];
  EXPECT_EQ(device.name, "M1");
  EXPECT_EQ(device.nodes, (std::vector<std::string>{"N_M1_d", "N_M1_g", "VDD", "VDD"}));
  EXPECT_EQ(device.model, "pmos_rvt");
  EXPECT_EQ(device.parameters.at("l"), "2e-08");
  EXPECT_EQ(device.parameters.at("w"), "8.1e-08");
  EXPECT_EQ(device.parameters.at("nfin"), "2");
  EXPECT_EQ(device.parameters.size(), 3u);

  const auto& instance = inverter.elements[3];
  EXPECT_EQ(instance.model, "PM_INV%Y");
  EXPECT_EQ(instance.nodes, (std::vector<std::string>{"vss", "Y", "N_M0_d", "N_M1_d"}));

  const auto& capacitor = inverter.elements[4];
  EXPECT_EQ(capacitor.value, "0.001f");
  EXPECT_EQ(capacitor.nodes, (std::vector<std::string>{"N_M0_g", "Y"}));

  const auto& pin = netlist.subcircuit("PM_INV%A");
  EXPECT_EQ(pin.lines[1], "r1 2 5 10.5");
  EXPECT_TRUE(pin.elements[1].parameters.empty());
}

TEST(Netlist, ClosureInFileOrderEachOnce) {
  const std::string text = cases_netlist().closure_text("BUF_TWO");
  EXPECT_EQ(text,
            ".subckt PM_INV%A vss 2 3 4\n"
            "c1 2 vss 0.01f\n"
            "r1 2 5 10.5\n"
            "r2 5 3 4.2\n"
            "r3 5 4 4.2\n"
            ".ends\n"
            ".subckt PM_INV%Y vss 1 2 3\n"
            "r1 1 2 3.3\n"
            "r2 2 3 3.3\n"
            "c1 3 vss 0.02f\n"
            ".ends\n"
            ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n"
            "M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3\n"
            "M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=2\n"
            "x_PM_INV%A vss A N_M0_g N_M1_g PM_INV%A\n"
            "x_PM_INV%Y vss Y N_M0_d N_M1_d PM_INV%Y\n"
            "cc_1 N_M0_g Y 0.001f\n"
            ".ends\n"
            ".subckt BUF_TWO VSS VDD A Y\n"
            "xfirst VSS VDD A mid INVx1_ASAP7_75t_R\n"
            "xsecond vss vdd MID Y INVx1_ASAP7_75t_R\n"
            ".ends\n");
}

TEST(Netlist, KitNand3Closure) {
  const std::string text = kit_netlist(Flavour::R).closure_text("NAND3xp33_ASAP7_75t_R");
  EXPECT_EQ(count_of(text, ".subckt "), 7u);
  EXPECT_EQ(count_of(text, ".ends\n"), 7u);
  EXPECT_EQ(count_of(text, ".subckt PM_NAND3xp33_ASAP7_75t_R%"), 6u);
  EXPECT_EQ(text.find('$'), std::string::npos);
  EXPECT_EQ(text.find("\n+"), std::string::npos);
  EXPECT_NE(text.find(".subckt NAND3xp33_ASAP7_75t_R VSS VDD A B C Y\n"), std::string::npos);
  EXPECT_NE(text.find("x_PM_NAND3xp33_ASAP7_75t_R%B vss B N_M1_g N_M4_g N_B_1 N_B_4 N_B_3 PM_NAND3xp33_ASAP7_75t_R%B\n"),
            std::string::npos);
}

TEST(Netlist, ReadFailuresNameFileAndLine) {
  const auto element = kit_test::cases / "bad_element.sp";
  expect_names(error_of([&] { Netlist::read(element); }), {element.string() + ":3", "Q1"});
  const auto ends = kit_test::cases / "bad_ends.sp";
  expect_names(error_of([&] { Netlist::read(ends); }), {ends.string() + ":2", "OPEN", ".ends"});
  expect_names(error_of([] { Netlist::read(kit_test::cases / "nokit.sp"); }), {"nokit.sp"});
}

TEST(Netlist, CellThatDoesNotExistFails) {
  const auto& netlist = kit_netlist(Flavour::R);
  const std::string file = netlist.path().string();
  expect_names(error_of([&] { netlist.subcircuit("NAND3xp33_ASAP7_75t_nokit"); }), {"NAND3xp33_ASAP7_75t_nokit", file});
  expect_names(error_of([&] { netlist.closure_text("NAND3xp33_ASAP7_75t_nokit"); }), {"NAND3xp33_ASAP7_75t_nokit", file});
  expect_names(error_of([&] { eracm::kit::flatten_shorted(netlist, "NAND3xp33_ASAP7_75t_nokit"); }),
               {"NAND3xp33_ASAP7_75t_nokit", file});
}

TEST(Netlist, MissingSubcircuitFails) {
  expect_names(error_of([] { cases_netlist().closure_text("CALLS_MISSING"); }), {"PM_ABSENT", "cells.sp"});
  expect_names(error_of([] { eracm::kit::flatten_shorted(cases_netlist(), "CALLS_MISSING"); }), {"PM_ABSENT"});
}

// DEVICE REWRITE
TEST(Rewrite, DeviceLinesOnly) {
  const std::string text = cases_netlist().closure_text("INVx1_ASAP7_75t_R");
  const std::string rewritten = eracm::kit::rewrite_devices(text, eracm_r_cards);
  std::string expected = text;
  const auto replace = [&](const std::string& from, const std::string& to) {
    const auto place = expected.find(from);
    ASSERT_NE(place, std::string::npos) << from;
    expected.replace(place, from.size(), to);
  };
  replace("M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3",
          "NM0 N_M0_d N_M0_g VSS VSS eracm_nmos_rvt l=2e-08 nfin=3");
  replace("M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=2",
          "NM1 N_M1_d N_M1_g VDD VDD eracm_pmos_rvt l=2e-08 nfin=2");
  EXPECT_EQ(rewritten, expected);
}

TEST(Rewrite, JoinsContinuationAndDropsAnnotations) {
  const std::string text =
      "* title\n"
      "M1 d g s b PMOS_RVT L=2e-08 W=8.1e-08\n"
      "+ nfin=2 $X=0.071 $Y=0.189\n"
      "r1 a b 1 $X=1\n";
  EXPECT_EQ(eracm::kit::rewrite_devices(text, eracm_r_cards),
            "* title\n"
            "NM1 d g s b eracm_pmos_rvt l=2e-08 nfin=2\n"
            "r1 a b 1 $X=1\n");
}

TEST(Rewrite, KitNand3AllDevices) {
  const std::string text = kit_netlist(Flavour::R).closure_text("NAND3xp33_ASAP7_75t_R");
  const std::string rewritten = eracm::kit::rewrite_devices(text, eracm_r_cards);
  EXPECT_EQ(count_of(rewritten, "\nNM"), 6u);
  EXPECT_EQ(count_of(rewritten, " eracm_nmos_rvt l=2e-08 nfin=3\n"), 3u);
  EXPECT_EQ(count_of(rewritten, " eracm_pmos_rvt l=2e-08 nfin=2\n"), 3u);
  EXPECT_EQ(count_of(rewritten, "W="), 0u);
  EXPECT_EQ(count_of(rewritten, "\nM"), 0u);
}

TEST(Rewrite, CardNotInTheMapFails) {
  const std::string text = "M0 d g s b nmos_slvt l=2e-08 nfin=1\n";
  expect_names(error_of([&] { eracm::kit::rewrite_devices(text, eracm_r_cards); }), {"nmos_slvt", "M0"});
}

TEST(Rewrite, OtherParametersOrMissingNfinFail) {
  expect_names(error_of([] { eracm::kit::rewrite_devices("M0 d g s b nmos_rvt l=2e-08 nfin=1 ad=1e-15\n", eracm_r_cards); }),
               {"ad", "M0"});
  expect_names(error_of([] { eracm::kit::rewrite_devices("M0 d g s b nmos_rvt l=2e-08 w=8.1e-08\n", eracm_r_cards); }),
               {"nfin", "M0"});
  expect_names(error_of([] { eracm::kit::rewrite_devices("M0 d g s nmos_rvt\n", eracm_r_cards); }), {"M0"});
}

// FLAT VIEW
const Transistor& named(const std::vector<Transistor>& transistors, const std::string& name) {
  const auto found = std::find_if(transistors.begin(), transistors.end(),
                                  [&](const Transistor& transistor) { return transistor.name == name; });
  if (found == transistors.end()) throw std::runtime_error("no transistor " + name);
  return *found;
}

std::set<std::string> channel(const Transistor& transistor) { return {transistor.drain, transistor.source}; }

TEST(Flatten, NestedCellsAndMixedCaseNodes) {
  const auto transistors = eracm::kit::flatten_shorted(cases_netlist(), "BUF_TWO");
  ASSERT_EQ(transistors.size(), 4u);

  const auto& first_n = named(transistors, "xfirst/M0");
  EXPECT_EQ(first_n.gate, "A");
  EXPECT_EQ(first_n.drain, "mid");
  EXPECT_EQ(first_n.source, "VSS");
  EXPECT_EQ(first_n.bulk, "VSS");
  EXPECT_EQ(first_n.polarity, 1);
  EXPECT_EQ(first_n.nfin, 3);
  EXPECT_DOUBLE_EQ(first_n.length, 20e-9);

  const auto& second_p = named(transistors, "xsecond/M1");
  EXPECT_EQ(second_p.gate, "mid");
  EXPECT_EQ(second_p.drain, "Y");
  EXPECT_EQ(second_p.source, "VDD");
  EXPECT_EQ(second_p.bulk, "VDD");
  EXPECT_EQ(second_p.polarity, -1);
  EXPECT_EQ(second_p.nfin, 2);
  EXPECT_EQ(second_p.card, "pmos_rvt");
}

// An internal node takes the least of its cell-level names, whichever side of the resistor the device sits on
TEST(Flatten, InternalNodeNameInBothOrders) {
  const auto ab = eracm::kit::flatten_shorted(cases_netlist(), "NAMES_AB");
  const auto ba = eracm::kit::flatten_shorted(cases_netlist(), "NAMES_BA");
  ASSERT_EQ(ab.size(), 1u);
  ASSERT_EQ(ba.size(), 1u);
  EXPECT_EQ(ab[0].source, "n_a");
  EXPECT_EQ(ba[0].source, "n_a");
  EXPECT_EQ(ab[0].drain, "Y");
  EXPECT_DOUBLE_EQ(ab[0].length, 20e-9);
}

TEST(Flatten, KitNand3) {
  const auto transistors = eracm::kit::flatten_shorted(kit_netlist(Flavour::R), "NAND3xp33_ASAP7_75t_R");
  ASSERT_EQ(transistors.size(), 6u);

  std::map<std::string, const Transistor*> n_by_gate;
  std::map<std::string, const Transistor*> p_by_gate;
  for (const auto& transistor : transistors) {
    EXPECT_DOUBLE_EQ(transistor.length, 20e-9) << transistor.name;
    if (transistor.polarity == 1) {
      EXPECT_EQ(transistor.card, "nmos_rvt");
      EXPECT_EQ(transistor.nfin, 3) << transistor.name;
      EXPECT_EQ(transistor.bulk, "VSS");
      n_by_gate[transistor.gate] = &transistor;
    } else {
      EXPECT_EQ(transistor.polarity, -1);
      EXPECT_EQ(transistor.card, "pmos_rvt");
      EXPECT_EQ(transistor.nfin, 2) << transistor.name;
      EXPECT_EQ(transistor.bulk, "VDD");
      p_by_gate[transistor.gate] = &transistor;
    }
  }
  ASSERT_EQ(n_by_gate.size(), 3u);
  ASSERT_EQ(p_by_gate.size(), 3u);
  for (const std::string input : {"A", "B", "C"}) {
    ASSERT_TRUE(n_by_gate.count(input)) << input;
    ASSERT_TRUE(p_by_gate.count(input)) << input;
  }

  // p-type in parallel between VDD and Y
  for (const auto& [gate, transistor] : p_by_gate) {
    EXPECT_EQ(channel(*transistor), (std::set<std::string>{"VDD", "Y"})) << gate;
  }

  // n-type stack: Y, A, first internal node, B, second internal node, C, VSS
  const auto top = channel(*n_by_gate["A"]);
  const auto middle = channel(*n_by_gate["B"]);
  const auto bottom = channel(*n_by_gate["C"]);
  EXPECT_TRUE(top.count("Y"));
  EXPECT_TRUE(bottom.count("VSS"));
  std::string upper_node;
  for (const auto& node : top) if (node != "Y") upper_node = node;
  std::string lower_node;
  for (const auto& node : bottom) if (node != "VSS") lower_node = node;
  EXPECT_EQ(middle, (std::set<std::string>{upper_node, lower_node}));
  for (const auto& node : {upper_node, lower_node}) {
    EXPECT_NE(node, "Y");
    EXPECT_NE(node, "VSS");
    EXPECT_NE(node, "VDD");
    EXPECT_NE(node, "A");
  }
  EXPECT_NE(upper_node, lower_node);
}

TEST(Flatten, KitBufx4) {
  const auto transistors = eracm::kit::flatten_shorted(kit_netlist(Flavour::R), "BUFx4_ASAP7_75t_R");
  ASSERT_EQ(transistors.size(), 10u);

  std::vector<const Transistor*> first_stage;
  std::vector<const Transistor*> second_stage;
  for (const auto& transistor : transistors) {
    (transistor.gate == "A" ? first_stage : second_stage).push_back(&transistor);
  }
  ASSERT_EQ(first_stage.size(), 2u);
  ASSERT_EQ(second_stage.size(), 8u);

  // First stage: nfin 2 inverter from A onto an internal node
  std::string internal;
  for (const auto* transistor : first_stage) {
    EXPECT_EQ(transistor->nfin, 2);
    const std::string rail = transistor->polarity == 1 ? "VSS" : "VDD";
    const auto nodes = channel(*transistor);
    ASSERT_TRUE(nodes.count(rail)) << transistor->name;
    for (const auto& node : nodes) if (node != rail) internal = internal.empty() ? node : internal;
  }
  EXPECT_NE(internal, "Y");
  EXPECT_NE(internal, "A");

  // Second stage: four nfin 3 pairs from that node onto Y
  int n_type = 0;
  for (const auto* transistor : second_stage) {
    EXPECT_EQ(transistor->gate, internal);
    EXPECT_EQ(transistor->nfin, 3);
    const std::string rail = transistor->polarity == 1 ? "VSS" : "VDD";
    EXPECT_EQ(channel(*transistor), (std::set<std::string>{rail, "Y"})) << transistor->name;
    n_type += transistor->polarity == 1;
  }
  EXPECT_EQ(n_type, 4);
}

// Device counts of the cell set, with every bulk on its rail and every card of the flavour
TEST(Flatten, KitCellSetInEveryFlavour) {
  const std::map<std::string, int> pairs = {{"AOI22xp5", 4}, {"OAI21xp5", 3}, {"MAJIxp5", 5}, {"XNOR2xp5", 5},
                                            {"NAND3xp33", 3}, {"BUFx4", 5},   {"INVx1", 1},   {"NAND2xp5", 2}};
  for (Flavour flavour : {Flavour::R, Flavour::L, Flavour::SL}) {
    const auto cards = eracm::kit::kit_cards(flavour);
    for (const auto& [base, count] : pairs) {
      const std::string cell = base + "_ASAP7_75t_" + eracm::kit::suffix(flavour);
      const auto transistors = eracm::kit::flatten_shorted(kit_netlist(flavour), cell);
      int n_type = 0;
      int p_type = 0;
      for (const auto& transistor : transistors) {
        if (transistor.polarity == 1) {
          ++n_type;
          EXPECT_EQ(transistor.card, cards.nmos) << cell;
          EXPECT_EQ(transistor.bulk, "VSS") << cell;
        } else {
          ++p_type;
          EXPECT_EQ(transistor.card, cards.pmos) << cell;
          EXPECT_EQ(transistor.bulk, "VDD") << cell;
        }
      }
      EXPECT_EQ(n_type, count) << cell;
      EXPECT_EQ(p_type, count) << cell;
    }
  }
}

// The capacitors of the flat view, on the names of the transistors' nets: c1 of PM_INV%A sits on A (its node 2
// reaches A through r1 and r2), c1 of PM_INV%Y on Y, and cc_1 couples A and Y.
TEST(Flatten, CapacitorsOnTheShortedNets) {
  const auto view = eracm::kit::flatten_view(cases_netlist(), "INVx1_ASAP7_75t_R");
  EXPECT_EQ(view.transistors.size(), 2u);
  ASSERT_EQ(view.capacitors.size(), 3u);
  EXPECT_EQ(view.capacitors[0].name, "x_pm_inv%a/c1");
  EXPECT_EQ(view.capacitors[0].first, "A");
  EXPECT_EQ(view.capacitors[0].second, "VSS");
  EXPECT_DOUBLE_EQ(view.capacitors[0].farads, 0.01e-15);
  EXPECT_EQ(view.capacitors[1].first, "Y");
  EXPECT_DOUBLE_EQ(view.capacitors[1].farads, 0.02e-15);
  EXPECT_EQ(view.capacitors[2].name, "cc_1");
  EXPECT_EQ(view.capacitors[2].first, "A");
  EXPECT_EQ(view.capacitors[2].second, "Y");
  EXPECT_EQ(view.transistors[0].gate, "A");
}

TEST(Flatten, CapacitorWithAGarbledValueFails) {
  expect_names(error_of([] { eracm::kit::flatten_view(cases_netlist(), "BAD_CAPACITOR"); }),
               {"BAD_CAPACITOR", "c7"});
}

TEST(Flatten, FailuresNameTheProblem) {
  expect_names(error_of([] { eracm::kit::flatten_shorted(cases_netlist(), "SHORTED"); }), {"SHORTED", "A", "Y"});
  expect_names(error_of([] { eracm::kit::flatten_shorted(cases_netlist(), "WRONG_COUNT"); }), {"x1", "PM_INV%Y"});
  expect_names(error_of([] { eracm::kit::flatten_shorted(cases_netlist(), "NO_NFIN"); }), {"NO_NFIN", "M0", "nfin"});
  expect_names(error_of([] { eracm::kit::flatten_shorted(cases_netlist(), "ODD_CARD"); }), {"ODD_CARD", "nokit_fet"});
}

}  // namespace
