#pragma once

#include <Eigen/Dense>
#include <functional>
#include <string>
#include <vector>

#include "fit/fit.h"

namespace eracm::fit {

double median(std::vector<double> values);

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
