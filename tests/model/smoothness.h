#pragma once

#include <algorithm>
#include <cmath>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "model/model.h"

namespace eracm::model::testing {

constexpr double gate_step = 1e-3;    // V between neighbouring points of the sweep
constexpr double source_step = 1e-4;  // V each side of V_S for the central difference

// Gate charge in type-normalised voltages (v_d, v_g, v_s), as the simulator would see it after the mirror.
using GateCharge = std::function<double(double, double, double)>;

// C_gs = -dQ_G/dV_S along the gate sweep, in type-normalised voltages so both types give positive values.
inline std::vector<double> gate_source_sweep(const GateCharge& gate_charge, double vd, int points) {
  std::vector<double> values;
  for (int index = 0; index < points; ++index) {
    double vg = index * gate_step;
    double up = gate_charge(vd, vg, source_step);
    double down = gate_charge(vd, vg, -source_step);
    values.push_back(-(up - down) / (2 * source_step));
  }
  return values;
}

// STEP CHECK
// The intrinsic C_gs can rise at most like exp(V_G/(n phi_t)), whose second difference over a step h is
// (h/(n phi_t))^2 times its value. We allow twice that, plus 1e-26 F for the rounding of the central difference.
struct StepReport {
  int violations = 0;
  double worst_ratio = 0;
  double worst_gate = 0;
};

inline StepReport check_steps(const std::vector<double>& values, double overlap, double slope_factor) {
  double rate = gate_step / (slope_factor * thermal_voltage(25));
  StepReport report;
  for (std::size_t index = 1; index + 1 < values.size(); ++index) {
    double second = std::fabs(values[index + 1] - 2 * values[index] + values[index - 1]);
    double largest = std::max({std::fabs(values[index - 1] - overlap), std::fabs(values[index] - overlap),
                               std::fabs(values[index + 1] - overlap)});
    double bound = 2 * rate * rate * largest + 1e-26;
    double ratio = second / bound;
    if (ratio > 1) ++report.violations;
    if (ratio > report.worst_ratio) {
      report.worst_ratio = ratio;
      report.worst_gate = index * gate_step;
    }
  }
  return report;
}

inline std::string describe(const StepReport& report) {
  std::ostringstream text;
  text << report.violations << " steps past the bound, worst " << report.worst_ratio << " of it at V_G "
       << report.worst_gate << " V";
  return text.str();
}

}  // namespace eracm::model::testing
