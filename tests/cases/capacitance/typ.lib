/* ucml_buf_x1, ucml_bias and ucml_tap at typ_1p20V_25C with the capacitances of the committed library, for the capacitance check's tests */
library (ucml_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (ucml_bias) {
    area : 953.568;
    dont_use : true;
    pin (IREF) {
      direction : input;
      capacitance : 1.16623;
    }
    pin (VBN) {
      direction : output;
    }
  }
  cell (ucml_buf_x1) {
    area : 299.376;
    pin (A) {
      direction : input;
      capacitance : 0.0238479;
      rise_capacitance : 0.0238346;
      fall_capacitance : 0.0238612;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0238479;
      rise_capacitance : 0.0238346;
      fall_capacitance : 0.0238612;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
    pin (Y_N) {
      direction : output;
      function : "!(A)";
    }
    pin (VBN) {
      direction : input;
    }
  }
  cell (ucml_tap) {
    area : 33.264;
    dont_use : true;
    pin (VBN) {
      direction : input;
      capacitance : 0.00012038;
    }
  }
}
