library (small) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  cell (INV_X1) {
    area : 4.2336 = [2];
    pin (A) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("0.011, 0.012", \
                  "0.021, 0.2004");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.013, 0.014", "0.023, 0.0996");
        }
      }
    }
  }
  /* a cell with a conditional arc */
  cell (BUF_X2) {
    area : 7.056;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        when : "!A*A";
        cell_rise (delay_2x2) {
          values ("1, 2", "3, 4");
        }
        cell_fall (delay_2x2) {
          values ("5, 6", "7, 8");
        }
      }
    }
  }
}
