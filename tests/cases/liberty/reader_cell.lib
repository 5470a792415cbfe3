/* A two-input cell in the form of our writer, on a 2 x 3 grid whose entries all differ.
   Pin A has a default and a conditional arc, pin B a default arc. */
library (reader_cell) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  nom_voltage : 0.7;
  lu_table_template (eracm_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.0000, 10.0000");
    index_2 ("0.36000, 0.72000, 1.44000");
  }
  cell (TESTNAND2) {
    area : 0.08748;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (eracm_2x3) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ( \
            "1.1000, 1.2000, 1.3000", \
            "2.1000, 2.2000, 2.3500" \
          );
        }
        rise_transition (eracm_2x3) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ( \
            "3.1000, 3.2000, 3.3000", \
            "4.1000, 4.2000, 4.3500" \
          );
        }
        cell_fall (eracm_2x3) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ( \
            "5.1000, 5.2000, 5.3000", \
            "6.1000, 6.2000, 6.3500" \
          );
        }
        fall_transition (eracm_2x3) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ( \
            "7.1000, 7.2000, 7.3000", \
            "8.1000, 8.2000, 8.3500" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        fall_transition (eracm_2x3) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ("17.1000, 17.2000, 17.3000", "18.1000, 18.2000, 18.3500");
        }
        cell_fall (eracm_2x3) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ("15.1000, 15.2000, 15.3000", "16.1000, 16.2000, 16.3500");
        }
        rise_transition (eracm_2x3) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ("13.1000, 13.2000, 13.3000", "14.1000, 14.2000, 14.3500");
        }
        cell_rise (eracm_2x3) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ("11.1000, 11.2000, 11.3000", "12.1000, 12.2000, 12.3500");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (eracm_2x3) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ("21.1000, 21.2000, 21.3000", "22.1000, 22.2000, 22.3500");
        }
        rise_transition (eracm_2x3) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ("23.1000, 23.2000, 23.3000", "24.1000, 24.2000, 24.3500");
        }
        cell_fall (eracm_2x3) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ("25.1000, 25.2000, 25.3000", "26.1000, 26.2000, 26.3500");
        }
        fall_transition (eracm_2x3) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000, 1.44000");
          values ("27.1000, 27.2000, 27.3000", "28.1000, 28.2000, 28.3500");
        }
      }
    }
  }
}
