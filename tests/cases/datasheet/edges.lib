/* Written for the datasheet tests: edges of unequal delay and pins of unequal capacitance */
library (edges) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.005, 0.05");
  }
  cell (edges) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.02;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.03;
    }
    pin (B) {
      direction : input;
      capacitance : 0.03;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.02;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (delay_template) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
      }
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.02, 0.02", "0.02, 0.02");
        }
        cell_fall (delay_template) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
    }
  }
}
