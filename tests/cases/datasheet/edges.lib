/* Written for the datasheet tests: edges of unequal delay, pins of unequal capacitance and unequal constraints */
library (edges) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.005, 0.05");
  }
  lu_table_template (setup_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 0.1");
    index_2 ("0.01, 0.1");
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
    pin (C) {
      direction : input;
      timing () {
        related_pin : "A";
        timing_type : setup_falling;
        rise_constraint (setup_template) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
        fall_constraint (setup_template) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
    pin (E) {
      direction : input;
      timing () {
        related_pin : "A";
        timing_type : setup_falling;
        rise_constraint (setup_template) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_constraint (setup_template) {
          values ("0.07, 0.07", "0.07, 0.07");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : hold_falling;
      }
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
