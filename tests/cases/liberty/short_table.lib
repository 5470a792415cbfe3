/* An inverter whose cell_rise table is one value short of its index. */
library (short_table) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("1, 2");
  }
  cell (TESTINV) {
    area : 0.05;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("1, 2", "3");
        }
        cell_fall (delay_2x2) {
          values ("1, 2", "3, 4");
        }
        rise_transition (delay_2x2) {
          values ("1, 2", "3, 4");
        }
        fall_transition (delay_2x2) {
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
