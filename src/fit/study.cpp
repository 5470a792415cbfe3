#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "fit/detail.h"
#include "fit/fit.h"

namespace eracm::fit {

namespace {

std::string percent(double fraction, bool signed_value) {
  char text[32];
  std::snprintf(text, sizeof text, signed_value ? "%+.2f %%" : "%.2f %%", 100 * fraction);
  return text;
}

// The error of the card at a point of the I-V grid with V_S = 0.
double grid_error(const Result& result, const Measurement& measurement, double vg, double vd) {
  for (const auto& point : measurement.iv) {
    if (point.vs == 0 && std::fabs(point.vg - vg) < 1e-9 && std::fabs(point.vd - vd) < 1e-9) {
      return normalised_current(result.parameters, measurement.corner, vd, vg, 0) / point.id - 1;
    }
  }
  throw FitError("card " + measurement.card + ": the I-V grid has no point at V_G = " + std::to_string(vg) +
                 " V, V_D = " + std::to_string(vd) + " V");
}

}  // namespace

std::vector<StudyRow> study_weak_inversion(const std::vector<Measurement>& measurements,
                                           const std::vector<WeakTerm>& terms, int workers) {
  std::vector<StudyRow> rows;
  for (const auto term : terms) {
    for (const auto& measurement : measurements) {
      StudyRow row;
      row.term = term;
      row.card = measurement.card;
      rows.push_back(row);
    }
  }

  side_by_side(rows.size(), workers, [&](std::size_t index) {
    const auto& measurement = measurements[index % measurements.size()];
    Options options;
    options.weak_term = rows[index].term;
    const auto result = fit_measurement(measurement, options);
    const double rail = measurement.corner.nom_voltage;
    const double half = iv_grid(rail)[iv_grid(rail).size() / 2];
    rows[index].ideality = result.parameters.ideality;
    rows[index].ideality_read = result.measured.ideality_read;
    rows[index].weak_slope = result.parameters.weak_slope;
    rows[index].held_back = result.held_back;
    rows[index].delay = {grid_error(result, measurement, rail, rail), grid_error(result, measurement, rail, half),
                         grid_error(result, measurement, half, rail)};
    rows[index].at_limit = result.at_limit;
  });
  return rows;
}

std::string study_table(const std::vector<StudyRow>& rows) {
  std::ostringstream text;
  text << "| Term | Card | m read | m of the card | weak_slope | Held-back worst | Held-back median | V_G = V_D = rail | V_G = rail, V_D = half "
          "| V_G = half, V_D = rail | At a limit |\n"
       << "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |\n";
  for (const auto& row : rows) {
    char read[32], ideality[32], slope[32];
    std::snprintf(read, sizeof read, "%.4g", row.ideality_read);
    std::snprintf(ideality, sizeof ideality, "%.4g", row.ideality);
    std::snprintf(slope, sizeof slope, "%.4g", row.weak_slope);
    std::string limits;
    for (const auto& name : row.at_limit) limits += (limits.empty() ? "" : ", ") + name;
    text << "| " << weak_term_name(row.term) << " | " << row.card << " | " << read << " | " << ideality << " | "
         << (row.term == WeakTerm::gate_slope ? slope : "") << " | " << percent(row.held_back.worst, false) << " | "
         << percent(row.held_back.median, false) << " | " << percent(row.delay[0], true) << " | "
         << percent(row.delay[1], true) << " | " << percent(row.delay[2], true) << " | "
         << (limits.empty() ? "none" : limits) << " |\n";
  }
  return text.str();
}

}  // namespace eracm::fit
