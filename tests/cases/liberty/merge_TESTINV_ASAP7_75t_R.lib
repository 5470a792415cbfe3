/* An inverter in the form of our writer on a 2 x 2 grid whose entries all differ.
   Model cards eracm_nmos_rvt, eracm_pmos_rvt from eracm_tt.lib. */
library (TESTINV_ASAP7_75t_R) {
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
  lu_table_template (eracm_2x2_s5_10_c0p36_0p72) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.0000, 10.0000");
    index_2 ("0.36000, 0.72000");
  }
  cell (TESTINV_ASAP7_75t_R) {
    area : 0.04374;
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
      capacitance : 0.41000;
      rise_capacitance : 0.41000;
      fall_capacitance : 0.39766;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.72000;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (eracm_2x2_s5_10_c0p36_0p72) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000");
          values ( \
            "3.0001, 4.1004", \
            "13.0008, 14.1011" \
          );
        }
        rise_transition (eracm_2x2_s5_10_c0p36_0p72) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000");
          values ( \
            "5.5001, 6.6004", \
            "15.5008, 16.6011" \
          );
        }
        cell_fall (eracm_2x2_s5_10_c0p36_0p72) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000");
          values ( \
            "8.0001, 9.1004", \
            "18.0008, 19.1011" \
          );
        }
        fall_transition (eracm_2x2_s5_10_c0p36_0p72) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000");
          values ( \
            "10.5001, 11.6004", \
            "20.5008, 21.6011" \
          );
        }
      }
    }
  }
}
