#pragma once

#include <filesystem>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "junction/junction.h"
#include "kit/kit.h"
#include "run/run.h"

namespace eracm::drive {

// Every failure names the geometry, the deck or the file.
struct DriveError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The SG13G2 cells of the plan, whose device geometries the drive row holds.
const std::vector<std::string>& sg13g2_cells();

// GEOMETRIES
// One device geometry of the cells' netlist: its kit device, its total width, length and fingers, and the eracm
// card that its length picks.
struct Geometry {
  std::string device;              // sg13_lv_nmos
  std::string card;                // sg13_lv_nmos_l150
  double width = 0;                // m, all fingers
  double length = 0;               // m
  int fingers = 1;
  junction::Side drain, source;    // ad, pd and as, ps of the device lines
  std::vector<std::string> cells;  // that carry it, in the order of the list of cells
  std::string name() const;        // lv_n_w740_l130_ng1
  junction::Device junction_device() const;
};

// Every geometry of the cells in the kit's netlist, n-type first, then by length, width and fingers. A cell that
// the netlist lacks, a device line without w, l, ad, as, pd or ps, a length with no card, and two lines of one
// geometry with other junctions are errors.
std::vector<Geometry> geometries(const kit::Paths& paths, const std::vector<std::string>& cells);

// BIAS POINTS
// Type-normalised, with the source and body at 0 V: gate and drain at the rail, gate at the rail with the drain at
// half of it, and gate at half the rail with the drain at the rail.
struct Bias {
  double vg = 0, vd = 0;
};
std::vector<Bias> delay_biases(double nom_voltage);

// DECKS
// The kit's device inside its subcircuit (models: the .lib or .include line), and the eracm card of the geometry
// from the card library through the compiled model.
run::Job psp_job(const kit::Paths& paths, const kit::Corner& corner, const Geometry& geometry,
                 const std::string& models);
run::Job eracm_job(const kit::Corner& corner, const Geometry& geometry, const std::filesystem::path& cards,
                   const std::filesystem::path& osdi);
// Drain currents of the deck's biases, type-normalised so that they are positive. A missing, short or garbled table
// is an error.
std::vector<double> read_currents(const std::filesystem::path& folder, const std::string& deck, std::size_t count);

// PLAYBACK
struct Point {
  Bias bias;
  double kit = 0;    // A, the kit's model
  double eracm = 0;  // A
  double error = 0;  // eracm/kit - 1
};

struct Playback {
  Geometry geometry;
  std::vector<Point> points;
  double worst = 0;  // largest |error|
};

Playback compare(const Geometry& geometry, const std::vector<Bias>& biases, const std::vector<double>& kit,
                 const std::vector<double>& eracm);
// Both runs of every geometry through the pool.
std::vector<Playback> play_back(run::Pool& pool, const kit::Paths& paths, const kit::Corner& corner,
                                const std::vector<Geometry>& geometries, const std::string& models,
                                const std::filesystem::path& cards, const std::filesystem::path& osdi);

// The table of the extraction report.
std::string table_text(const std::vector<Playback>& playbacks, double limit_pct);

// JUNCTIONS
// The drain junction of every geometry in the kit's model and through the compiled model: the capacitance at 0 V and
// at the rail, and the charge taken from 0 V to the rail. The charge at 0 V is 0 in both models by definition.
struct JunctionPoint {
  std::string figure;  // C(0 V), C(rail), Q(0 V to rail)
  double kit = 0;      // F or C
  double eracm = 0;
  double error = 0;    // eracm/kit - 1
};

struct JunctionPlayback {
  Geometry geometry;
  std::vector<JunctionPoint> points;
  double worst = 0;  // largest |error|
};

JunctionPlayback compare_junction(const Geometry& geometry, const junction::Curve& kit, const junction::Curve& eracm,
                                  double nom_voltage);
std::vector<JunctionPlayback> play_back_junctions(run::Pool& pool, const kit::Paths& paths, const kit::Corner& corner,
                                                  const std::vector<Geometry>& geometries, const std::string& models,
                                                  const std::filesystem::path& cards,
                                                  const std::filesystem::path& osdi);
std::string junction_table_text(const std::vector<JunctionPlayback>& playbacks, double limit_pct);

// SIGN-OFF BENCH
// Plays back every geometry of the cells at the corner that SIGNOFF_CORNER names, the kit's side with
// SIGNOFF_HEADER, in SIGNOFF_DIR, and prints worst_pct over the geometries held for the drain current and
// junction_worst_pct over those held for the drain junction, and the error of every geometry on the error stream.
// A held geometry that is not one of the cells', or a run that fails, fails the bench.
int run_bench(const std::filesystem::path& cards, const std::filesystem::path& osdi, const std::vector<std::string>& held,
              const std::vector<std::string>& held_junctions, std::ostream& out, std::ostream& errors);

}  // namespace eracm::drive
