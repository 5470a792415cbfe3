#include "report/devices.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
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

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

// The cells of a Markdown table row, without the outer bars.
std::vector<std::string> cells_of(const std::string& line) {
  std::vector<std::string> cells;
  std::stringstream row(trim(line));
  std::string cell;
  std::getline(row, cell, '|');
  while (std::getline(row, cell, '|')) cells.push_back(trim(cell));
  return cells;
}

}  // namespace

// FIT ERRORS
CardErrors card_errors(const model::Parameters& parameters, const fit::Measurement& measurement) {
  CardErrors errors;
  errors.card = measurement.card;

  for (const auto& point : measurement.iv) {
    if (!(std::fabs(point.id) > fit::relative_floor)) continue;
    const double current =
        fit::normalised_current(parameters, measurement.nom_voltage, point.vd, point.vg, point.vs);
    auto& list = point.held_back ? errors.iv_held_back : errors.iv_fit;
    list.push_back({current / point.id - 1, bias(point)});
  }
  if (errors.iv_fit.empty() || errors.iv_held_back.empty()) {
    throw ReportError("card " + measurement.card + ": no fit point or no held-back point above the relative floor");
  }

  for (const auto& point : measurement.cv) {
    const auto terminals = fit::terminals_of(parameters.type, measurement.nom_voltage, point.vd, point.vg, 0);
    const auto model_value = model::capacitances(parameters, model::Instance{}, terminals);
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

DepartureCurve departure_curve(const fit::Measurement& measurement) {
  const double phit = model::thermal_voltage(25);
  const auto extraction = fit::extract(measurement.sweeps, phit, measurement.card);
  const fit::Sweep* chosen = nullptr;
  for (const auto& sweep : measurement.sweeps) {
    if (std::fabs(sweep.vg - measurement.nom_voltage) < 1e-9) chosen = &sweep;
  }
  if (!chosen) {
    throw ReportError("card " + measurement.card + ": no sweep at V_G = " + volts(measurement.nom_voltage));
  }

  DepartureCurve curve;
  curve.card = measurement.card;
  curve.is = extraction.is;
  curve.gate = chosen->vg;
  try {
    curve.curve = departures_along(*chosen, curve.is, curve_levels(), phit);
    curve.table = departures_along(*chosen, curve.is, table_levels(), phit);
  } catch (const fit::FitError& error) {
    throw ReportError("card " + measurement.card + ": " + error.what());
  }
  return curve;
}

void check_extraction_report(const std::vector<DepartureCurve>& curves, const std::string& text,
                             const std::string& source) {
  std::istringstream lines(text);
  std::string line;
  std::size_t number = 0;
  std::vector<std::string> header;
  std::size_t header_line = 0;
  std::vector<double> checked;
  const std::string row_start = "Departure at i_f = ";

  while (std::getline(lines, line)) {
    ++number;
    const auto cells = cells_of(line);
    if (cells.empty()) continue;
    if (cells.front() == "Figure") {
      header = cells;
      header_line = number;
      continue;
    }
    if (cells.front().rfind(row_start, 0) != 0) continue;
    if (header.empty()) throw ReportError(source + ":" + std::to_string(number) + ": a departure row before the table header");
    if (cells.size() != header.size()) {
      throw ReportError(source + ":" + std::to_string(number) + ": the row has " + std::to_string(cells.size()) +
                        " cells where the header has " + std::to_string(header.size()));
    }

    const std::string level_text = cells.front().substr(row_start.size());
    errno = 0;
    char* end = nullptr;
    const double level = std::strtod(level_text.c_str(), &end);
    if (level_text.empty() || end != level_text.c_str() + level_text.size() || errno == ERANGE || !(level > 0)) {
      throw ReportError(source + ":" + std::to_string(number) + ": level '" + level_text + "' is not a number");
    }

    for (const auto& curve : curves) {
      std::size_t column = 1;
      while (column < header.size() && header[column] != curve.card) ++column;
      if (column == header.size()) {
        throw ReportError(source + ":" + std::to_string(header_line) + ": no column for card " + curve.card);
      }
      const fit::Departure* ours = nullptr;
      for (const auto& departure : curve.table) {
        if (std::fabs(departure.level - level) <= 1e-12 * level) ours = &departure;
      }
      if (!ours) {
        throw ReportError(source + ":" + std::to_string(number) + ": i_f = " + level_text + " is not a level of our table");
      }
      if (figure(ours->ratio) != cells[column]) {
        throw ReportError(source + ":" + std::to_string(number) + ": the departure of " + curve.card + " at i_f = " +
                          level_text + " is " + cells[column] + " there and " + figure(ours->ratio) + " here");
      }
    }
    checked.push_back(level);
  }

  for (const double level : fit::departure_levels()) {
    bool found = false;
    for (const double seen : checked) found = found || std::fabs(seen - level) <= 1e-12 * level;
    if (!found) throw ReportError(source + ": no row Departure at i_f = " + figure(level));
  }
}

}  // namespace eracm::report
