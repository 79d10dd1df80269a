library (edgecheck_arcs) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("1, 2, 4");
          index_2 ("0.001, 0.002, 0.004");
          values ("1.1, 1.2, 1.4", "2.1, 2.2, 2.4", "4.1, 4.2, 4.4");
        }
        cell_fall (delay_3x3) {
          index_1 ("1, 2, 4");
          index_2 ("0.001, 0.002, 0.004");
          values ("1.0, 1.1, 1.3", "2.0, 2.1, 2.3", "4.0, 4.1, 4.3");
        }
        rise_transition (delay_3x3) {
          index_1 ("1, 2, 4");
          index_2 ("0.001, 0.002, 0.004");
          values ("0.5, 0.6, 0.8", "0.7, 0.8, 1.0", "0.9, 1.0, 1.2");
        }
        fall_transition (delay_3x3) {
          index_1 ("1, 2, 4");
          index_2 ("0.001, 0.002, 0.004");
          values ("0.4, 0.5, 0.7", "0.6, 0.7, 0.9", "0.8, 0.9, 1.1");
        }
      }
    }
  }
  cell (dff_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("1, 4");
          index_2 ("1, 4");
          values ("0.3, 0.4", "0.5, 0.6");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("1, 4");
          index_2 ("0.001, 0.003");
          values ("3.1, 3.3", "5.1, 5.3");
        }
        cell_fall (delay_2x2) {
          index_1 ("1, 4");
          index_2 ("0.001, 0.003");
          values ("3.0, 3.2", "5.0, 5.2");
        }
        rise_transition (delay_2x2) {
          index_1 ("1, 4");
          index_2 ("0.001, 0.003");
          values ("0.6, 0.9", "0.7, 1.0");
        }
        fall_transition (delay_2x2) {
          index_1 ("1, 4");
          index_2 ("0.001, 0.003");
          values ("0.5, 0.8", "0.6, 0.9");
        }
      }
    }
  }
}
