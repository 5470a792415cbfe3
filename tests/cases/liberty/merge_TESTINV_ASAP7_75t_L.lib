/* An inverter in the form of our writer on a 2 x 2 grid whose entries all differ.
   Model cards eracm_nmos_lvt, eracm_pmos_lvt from eracm_tt.lib. */
library (TESTINV_ASAP7_75t_L) {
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
  cell (TESTINV_ASAP7_75t_L) {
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
      capacitance : 0.43000;
      rise_capacitance : 0.43000;
      fall_capacitance : 0.41766;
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
            "2.0001, 3.1004", \
            "12.0008, 13.1011" \
          );
        }
        rise_transition (eracm_2x2_s5_10_c0p36_0p72) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000");
          values ( \
            "4.5001, 5.6004", \
            "14.5008, 15.6011" \
          );
        }
        cell_fall (eracm_2x2_s5_10_c0p36_0p72) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000");
          values ( \
            "7.0001, 8.1004", \
            "17.0008, 18.1011" \
          );
        }
        fall_transition (eracm_2x2_s5_10_c0p36_0p72) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000");
          values ( \
            "9.5001, 10.6004", \
            "19.5008, 20.6011" \
          );
        }
      }
    }
  }
}
