#pragma once

#include "kit/kit.h"

namespace cell_test {

// A kit header of 0.7 V, 25 C, 1 ps and 1 fF with thresholds at 10, 50 and 90 percent.
inline eracm::kit::Header test_header() {
  eracm::kit::Header header;
  header.time_unit = "1ps";
  header.capacitive_load_unit = "1,ff";
  header.nom_voltage = 0.7;
  header.nom_temperature = 25;
  header.slew_lower_rise = header.slew_lower_fall = 10;
  header.slew_upper_rise = header.slew_upper_fall = 90;
  header.input_threshold_rise = header.input_threshold_fall = 50;
  header.output_threshold_rise = header.output_threshold_fall = 50;
  header.slew_derate = 1;
  header.voltage_map = {{"VDD", 0.7}, {"VSS", 0}};
  header.seconds_per_time_unit = 1e-12;
  header.farads_per_load_unit = 1e-15;
  return header;
}

}  // namespace cell_test
