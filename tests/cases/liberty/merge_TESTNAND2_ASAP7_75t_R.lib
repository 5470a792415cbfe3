/* A two-input NAND in the form of our writer on a 2 x 3 grid whose entries all differ.
   Model cards eracm_nmos_rvt, eracm_pmos_rvt from eracm_tt.lib. */
library (TESTNAND2_ASAP7_75t_R) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (eracm_2x3_s5_10_c0p36_1p44) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.0000, 10.0000");
    index_2 ("0.36000, 0.72000, 1.44000");
  }
  cell (TESTNAND2_ASAP7_75t_R) {
    area : 0.05832;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.48000;
      rise_capacitance : 0.48000;
      fall_capacitance : 0.47123;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.51000;
      rise_capacitance : 0.51000;
      fall_capacitance : 0.50987;
    }
    pin (Y) {
      direction : output;
      function : "!A | !B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 1.44000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (eracm_2x3_s5_10_c0p36_1p44) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ( \
            "4.0001, 5.1004, 6.2007", \
            "14.0008, 15.1011, 16.2014" \
          );
        }
        rise_transition (eracm_2x3_s5_10_c0p36_1p44) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ( \
            "6.5001, 7.6004, 8.7007", \
            "16.5008, 17.6011, 18.7014" \
          );
        }
        cell_fall (eracm_2x3_s5_10_c0p36_1p44) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ( \
            "9.0001, 10.1004, 11.2007", \
            "19.0008, 20.1011, 21.2014" \
          );
        }
        fall_transition (eracm_2x3_s5_10_c0p36_1p44) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ( \
            "11.5001, 12.6004, 13.7007", \
            "21.5008, 22.6011, 23.7014" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (eracm_2x3_s5_10_c0p36_1p44) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ( \
            "5.0001, 6.1004, 7.2007", \
            "15.0008, 16.1011, 17.2014" \
          );
        }
        rise_transition (eracm_2x3_s5_10_c0p36_1p44) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ( \
            "7.5001, 8.6004, 9.7007", \
            "17.5008, 18.6011, 19.7014" \
          );
        }
        cell_fall (eracm_2x3_s5_10_c0p36_1p44) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ( \
            "10.0001, 11.1004, 12.2007", \
            "20.0008, 21.1011, 22.2014" \
          );
        }
        fall_transition (eracm_2x3_s5_10_c0p36_1p44) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ( \
            "12.5001, 13.6004, 14.7007", \
            "22.5008, 23.6011, 24.7014" \
          );
        }
      }
    }
  }
}
