/* A small library for the datasheet tests: a 3 x 2 grid around the
   datasheet point, with figures that are easy to check by hand. */
library (small_slow) {
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.6408, 2.5074");
    index_2 ("0.0234, 0.039");
  }
  power_lut_template (energy_3x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0966, 0.6408, 2.5074");
    index_2 ("0.0234, 0.039");
  }
  cell (INV_X1) {
    area : 4.2336;
    cell_leakage_power : 200;
    leakage_power () {
      value : 190;
      when : "A";
    }
    leakage_power () {
      value : 210;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x2) {
          values ("0.18, 0.2", "0.3, 0.4", "0.8, 0.9");
        }
        rise_transition (delay_3x2) {
          values ("0.11, 0.2", "0.3, 0.4", "0.8, 0.9");
        }
        cell_fall (delay_3x2) {
          values ("0.15, 0.2", "0.3, 0.4", "0.8, 0.9");
        }
        fall_transition (delay_3x2) {
          values ("0.09, 0.2", "0.3, 0.4", "0.8, 0.9");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x2) {
          values ("0.005, 0.006", "0.007, 0.008", "0.507, 0.508");
        }
        fall_power (energy_3x2) {
          values ("0.001, 0.002", "0.003, 0.004", "0.503, 0.504");
        }
      }
    }
  }
  cell (C2_X1) {
    area : 11.2896;
    cell_leakage_power : 180;
    statetable ("A B", "IQ") {
      table : "L L : - : L ,\
               L H : - : N ,\
               H L : - : N ,\
               H H : - : H";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0046;
    }
    pin (Y) {
      direction : output;
      state_function : "IQ";
    }
  }
}
