/* The second row of cell_fall holds a value that is not a number. */
library (reader_defect) {
  time_unit : "1ps";
  cell (TESTINV) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (eracm_2x2) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000");
          values ( \
            "1.0000, 2.0000", \
            "3.0000, 4.0000" \
          );
        }
        rise_transition (eracm_2x2) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000");
          values ( \
            "1.0000, 2.0000", \
            "3.0000, 4.0000" \
          );
        }
        cell_fall (eracm_2x2) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000");
          values ( \
            "1.0000, 2.0000", \
            "3.0000, 4.00x0" \
          );
        }
        fall_transition (eracm_2x2) {
          index_1 ("5.0000, 10.0000");
          index_2 ("0.36000, 0.72000");
          values ( \
            "1.0000, 2.0000", \
            "3.0000, 4.0000" \
          );
        }
      }
    }
  }
}
