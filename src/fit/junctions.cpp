#include <algorithm>
#include <cmath>

#include "deck/deck.h"
#include "fit/detail.h"
#include "fit/fit.h"

namespace eracm::fit {

namespace {

// JUNCTION RANGES
// Wide enough for any silicon junction: cj of 1e-5 to 0.1 F/m^2 and cjsw of 1e-13 to 1e-8 F/m at zero bias.
const std::vector<Range>& junction_ranges() {
  static const std::vector<Range> ranges = {
      {"cj", 1e-5, 1e-1, true},    {"mj", 0.02, 0.98, false},   {"pb", 0.1, 3, true},
      {"cjsw", 1e-13, 1e-8, true}, {"mjsw", 0.02, 0.98, false}, {"pbsw", 0.1, 3, true},
  };
  return ranges;
}

constexpr double start_grading = 0.35;
constexpr double start_potential = 0.8;  // V

struct JunctionResiduals : Eigen::DenseFunctor<double> {
  model::Parameters base;
  const junction::Device* device;
  const junction::Curve* measured;

  JunctionResiduals(const model::Parameters& start, const junction::Device& fit_device, const junction::Curve& curve)
      : Eigen::DenseFunctor<double>(static_cast<int>(junction_ranges().size()),
                                    static_cast<int>(2 * curve.reverse.size())),
        base(start),
        device(&fit_device),
        measured(&curve) {}

  model::Parameters parameters_of(const Eigen::VectorXd& u) const {
    model::Parameters parameters = base;
    const auto& ranges = junction_ranges();
    for (std::size_t index = 0; index < ranges.size(); ++index) {
      model::set(parameters, ranges[index].name, value_of(ranges[index], u[static_cast<Eigen::Index>(index)]));
    }
    return parameters;
  }

  int operator()(const Eigen::VectorXd& u, Eigen::VectorXd& residual) const {
    const auto parameters = parameters_of(u);
    const auto drain = junction::model_curve(parameters, device->drain, measured->reverse);
    const auto source = junction::model_curve(parameters, device->source, measured->reverse);
    const auto count = measured->reverse.size();
    for (std::size_t index = 0; index < count; ++index) {
      residual[static_cast<Eigen::Index>(index)] = drain[index] / measured->drain[index] - 1;
      residual[static_cast<Eigen::Index>(count + index)] = source[index] / measured->source[index] - 1;
    }
    return 0;
  }

  int df(const Eigen::VectorXd& u, Eigen::MatrixXd& jacobian) const {
    central_differences(*this, u, jacobian, 1e-6);
    return 0;
  }
};

}  // namespace

JunctionFit junction_errors(const model::Parameters& parameters, const junction::Device& device,
                            const junction::Curve& measured, double nom_voltage) {
  JunctionFit result;
  result.device = device;
  std::vector<double> errors;
  const std::pair<const junction::Side*, const std::vector<double>*> sides[] = {{&device.drain, &measured.drain},
                                                                                {&device.source, &measured.source}};
  const char* names[] = {"drain", "source"};
  for (std::size_t side = 0; side < 2; ++side) {
    const auto model = junction::model_curve(parameters, *sides[side].first, measured.reverse);
    const auto& kit = *sides[side].second;
    for (std::size_t index = 0; index < kit.size(); ++index) {
      const double error = std::fabs(model[index] / kit[index] - 1);
      errors.push_back(error);
      if (error > result.worst) {
        result.worst = error;
        result.worst_bias = measured.reverse[index];
        result.worst_side = names[side];
      }
    }
    const double charge = junction::charge_to(measured.reverse, model, nom_voltage) /
                              junction::charge_to(measured.reverse, kit, nom_voltage) - 1;
    if (std::fabs(charge) > result.charge_worst) {
      result.charge_worst = std::fabs(charge);
      result.charge_side = names[side];
    }
  }
  if (errors.empty()) throw FitError("junction curve of " + device.device + " has no bias");
  result.median = median(errors);
  return result;
}

JunctionFit fit_junctions(model::Parameters& parameters, const junction::Device& device, const junction::Curve& measured,
                          double nom_voltage, const std::string& card) {
  const auto& ranges = junction_ranges();

  // START
  // Both sides at 0 V give the two parts at zero bias.
  const double drain_zero = junction::capacitance_at(measured.reverse, measured.drain, 0);
  const double source_zero = junction::capacitance_at(measured.reverse, measured.source, 0);
  for (const auto* side : {&device.drain, &device.source}) {
    if (!(side->area > 0) || !(side->perimeter > 0)) {
      throw FitError("card " + card + ": the junction fit device needs a positive area and perimeter on both sides");
    }
  }
  const double drain_ratio = device.drain.area / device.drain.perimeter;
  const double source_ratio = device.source.area / device.source.perimeter;
  if (!(std::max(drain_ratio, source_ratio) >= junction_ratio_contrast * std::min(drain_ratio, source_ratio))) {
    throw FitError("card " + card + ": the area to perimeter ratios of the two sides of the junction fit device lie "
                   "within a factor of " + deck::number(junction_ratio_contrast) + " of each other");
  }
  const double determinant =
      device.drain.area * device.source.perimeter - device.source.area * device.drain.perimeter;
  model::Parameters start = parameters;
  start.cj = (drain_zero * device.source.perimeter - source_zero * device.drain.perimeter) / determinant;
  start.cjsw = (device.drain.area * source_zero - device.source.area * drain_zero) / determinant;
  start.mj = start.mjsw = start_grading;
  start.pb = start.pbsw = start_potential;

  JunctionResiduals residuals(start, device, measured);
  Eigen::VectorXd u(residuals.inputs());
  for (std::size_t index = 0; index < ranges.size(); ++index) {
    u[static_cast<Eigen::Index>(index)] = coordinate_of(ranges[index], model::get(start, ranges[index].name));
  }
  const int steps = minimise(residuals, u, junction_iterations, "card " + card + ": the junction fit");

  parameters = residuals.parameters_of(u);
  auto result = junction_errors(parameters, device, measured, nom_voltage);
  result.steps = steps;
  for (const auto& range : ranges) {
    if (at_range_limit(range, model::get(parameters, range.name))) result.at_limit.push_back(range.name);
  }
  return result;
}

}  // namespace eracm::fit
