library (small_RVT_TT) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 40;
  output_threshold_pct_rise : 60;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_small) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 4");
    index_2 ("0.5, 1, 2");
  }
  cell (OWNAXES_ASAP7_75t_R) {
    area : 0.1;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        rise_transition (delay_small) {
          index_1 ("9, 99");
          index_2 ("9, 99");
          values ("1, 2", "3, 4");
        }
        cell_rise (delay_small) {
          index_1 ("3, 6, \
                    12");
          index_2 ("0.25, 0.75");
          values ("a, b", "c, d", "e, f"); /* never read, so not numbers */
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_small) {
          index_1 ("7, 8");
          index_2 ("7, 8");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
  cell (TEMPLATE_ASAP7_75t_R) {
    pin (Y) {
      timing () {
        cell_rise (delay_small) {
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
  }
  cell (HALF_ASAP7_75t_R) {
    pin (Y) {
      timing () {
        cell_rise (delay_small) {
          index_2 ("0.1, 0.3");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (NORISE_ASAP7_75t_R) {
    pin (Y) {
      direction : output;
    }
  }
  cell (NOTEMPLATE_ASAP7_75t_R) {
    pin (Y) {
      timing () {
        cell_rise (delay_missing) {
          values ("1");
        }
      }
    }
  }
  cell (FALLING_ASAP7_75t_R) {
    pin (Y) {
      timing () {
        cell_rise (delay_small) {
          index_1 ("4, 2, 1");
          index_2 ("0.5, 1");
        }
      }
    }
  }
  cell (FLAT_ASAP7_75t_R) {
    pin (Y) {
      timing () {
        cell_rise (delay_small) {
          index_1 ("1, 2, 2");
          index_2 ("0.5, 1");
        }
      }
    }
  }
  cell (GARBLED_ASAP7_75t_R) {
    pin (Y) {
      timing () {
        cell_rise (delay_small) {
          index_1 ("1, 2x, 4");
          index_2 ("0.5, 1");
        }
      }
    }
  }
}
