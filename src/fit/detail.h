#pragma once

#include <string>
#include <vector>

#include "fit/fit.h"

namespace eracm::fit {

double median(std::vector<double> values);

// I_S, spread, both n and V_T0 from the crossings; fewer than minimum_crossings is an error.
void summarise(Extraction& extraction, const std::string& card);

}  // namespace eracm::fit
