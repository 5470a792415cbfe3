#include "report/devices.h"

#include <cmath>
#include <sstream>

#include "report/histograms.h"

namespace eracm::report {

namespace {

std::string volts(double value) {
  std::ostringstream text;
  text << value << " V";
  return text.str();
}

std::string bias(const fit::IvPoint& point) {
  if (point.vs != 0) return "V_G = " + volts(point.vg) + ", V_S = " + volts(point.vs) + " (exchanged)";
  return "V_G = " + volts(point.vg) + ", V_D = " + volts(point.vd);
}

// As the extraction report writes its figures.
std::string figure(double value) {
  std::ostringstream text;
  text.precision(4);
  text << value;
  return text.str();
}

}  // namespace

// FIT ERRORS
CardErrors card_errors(const model::Parameters& parameters, const fit::Measurement& measurement) {
  CardErrors errors;
  errors.card = measurement.card;

  for (const auto& point : measurement.iv) {
    if (!(std::fabs(point.id) > fit::relative_floor)) continue;
    const double current = fit::normalised_current(parameters, measurement.corner, point.vd, point.vg, point.vs);
    auto& list = point.held_back ? errors.iv_held_back : errors.iv_fit;
    list.push_back({current / point.id - 1, bias(point)});
  }
  if (errors.iv_fit.empty() || errors.iv_held_back.empty()) {
    throw ReportError("card " + measurement.card + ": no fit point or no held-back point above the relative floor");
  }

  for (const auto& point : measurement.cv) {
    const auto model_value = fit::normalised_capacitances(parameters, measurement.corner, point.vd, point.vg);
    const std::string where = " at V_G = " + volts(point.vg) + ", V_D = " + volts(point.vd);
    errors.cv.push_back({model_value.cgg / point.cgg - 1, "cgg" + where});
    errors.cv.push_back({model_value.cgs / point.cgs - 1, "cgs" + where});
    errors.cv.push_back({model_value.cgd / point.cgd - 1, "cgd" + where});
  }
  if (errors.cv.empty()) throw ReportError("card " + measurement.card + ": the C-V grid is empty");
  for (const auto& point : errors.cv) {
    if (!std::isfinite(point.error)) throw ReportError("card " + measurement.card + ": " + point.where + " is not finite");
  }
  return errors;
}

// DEPARTURE
const std::vector<double>& curve_levels() {
  static const std::vector<double> levels = [] {
    std::vector<double> result;
    for (int tenth = -30; tenth <= 20; ++tenth) result.push_back(std::pow(10.0, tenth / 10.0));
    return result;
  }();
  return levels;
}

const std::vector<double>& table_levels() {
  static const std::vector<double> levels = {0.01, 0.1, 1, 10, 100};
  return levels;
}

std::vector<fit::Departure> departures_along(const fit::Sweep& sweep, double is, const std::vector<double>& levels,
                                             double phit) {
  std::vector<fit::Departure> departures;
  for (const double level : levels) departures.push_back(fit::departure_at(sweep, is, level, phit));
  return departures;
}

DepartureCurve departure_curve(const fit::Measurement& measurement, const fit::ExtractionData& extracted) {
  const double phit = model::thermal_voltage(measurement.corner.nom_temperature);
  const fit::Sweep* chosen = nullptr;
  for (const auto& sweep : measurement.sweeps) {
    if (std::fabs(sweep.vg - measurement.corner.nom_voltage) < 1e-9) chosen = &sweep;
  }
  if (!chosen) {
    throw ReportError("card " + measurement.card + ": no sweep at V_G = " + volts(measurement.corner.nom_voltage));
  }

  DepartureCurve curve;
  curve.card = measurement.card;
  curve.is = extracted.is;
  curve.gate = chosen->vg;
  try {
    curve.curve = departures_along(*chosen, curve.is, curve_levels(), phit);
    curve.table = departures_along(*chosen, curve.is, table_levels(), phit);
  } catch (const fit::FitError& error) {
    throw ReportError("card " + measurement.card + ": " + error.what());
  }
  return curve;
}

void check_departures(const DepartureCurve& curve, const fit::ExtractionData& extracted, const std::string& source) {
  if (std::fabs(curve.gate - extracted.departure_gate) > 1e-9) {
    throw ReportError(source + ": the departure is taken at V_G = " + volts(extracted.departure_gate) + " there and " +
                      volts(curve.gate) + " here");
  }
  for (const auto& row : extracted.departures) {
    const fit::Departure* ours = nullptr;
    for (const auto& departure : curve.table) {
      if (std::fabs(departure.level - row.level) <= 1e-12 * row.level) ours = &departure;
    }
    if (!ours) {
      throw ReportError(source + ": i_f = " + figure(row.level) + " of its departure rows is not a level of " +
                        curve.card + "'s table");
    }
    if (!(std::fabs(ours->ratio - row.ratio) <= 1e-9 * std::fabs(row.ratio))) {
      std::ostringstream text;
      text.precision(10);
      text << source << ": the departure of " << curve.card << " at i_f = " << row.level << " is " << row.ratio
           << " there and " << ours->ratio << " here";
      throw ReportError(text.str());
    }
  }
}

}  // namespace eracm::report
