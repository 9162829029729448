/* A small library for the datasheet tests: a 3 x 2 grid around the
   datasheet point, with figures that are easy to check by hand. */
library (small_kit) {
  default_operating_conditions : typ_1p20V_25C;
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
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 60;
    leakage_power () {
      value : 50;
      when : "A";
    }
    leakage_power () {
      value : 70;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x2) {
          values ("0.13, 0.2", "0.3, 0.4", "0.8, 0.9");
        }
        rise_transition (delay_3x2) {
          values ("0.11, 0.2", "0.3, 0.4", "0.8, 0.9");
        }
        cell_fall (delay_3x2) {
          values ("0.11, 0.2", "0.3, 0.4", "0.8, 0.9");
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
}
