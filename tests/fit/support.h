#pragma once

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "fit/fit.h"
#include "kit/kit.h"
#include "measure/measure.h"
#include "run/run.h"

namespace eracm::fit_test {

// SHAPED SWEEPS
// A sweep whose ratio I_D/(phi_t g_ms) is exactly ratio(V_S), for the selection rules alone.
template <typename Current, typename Ratio>
fit::Sweep shaped_sweep(double vg, double vd, Current current, Ratio ratio, double thermal) {
  fit::Sweep sweep;
  sweep.vg = vg;
  sweep.vd = vd;
  sweep.vs = fit::source_voltages(vg, thermal);
  for (const double vs : sweep.vs) {
    const double id = current(vs);
    const double gms = id / (thermal * ratio(vs));
    sweep.id.push_back(id);
    sweep.gms.push_back(gms);
    sweep.gmg.push_back(gms / 1.02);
    sweep.gmd.push_back(gms * 0.01);
  }
  return sweep;
}

inline fit::Sweep reversed(fit::Sweep sweep) {
  for (auto* values : {&sweep.vs, &sweep.id, &sweep.gms, &sweep.gmg, &sweep.gmd}) {
    std::reverse(values->begin(), values->end());
  }
  return sweep;
}

inline std::string case_text(const std::string& name) {
  std::ifstream stream(std::filesystem::path(ERACM_SOURCE_DIR) / "tests/cases/fit" / name);
  std::ostringstream text;
  text << stream.rdbuf();
  if (text.str().empty()) throw std::runtime_error("missing test case " + name);
  return text.str();
}

// SIGN CONVENTION
// The sweep deck's g_ms, g_mg and g_md of one card against central differences of its normalised terminal current
// over 1 mV in V_S, V_G and V_D, at V_G = gate and V_D = the rail, wherever the current is above 1 uA: to 1 percent,
// where a flipped sign is off by 200. The model's own ids times ids_sign must equal the terminal current to 0.1
// percent. Returns the largest share of g_ms that is neither g_mg nor g_md, the body term on a bulk device.
inline double check_derivative_signs(run::Pool& pool, const kit::Paths& paths, const kit::Corner& corner,
                                     const std::string& card, double gate, double ids_sign) {
  const double nom = corner.nom_voltage;
  const double step = 1e-3;
  const std::vector<double> gates = {gate - step, gate, gate + step};
  std::vector<run::Job> jobs;
  for (const double drain : {nom - step, nom, nom + step}) jobs.push_back(fit::sweep_job(paths, card, corner, drain, gates));
  const auto results = pool.run(jobs);
  std::vector<std::vector<fit::Sweep>> sweeps;
  const double phit = model::thermal_voltage(corner.nom_temperature);
  for (std::size_t index = 0; index < jobs.size(); ++index) {
    sweeps.push_back(fit::read_sweeps(results[index].folder, jobs[index].name, gates, phit));
  }
  const auto& centre = sweeps[1][1];
  const auto raw = measure::read_table(results[1].folder / "sweep_2.txt", jobs[1].name, {"ids", "id"});

  int checked = 0;
  double body_share = 0;
  // Each sweep starts at V_G - 0.9 V, so point k of the centre sweep is point k + 1 of the sweep 1 mV lower in V_G.
  for (std::size_t k = 1; k + 1 < centre.vs.size(); ++k) {
    if (centre.id[k] < 1e-6) continue;
    EXPECT_NEAR(sweeps[1][0].vs[k + 1], centre.vs[k], 1e-12);
    const double gms = -(centre.id[k + 1] - centre.id[k - 1]) / (2 * step);
    const double gmg = (sweeps[1][2].id[k - 1] - sweeps[1][0].id[k + 1]) / (2 * step);
    const double gmd = (sweeps[2][1].id[k] - sweeps[0][1].id[k]) / (2 * step);
    EXPECT_NEAR(centre.gms[k] / gms, 1, 1e-2) << card << " V_S " << centre.vs[k];
    EXPECT_NEAR(centre.gmg[k] / gmg, 1, 1e-2) << card << " V_S " << centre.vs[k];
    EXPECT_NEAR(centre.gmd[k] / gmd, 1, 1e-2) << card << " V_S " << centre.vs[k];
    EXPECT_NEAR(ids_sign * raw.at("ids")[k] / centre.id[k], 1, 1e-3) << card;
    body_share = std::max(body_share, (centre.gms[k] - centre.gmg[k] - centre.gmd[k]) / centre.gms[k]);
    ++checked;
  }
  EXPECT_GT(checked, 100) << card;
  return body_share;
}

}  // namespace eracm::fit_test
