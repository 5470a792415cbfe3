#pragma once

#include <string>
#include <vector>

#include "fit/fit.h"
#include "model/model.h"

namespace eracm::report {

// FIT ERRORS
// Each error is model/BSIM-CMG - 1, a signed fraction. I-V points count only above fit::relative_floor.
struct PointError {
  double error = 0;
  std::string where;  // "V_G = 0.15 V, V_D = 0.7 V", "cgd at V_G = 0.7 V, V_D = 0.2 V"
};

struct CardErrors {
  std::string card;
  std::vector<PointError> iv_fit;
  std::vector<PointError> iv_held_back;
  std::vector<PointError> cv;  // cgg, cgs and cgd of every C-V point
};

// An empty I-V set or C-V grid is an error naming the card.
CardErrors card_errors(const model::Parameters& parameters, const fit::Measurement& measurement);

// DEPARTURE FROM THE UNIVERSAL CURVE
// I_F/(phi_t g_ms) over (1 + sqrt(1 + i_f))/2 on one sweep, with i_f = I_D/I_S.
const std::vector<double>& curve_levels();  // 1e-3 to 1e2, ten a decade
const std::vector<double>& table_levels();  // 0.01, 0.1, 1, 10, 100

// A level off the sweep is an error, never an extrapolation.
std::vector<fit::Departure> departures_along(const fit::Sweep& sweep, double is, const std::vector<double>& levels,
                                             double phit);

struct DepartureCurve {
  std::string card;
  double is = 0;    // extracted I_S, A
  double gate = 0;  // V_G of the sweep, V
  std::vector<fit::Departure> curve;  // at curve_levels()
  std::vector<fit::Departure> table;  // at table_levels()
};

// On the BSIM-CMG sweep at V_G = nom_voltage, with the extracted I_S of the card's parameter file.
DepartureCurve departure_curve(const fit::Measurement& measurement, const fit::ExtractionData& extracted);

// The curve against the extracted_departure rows of the parameter file (source): the same V_G, and the same ratio
// at each of its levels to 1e-9 relative. A level or figure that differs is an error naming the source.
void check_departures(const DepartureCurve& curve, const fit::ExtractionData& extracted, const std::string& source);

}  // namespace eracm::report
