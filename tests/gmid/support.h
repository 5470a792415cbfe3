#pragma once

#include "fit/fit.h"

namespace gmid_test {

// The four extracted figures that the tables use; the rest of the extraction plays no part here.
inline eracm::fit::ExtractionData extracted_of(double is, double n_ratio, double n_slope, double vt0) {
  eracm::fit::ExtractionData data;
  data.is = is;
  data.n_ratio = n_ratio;
  data.n_slope = n_slope;
  data.vt0 = vt0;
  return data;
}

}  // namespace gmid_test
