/* An inverter and an XNOR2 with functions and no tables, so the library holds no gate of the AND class. */
library (xnor_inverter) {
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  nom_voltage : 0.7;
  cell (TESTINV) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (TESTXNOR2) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(A & B) | (!A & !B)";
    }
  }
}
