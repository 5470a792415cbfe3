#pragma once

#include <Eigen/Dense>
#include <functional>
#include <unsupported/Eigen/LevenbergMarquardt>
#include <string>
#include <vector>

#include "fit/fit.h"

namespace eracm::fit {

double median(std::vector<double> values);

// Levenberg-Marquardt from u for at most `limit` steps, which returns the steps taken. A stop on improper input or at
// the functor's request is an error that begins with `what`.
template <typename Functor>
int minimise(Functor& functor, Eigen::VectorXd& u, int limit, const std::string& what) {
  Eigen::LevenbergMarquardt<Functor> solver(functor);
  solver.setMaxfev(1000000);  // the step count is the limit
  auto status = solver.minimizeInit(u);
  int steps = 0;
  while (steps < limit) {
    status = solver.minimizeOneStep(u);
    ++steps;
    if (status != Eigen::LevenbergMarquardtSpace::Running) break;
  }
  if (status == Eigen::LevenbergMarquardtSpace::ImproperInputParameters ||
      status == Eigen::LevenbergMarquardtSpace::UserAsked) {
    throw FitError(what + " stopped with status " + std::to_string(static_cast<int>(status)));
  }
  return steps;
}

// The Jacobian of a functor's residuals by central differences of each coordinate.
template <typename Functor>
void central_differences(const Functor& functor, const Eigen::VectorXd& u, Eigen::MatrixXd& jacobian, double step) {
  Eigen::VectorXd plus(functor.values()), minus(functor.values());
  for (Eigen::Index column = 0; column < u.size(); ++column) {
    Eigen::VectorXd shifted = u;
    shifted[column] = u[column] + step;
    functor(shifted, plus);
    shifted[column] = u[column] - step;
    functor(shifted, minus);
    jacobian.col(column) = (plus - minus) / (2 * step);
  }
}

// PHYSICAL RANGES
// Each fitted parameter moves on a logistic, in its logarithm where it must stay positive, so it stays strictly
// inside its range.
struct Range {
  std::string name;
  double low, high;
  bool logarithmic;
};
double value_of(const Range& range, double coordinate);
double share_of(const Range& range, double value);  // 0 at the low end, 1 at the high end
double coordinate_of(const Range& range, double value);
bool at_range_limit(const Range& range, double value);  // within 1 percent of an end of the range

// V_P = (V_G - V_T0)/n by least squares over the points, and the largest distance of a point from it.
struct PinchLine {
  double n_slope = 0;
  double vt0 = 0;             // V
  double worst_residual = 0;  // V
};
PinchLine fit_pinch_line(const std::vector<PinchPoint>& points, const std::string& where);

// I_S, spread, both n and V_T0 from the crossings; fewer than minimum_crossings is an error.
void summarise(Extraction& extraction, const std::string& card);

// task(0) to task(count - 1) side by side on at most `workers` threads. The first failure in the order of the
// tasks is thrown once all have ended.
void side_by_side(std::size_t count, int workers, const std::function<void(std::size_t)>& task);

}  // namespace eracm::fit
