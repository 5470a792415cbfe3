#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <string>

#include "deck/deck.h"
#include "junction/junction.h"
#include "kit/kit.h"
#include "measure/measure.h"
#include "run/run.h"

namespace {

namespace deck = eracm::deck;
namespace junction = eracm::junction;
namespace kit = eracm::kit;
namespace measure = eracm::measure;
namespace run = eracm::run;
namespace fs = std::filesystem;

fs::path fresh_folder(const std::string& name) {
  const auto folder = fs::path(ERACM_BINARY_DIR) / "scratch" / "junction" / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

// PSP'S DRAIN JUNCTION IN FORWARD BIAS
// The junction deck holds V_DS at 0 and sweeps the body. With the drain taken below the source instead, PSP's cjd
// reports the source junction, whose bias stays at 0 V, so a drain sweep would read the source's capacitance at 0 V.
// The fit device's sides differ, so the two values differ.
TEST(JunctionDeckNgspice, BodySweepSeesTheForwardRiseThatADrainSweepHides) {
  const auto paths = kit::Paths::from_environment();
  const auto corner = kit::read_corner(paths, kit::Kit::sg13g2, "typ");
  const auto device = junction::fit_device(paths, "sg13_lv_nmos");
  const auto placement = kit::device_deck(paths, corner, kit::test_device(paths, device.device));

  // BODY SWEEP OF THE JUNCTION DECK
  const auto body_job = junction::kit_job(paths, corner, device, placement.models, "junction_body_sweep");
  const auto body_folder = fresh_folder(body_job.name);
  run::run_once(body_job, body_folder);
  const auto curve = junction::read_curve(body_folder, body_job.name, junction::reverse_biases(corner.nom_voltage));
  const double zero = junction::capacitance_at(curve.reverse, curve.drain, 0);
  const double forward = junction::capacitance_at(curve.reverse, curve.drain, -junction::forward_span);
  const double source_zero = junction::capacitance_at(curve.reverse, curve.source, 0);

  // DRAIN SWEEP
  run::Job drain_job;
  drain_job.name = "junction_drain_sweep";
  drain_job.deck = "junction test: PSP's cjd with the drain swept below the source\n" + placement.models + "\n.temp " +
                   deck::number(corner.nom_temperature) + "\nvd d 0 0\nx1 d 0 0 0 " + device.device +
                   junction::instance_text(device) + " m=1\n.control\nset num_threads=1\nset wr_singlescale\n"
                   "set wr_vecnames\nset numdgt=15\nsave v(d) @n.x1.n" + device.device + "[cjd]\ndc vd " +
                   deck::number(-junction::forward_span) + " 0 " + deck::number(junction::forward_span) +
                   "\nlet drain = v(d)\nlet cjd = @n.x1.n" + device.device +
                   "[cjd]\nwrdata drain.txt drain cjd\n.endc\n.end\n";
  drain_job.spiceinit = placement.spiceinit;
  drain_job.inputs = placement.inputs;
  drain_job.outputs = {"drain.txt"};
  const auto drain_folder = fresh_folder(drain_job.name);
  run::run_once(drain_job, drain_folder);
  const auto table = measure::read_table(drain_folder / "drain.txt", drain_job.name, {"drain", "cjd"});
  ASSERT_EQ(table.at("cjd").size(), 2u);
  EXPECT_NEAR(table.at("drain").front(), -junction::forward_span, 1e-9);
  const double drain_forward = table.at("cjd").front();
  const double drain_zero = table.at("cjd").back();

  std::printf("PSP cjd at 0.3 V forward: %.6e F by the body, %.6e F by the drain; at 0 V %.6e F, cjs at 0 V %.6e F\n",
              forward, drain_forward, zero, source_zero);
  EXPECT_GT(forward / zero, 1.1);
  EXPECT_GT(std::fabs(source_zero / forward - 1), 0.01);
  EXPECT_NEAR(drain_zero / zero, 1, 1e-6);
  EXPECT_NEAR(drain_forward / source_zero, 1, 1e-6);
}

}  // namespace
