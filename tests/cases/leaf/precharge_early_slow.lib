/* CSA_CARRY_X1's precharge arcs at slow_1p08V_125C as
   lib/stageslice_slow_1p08V_125C.lib held them at commit 5e40d5a, when the
   characteriser let PC_N fall 0.6 ns plus 30 ns for each pF after its rise,
   before the tree had discharged at the lightest loads. Only cell_fall of
   PC_N to Y_T, Y_F and DONE, copied from that file. */
library (carry_precharge_early_slow) {
  lu_table_template (delay_template_5x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.0966, 0.174, 0.3294");
    index_2 ("0.001, 0.004, 0.01, 0.0234");
  }
  cell (CSA_CARRY_X1) {
    pin (Y_T) {
      direction : output;
      timing () {
        related_pin : "PC_N";
        timing_sense : positive_unate;
        cell_fall (delay_template_5x4) {
          values ( \
            "0.2937, 0.32718, 0.37058, 0.439", \
            "0.304956, 0.336736, 0.379, 0.44704", \
            "0.33471, 0.36316, 0.40343, 0.47127", \
            "0.37347, 0.39941, 0.43804, 0.50559", \
            "0.44819, 0.472, 0.50936, 0.57656" \
          );
        }
      }
    }
    pin (Y_F) {
      direction : output;
      timing () {
        related_pin : "PC_N";
        timing_sense : positive_unate;
        cell_fall (delay_template_5x4) {
          values ( \
            "0.28473, 0.31487, 0.35613, 0.42395", \
            "0.295676, 0.324466, 0.36476, 0.43219", \
            "0.32495, 0.35099, 0.38962, 0.45689", \
            "0.36356, 0.38741, 0.42469, 0.49162", \
            "0.43854, 0.46057, 0.49665, 0.56307" \
          );
        }
      }
    }
    pin (DONE) {
      direction : output;
      timing () {
        related_pin : "PC_N";
        timing_sense : positive_unate;
        cell_fall (delay_template_5x4) {
          values ( \
            "0.29892, 0.34992, 0.42239, 0.55674", \
            "0.310286, 0.359556, 0.43085, 0.56482", \
            "0.34031, 0.38612, 0.45537, 0.58913", \
            "0.37933, 0.42254, 0.4901, 0.62355", \
            "0.45441, 0.49541, 0.56167, 0.69474" \
          );
        }
      }
    }
  }
}
