#include <algorithm>
#include <atomic>
#include <exception>
#include <thread>
#include <cmath>
#include <iterator>

#include "deck/deck.h"
#include "fit/detail.h"
#include "fit/fit.h"

namespace eracm::fit {

namespace {

// Each kit has its own set. The capacitances are those of the test device: one 20 nm fin on ASAP7, a finger of
// about a micrometre on SG13G2. On SG13G2 the saturating DIBL (vdibl) and the mobility rise with the charge (gain)
// are free as well; on ASAP7 both stay at 0. The reasons are in doc/model.md.
std::vector<Range> free_parameters(bool with_msat, kit::Kit kit, WeakTerm weak_term) {
  const double size = kit == kit::Kit::asap7 ? 1 : 100;
  std::vector<Range> ranges = {
      {"sigma", 1e-5, 0.5, true},
      {"zeta", 1e-4, 50, true},
      {"theta", 1e-4, 50, true},
      {"lambda", 1e-4, 10, true},
      {"cox", 1e-18 * size, 1e-15 * size, true},
      {"cgso", 1e-20 * size, 1e-16 * size, true},
      {"cgdo", 1e-20 * size, 1e-16 * size, true},
  };
  if (with_msat) ranges.push_back({"msat", 1, 20, true});
  if (kit == kit::Kit::sg13g2) {
    ranges.push_back({"vdibl", 0.02, 5, true});
    ranges.push_back({"gain", 1e-5, 5, true});
  }
  if (weak_term == WeakTerm::gate_slope) ranges.push_back({"weak_slope", 1, 3, false});
  return ranges;
}

Range scale_range() { return {"is scale", scale_low, scale_high, false}; }

WeakTerm weak_term_of(const Options& options, kit::Kit kit) {
  if (options.weak_term) return *options.weak_term;
  return kit_weak_term(kit);
}


// RESIDUALS
constexpr double failed_core = 1e3;      // residual of a trial point whose core cannot be solved

struct Targets {
  double is = 0, n = 0, vt0 = 0;
  double ideality = 1;  // the card keeps an ideality of exactly 1 where the extraction gives 1
};

double current_residual(double model_value, double measured) {
  return (model_value - measured) / std::max(std::fabs(measured), relative_floor);
}

// CORE
// The core follows from the terms: is, n and vt0 are moved until the extraction on the model returns the targets.
// The current scales exactly with is, and n and vt0 act almost alone on their own figures, so plain corrections
// converge in a few steps. A DIBL change is carried into the start, because sigma shifts n and V_T0 by itself.
constexpr int core_steps = 8;
constexpr double core_settled = 1e-3;  // of the tolerance

model::Parameters solve_core(model::Parameters parameters, const model::Parameters& start, const Targets& targets,
                             const kit::Corner& corner, const std::vector<double>& gates, const Tolerance& tolerance) {
  parameters.is = start.is;
  parameters.n = start.n + (parameters.sigma - start.sigma);
  parameters.vt0 = start.vt0 + (parameters.sigma - start.sigma) * corner.nom_voltage;
  const bool with_ideality = targets.ideality != 1;
  parameters.ideality = with_ideality ? start.ideality : 1.0;
  for (int step = 0; step < core_steps; ++step) {
    if (!(parameters.n > 0)) throw FitError("core n left its range");
    if (!(parameters.ideality > 0)) throw FitError("core ideality left its range");
    const auto extraction = extract_model(parameters, corner, gates, targets.ideality);
    const double is_gap = targets.is / extraction.is - 1;
    const double n_gap = targets.n - extraction.n_ratio;
    const double vt0_gap = targets.vt0 - extraction.vt0;
    const double ideality_gap = with_ideality ? targets.ideality / extraction.ideality_read - 1 : 0.0;
    parameters.is *= 1 + is_gap;
    parameters.n += n_gap;
    parameters.vt0 += vt0_gap;
    parameters.ideality *= 1 + ideality_gap;
    if (std::fabs(is_gap) < core_settled * tolerance.is && std::fabs(n_gap) < core_settled * tolerance.n &&
        std::fabs(vt0_gap) < core_settled * tolerance.vt0 &&
        std::fabs(ideality_gap) < core_settled * tolerance.ideality) {
      break;
    }
  }
  return parameters;
}

struct Residuals : Eigen::DenseFunctor<double> {
  const Measurement* measurement;
  model::Parameters base;
  std::vector<Range> ranges;
  std::vector<const IvPoint*> points;
  std::vector<double> gates;
  Targets targets;
  Tolerance tolerance;
  bool scaled;  // the last coordinate is the scale of is

  Residuals(const Measurement& data, const model::Parameters& start, std::vector<Range> free,
            std::vector<const IvPoint*> fit_points, const Targets& goal, const Tolerance& bounds, bool with_scale)
      : Eigen::DenseFunctor<double>(static_cast<int>(free.size()) + (with_scale ? 1 : 0),
                                    static_cast<int>(fit_points.size() + 3 * data.cv.size())),
        measurement(&data),
        base(start),
        ranges(std::move(free)),
        points(std::move(fit_points)),
        gates(gate_voltages(data.corner.nom_voltage)),
        targets(goal),
        tolerance(bounds),
        scaled(with_scale) {}

  double scale_of(const Eigen::VectorXd& u) const {
    return scaled ? value_of(scale_range(), u[static_cast<Eigen::Index>(ranges.size())]) : 1.0;
  }

  model::Parameters parameters_of(const Eigen::VectorXd& u) const {
    model::Parameters parameters = base;
    for (std::size_t index = 0; index < ranges.size(); ++index) {
      model::set(parameters, ranges[index].name, value_of(ranges[index], u[static_cast<Eigen::Index>(index)]));
    }
    parameters = solve_core(parameters, base, targets, measurement->corner, gates, tolerance);
    parameters.is *= scale_of(u);
    return parameters;
  }

  int operator()(const Eigen::VectorXd& u, Eigen::VectorXd& residual) const {
    model::Parameters parameters;
    try {
      parameters = parameters_of(u);
    } catch (const FitError&) {
      residual.setConstant(failed_core);
      return 0;
    }
    const auto& corner = measurement->corner;
    Eigen::Index row = 0;

    // I-V grid and its exchange
    for (const auto* point : points) {
      const double current = normalised_current(parameters, corner, point->vd, point->vg, point->vs);
      residual[row++] = iv_weight(*point, corner.nom_voltage) * current_residual(current, point->id);
    }

    // C-V grid
    for (const auto& point : measurement->cv) {
      const auto model_value = normalised_capacitances(parameters, corner, point.vd, point.vg);
      residual[row++] = capacitance_weight * (model_value.cgg - point.cgg) / point.cgg;
      residual[row++] = capacitance_weight * (model_value.cgs - point.cgs) / point.cgs;
      residual[row++] = capacitance_weight * (model_value.cgd - point.cgd) / point.cgd;
    }

    return 0;
  }

  int df(const Eigen::VectorXd& u, Eigen::MatrixXd& jacobian) const {
    central_differences(*this, u, jacobian, 1e-5);
    return 0;
  }
};

// Sets the terms and the capacitances against the I-V fit points and the C-V grid, with the core solved for the
// targets at every trial. When scale is given, the scale of is is fitted as well and msat is held. Returns the steps
// taken.
int fit_parameters(model::Parameters& parameters, const Measurement& measurement, const Targets& targets,
                   const Options& options, double* scale = nullptr) {
  std::vector<const IvPoint*> points;
  for (const auto& point : measurement.iv) {
    if (!point.held_back) points.push_back(&point);
  }
  const auto ranges =
      free_parameters(options.fit_msat && !scale, measurement.corner.kit, weak_term_of(options, measurement.corner.kit));
  Residuals residuals(measurement, parameters, ranges, points, targets, options.tolerance, scale != nullptr);

  Eigen::VectorXd u(residuals.inputs());
  for (std::size_t index = 0; index < ranges.size(); ++index) {
    u[static_cast<Eigen::Index>(index)] = coordinate_of(ranges[index], model::get(parameters, ranges[index].name));
  }
  if (scale) u[static_cast<Eigen::Index>(ranges.size())] = coordinate_of(scale_range(), 1.0);

  const int steps = minimise(residuals, u, options.fit_iterations, "card " + measurement.card + ": Levenberg-Marquardt");
  try {
    parameters = residuals.parameters_of(u);
  } catch (const FitError& error) {
    throw FitError("card " + measurement.card + ": " + error.what());
  }
  if (scale) *scale = residuals.scale_of(u);
  return steps;
}

// First guess: the core as extracted, the overlap from the off state of the C-V grid and C_ox from its
// strong-inversion linear point.
model::Parameters first_guess(const Measurement& measurement, const Extraction& extraction, WeakTerm weak_term) {
  model::Parameters parameters;
  parameters.type = measurement.type;
  if (!(measurement.device.length > 0)) throw FitError("card " + measurement.card + ": the measurement names no device");
  parameters.lref = measurement.device.length;
  parameters.wref = measurement.device.width;
  parameters.is = extraction.is;
  parameters.n = extraction.n_ratio;
  parameters.ideality = extraction.ideality;
  if (measurement.corner.kit == kit::Kit::sg13g2) {
    parameters.vdibl = 0.3;
    parameters.gain = 0.1;
  }
  if (weak_term == WeakTerm::gate_slope) parameters.weak_slope = 1.4;
  parameters.vt0 = extraction.vt0;
  parameters.sigma = 0.02;
  parameters.zeta = 0.5;
  parameters.theta = 0.1;
  parameters.lambda = 0.1;
  parameters.msat = 4;

  const CvPoint* off = nullptr;
  const CvPoint* on = nullptr;
  for (const auto& point : measurement.cv) {
    if (point.vd != 0) continue;
    if (!off || point.vg < off->vg) off = &point;
    if (!on || point.vg > on->vg) on = &point;
  }
  if (!off || !on || off == on) throw FitError("card " + measurement.card + ": C-V grid has no V_D = 0 row");
  parameters.cgso = off->cgg / 2;
  parameters.cgdo = off->cgg / 2;
  parameters.cox = std::max(on->cgg - off->cgg, off->cgg / 10);
  return parameters;
}

bool matches(const Extraction& model_extraction, const Extraction& measured, const Tolerance& tolerance) {
  return std::fabs(model_extraction.is / measured.is - 1) <= tolerance.is &&
         std::fabs(model_extraction.n_ratio - measured.n_ratio) <= tolerance.n &&
         std::fabs(model_extraction.vt0 - measured.vt0) <= tolerance.vt0 &&
         (measured.ideality == 1 || std::fabs(model_extraction.ideality_read / measured.ideality - 1) <= tolerance.ideality);
}

}  // namespace

// PHYSICAL RANGES
namespace {
double logistic(double u) { return 1 / (1 + std::exp(-u)); }
}  // namespace

double value_of(const Range& range, double u) {
  if (!range.logarithmic) return range.low + (range.high - range.low) * logistic(u);
  const double low = std::log(range.low), high = std::log(range.high);
  return std::exp(low + (high - low) * logistic(u));
}

double share_of(const Range& range, double value) {
  return range.logarithmic ? (std::log(value) - std::log(range.low)) / (std::log(range.high) - std::log(range.low))
                           : (value - range.low) / (range.high - range.low);
}

bool at_range_limit(const Range& range, double value) {
  const double share = share_of(range, value);
  return share < 0.01 || share > 0.99;
}

double coordinate_of(const Range& range, double value) {
  const double margin = 1e-4;
  double share = share_of(range, value);
  if (!std::isfinite(share)) share = 0.5;
  share = std::clamp(share, margin, 1 - margin);
  return std::log(share / (1 - share));
}

// WEAK-INVERSION TERM
// ASAP7 keeps m = 1: its readings lie within 1.3 percent of 1, and the TT fits with the read m are no better (the
// study in reports/weak_inversion_study.md).
WeakTerm kit_weak_term(kit::Kit kit) { return kit == kit::Kit::sg13g2 ? WeakTerm::ideality : WeakTerm::none; }

std::string weak_term_name(WeakTerm term) {
  switch (term) {
    case WeakTerm::none: return "none";
    case WeakTerm::ideality: return "ideality";
    case WeakTerm::gate_slope: return "gate slope";
  }
  throw FitError("unknown weak-inversion term");
}

// WEIGHTS
double iv_weight(const IvPoint& point, double nom_voltage) {
  constexpr double margin = 1e-9;  // V; grid voltages carry rounding
  if (std::fabs(point.vg - nom_voltage / 2) <= switching_span + margin) return switching_weight;
  if (point.vg >= nom_voltage - margin) return rail_weight;
  return point.vg >= nom_voltage - strong_span - margin ? strong_weight : 1.0;
}

// MODEL EXTRACTION
// The crossing is found by a bracketed root search on the model's own ratio instead of a 1 mV sweep, which keeps
// the core smooth in the terms. The outer loop of the fit checks it against the sweep itself.
Extraction extract_model(const model::Parameters& parameters, const kit::Corner& corner,
                         const std::vector<double>& gates, double ideality) {
  constexpr double step = 1e-6;        // V; central differences
  constexpr int root_steps = 100;
  constexpr double root_width = 1e-12;  // V
  const double phit = model::thermal_voltage(corner.nom_temperature);

  Extraction result;
  for (const double vg : gates) {
    auto current = [&](double gate, double source) {
      return normalised_current(parameters, corner, corner.nom_voltage, gate, source);
    };
    auto gms = [&](double source) { return -(current(vg, source + step) - current(vg, source - step)) / (2 * step); };
    auto excess = [&](double source) {
      return current(vg, source) / (phit * gms(source)) - crossing_ratio * ideality;
    };

    // Between the first point of the sweep and its last up to V_G, as the swept extraction looks
    const auto sources = source_voltages(vg, phit);
    double low = sources.front();
    double high = *std::prev(std::upper_bound(sources.begin(), sources.end(), vg + 1e-9));
    double above = excess(low), below = excess(high);
    if (!(above > 0 && below <= 0)) {
      result.left_out.push_back(vg);
      continue;
    }

    // Illinois steps inside the bracket
    int side = 0;
    for (int index = 0; index < root_steps && high - low > root_width; ++index) {
      const double middle = (low * below - high * above) / (below - above);
      const double value = excess(middle);
      if (!std::isfinite(value)) throw FitError("model extraction: ratio is not finite at V_G = " + deck::number(vg));
      if (value > 0) {
        low = middle;
        above = value;
        if (side == -1) below /= 2;
        side = -1;
      } else {
        high = middle;
        below = value;
        if (side == 1) above /= 2;
        side = 1;
      }
      if (value == 0) break;
    }

    Crossing crossing;
    crossing.vg = vg;
    crossing.vs = (low * below - high * above) / (below - above);
    crossing.id = current(vg, crossing.vs);
    crossing.is = crossing.id / 3;
    const double gmg = (current(vg + step, crossing.vs) - current(vg - step, crossing.vs)) / (2 * step);
    crossing.n = gms(crossing.vs) / gmg;
    // The model has no leakage, so its guard point is taken even where it lies past the end of the sweep. A trial
    // card of the fit may cross closer to V_S = V_G than BSIM-CMG does.
    crossing.reference = std::fabs(current(vg, crossing.vs + guard_offset(phit, ideality)));
    if (!(crossing.id >= guard_factor * crossing.reference) || !(gmg > 0)) {
      result.left_out.push_back(vg);
      continue;
    }
    result.crossings.push_back(crossing);
  }
  summarise(result, "eracm model");
  result.ideality = ideality;
  if (ideality == 1) return result;

  // IDEALITY READINGS
  // At i_f = ideality_level by bisection in V_S, where V_DS is at least ideality_drain_phit phi_t. The model has no
  // leakage, so the guard is not applied.
  std::vector<double> ratios;
  for (const double vg : gates) {
    auto current = [&](double source) {
      return normalised_current(parameters, corner, corner.nom_voltage, vg, source);
    };
    const double target = ideality_level * result.is;
    const auto sources = source_voltages(vg, phit);
    double low = sources.front(), high = sources.back();
    if (!(current(low) > target && current(high) < target)) {
      result.unread.push_back(vg);
      continue;
    }
    for (int index = 0; index < root_steps && high - low > root_width; ++index) {
      const double middle = (low + high) / 2;
      (current(middle) > target ? low : high) = middle;
    }
    const double source = (low + high) / 2;
    if (corner.nom_voltage - source < ideality_drain_phit * phit) {
      result.unread.push_back(vg);
      continue;
    }
    const double gms = -(current(source + step) - current(source - step)) / (2 * step);
    IdealityReading reading;
    reading.vg = vg;
    reading.vs = source;
    reading.ratio = current(source) / (phit * gms) / ((1 + std::sqrt(1 + ideality_level)) / 2);
    result.readings.push_back(reading);
    ratios.push_back(reading.ratio);
  }
  if (static_cast<int>(ratios.size()) < minimum_crossings) {
    throw FitError("eracm model: " + std::to_string(ratios.size()) + " ideality readings, at least " +
                   std::to_string(minimum_crossings) + " are needed");
  }
  result.ideality_read = median(ratios);
  return result;
}

// ERRORS
Errors iv_errors(const model::Parameters& parameters, const Measurement& measurement, bool held_back) {
  Errors errors;
  std::vector<double> values;
  for (const auto& point : measurement.iv) {
    if (point.held_back != held_back || !(std::fabs(point.id) > relative_floor)) continue;
    const double current = normalised_current(parameters, measurement.corner, point.vd, point.vg, point.vs);
    const double error = std::fabs(current / point.id - 1);
    if (values.empty() || error > errors.worst) {
      errors.worst = error;
      errors.at = point;
      errors.exchanged = point.vs != 0;
    }
    values.push_back(error);
  }
  if (values.empty()) throw FitError("card " + measurement.card + ": no I-V point above the relative floor");
  errors.median = median(values);
  errors.points = static_cast<int>(values.size());
  return errors;
}

CvErrors cv_errors(const model::Parameters& parameters, const Measurement& measurement) {
  CvErrors errors;
  std::vector<double> values;
  for (const auto& point : measurement.cv) {
    const auto model_value = normalised_capacitances(parameters, measurement.corner, point.vd, point.vg);
    const std::pair<const char*, std::pair<double, double>> pairs[] = {
        {"cgg", {model_value.cgg, point.cgg}}, {"cgs", {model_value.cgs, point.cgs}}, {"cgd", {model_value.cgd, point.cgd}}};
    for (const auto& [name, value] : pairs) {
      const double error = std::fabs(value.first / value.second - 1);
      if (values.empty() || error > errors.worst) {
        errors.worst = error;
        errors.name = name;
        errors.at = point;
      }
      values.push_back(error);
    }
  }
  if (values.empty()) throw FitError("card " + measurement.card + ": C-V grid is empty");
  errors.median = median(values);
  return errors;
}

// FIT
// The extraction sees every short-channel effect of BSIM-CMG at V_D = nom_voltage, and our terms apply them once
// more, so the core cannot be the extracted values. The core is solved with the terms at every trial of the fit,
// so that the root-search extraction on the model returns the targets. Each outer iteration then runs the swept
// extraction on the model and moves the targets by its gap to BSIM-CMG's, until the gap is inside tolerance. A last
// pass then fits a scale of is with the terms, so the final card returns n and V_T0 and returns I_S times the scale.
Result fit_measurement(const Measurement& measurement, const Options& options) {
  const auto& corner = measurement.corner;
  const double phit = model::thermal_voltage(corner.nom_temperature);
  const auto gates = gate_voltages(corner.nom_voltage);

  Result result;
  result.card = measurement.card;
  result.corner = corner;
  result.device = measurement.device;
  result.model_file = measurement.model_file;
  result.runs = measurement.runs;
  result.simulator = measurement.simulator;
  result.msat_fitted = options.fit_msat;
  const WeakTerm weak_term = weak_term_of(options, corner.kit);
  result.weak_term = weak_term;
  result.measured = extract(measurement.sweeps, phit, measurement.card, corner.nom_voltage,
                            weak_term == WeakTerm::ideality ? std::nullopt : std::optional<double>(1.0));

  model::Parameters parameters = first_guess(measurement, result.measured, weak_term);
  Targets targets{result.measured.is, result.measured.n_ratio, result.measured.vt0, result.measured.ideality};
  bool converged = false;
  for (int outer = 1; outer <= options.outer_iterations && !converged; ++outer) {
    result.fit_steps += fit_parameters(parameters, measurement, targets, options);
    result.model_extraction =
        extract(model_sweeps(parameters, corner, gates), phit, "eracm model of " + measurement.card, std::nullopt,
                result.measured.ideality);
    result.outer_iterations = outer;
    if (matches(result.model_extraction, result.measured, options.tolerance)) {
      converged = true;
      break;
    }
    targets.is *= result.measured.is / result.model_extraction.is;
    targets.n += result.measured.n_ratio - result.model_extraction.n_ratio;
    targets.vt0 += result.measured.vt0 - result.model_extraction.vt0;
    if (targets.ideality != 1) targets.ideality *= result.measured.ideality / result.model_extraction.ideality_read;
  }
  if (!converged) {
    const auto& model_extraction = result.model_extraction;
    throw FitError("card " + measurement.card + ": extraction on the model did not reach " +
                   kit::device_model(corner.kit) + "'s in " +
                   std::to_string(options.outer_iterations) + " outer iterations (I_S " +
                   deck::number(model_extraction.is) + " against " + deck::number(result.measured.is) + " A, n " +
                   deck::number(model_extraction.n_ratio) + " against " + deck::number(result.measured.n_ratio) +
                   ", V_T0 " + deck::number(model_extraction.vt0) + " against " + deck::number(result.measured.vt0) +
                   " V)");
  }

  // Last pass with the scale of is
  result.core_extraction = result.model_extraction;
  if (options.release_scale) {
    result.fit_steps += fit_parameters(parameters, measurement, targets, options, &result.is_scale);
    result.model_extraction =
        extract(model_sweeps(parameters, corner, gates), phit, "eracm model of " + measurement.card, std::nullopt,
                result.measured.ideality);
  }

  result.parameters = parameters;
  for (const auto& range : free_parameters(options.fit_msat, corner.kit, weak_term)) {
    if (at_range_limit(range, model::get(parameters, range.name))) result.at_limit.push_back(range.name);
  }
  if (options.release_scale && at_range_limit(scale_range(), result.is_scale)) {
    result.at_limit.push_back(scale_range().name);
  }
  result.fit_points = iv_errors(parameters, measurement, false);
  result.held_back = iv_errors(parameters, measurement, true);
  result.cv = cv_errors(parameters, measurement);
  if (measurement.junction_device) {
    result.junction = fit_junctions(result.parameters, *measurement.junction_device, measurement.junction,
                                    corner.nom_voltage, measurement.card);
  }
  return result;
}

void side_by_side(std::size_t count, int workers, const std::function<void(std::size_t)>& task) {
  std::vector<std::exception_ptr> failures(count);
  std::atomic<std::size_t> next{0};
  auto work = [&] {
    for (std::size_t index = next++; index < count; index = next++) {
      try {
        task(index);
      } catch (...) {
        failures[index] = std::current_exception();
      }
    }
  };
  std::vector<std::thread> threads;
  for (std::size_t thread = 0; thread < std::min<std::size_t>(std::max(workers, 1), count); ++thread) {
    threads.emplace_back(work);
  }
  for (auto& thread : threads) thread.join();
  for (const auto& failure : failures) {
    if (failure) std::rethrow_exception(failure);
  }
}

// The fits of the cards are independent, so they run side by side on the pool's workers, and the results come back
// in the order of the cards.
std::vector<Result> fit_cards(run::Pool& pool, const kit::Paths& paths, const std::vector<std::string>& cards,
                              const kit::Corner& corner, const Options& options) {
  const auto measurements = measure_cards(pool, paths, cards, corner);
  std::vector<Result> results(measurements.size());
  side_by_side(measurements.size(), pool.workers(),
               [&](std::size_t index) { results[index] = fit_measurement(measurements[index], options); });
  return results;
}

Result fit_card(run::Pool& pool, const kit::Paths& paths, const std::string& card, const kit::Corner& corner,
                const Options& options) {
  return fit_cards(pool, paths, {card}, corner, options).front();
}

}  // namespace eracm::fit
