/* CSA_CARRY_X1 at typ_1p20V_25C, until lib/stageslice_typ_1p20V_25C.lib
   holds the cell: the arcs from D to the rail that it raises and to DONE,
   and from PC_N falling to the same outputs falling. From ngspice runs of
   cells/CSA_CARRY_X1.cdl (mos_tt, 25 C, 1.2 V, method=gear, reltol=1e-4,
   step 0.5 ps), each an operating point with PC_N low, PC_N high, the S
   and C pairs valid, a straight ramp on D, the operands back at the
   spacer, then a straight ramp down on PC_N. S_T and C_T are high before
   D_T, S_F and C_F before D_F, and when names the rail that was high.
   The load of the other output moves each table by up to 10 ps, so the
   rails' tables were run with 3.1 fF on DONE, the NAND4_X1 pin that it
   drives in the macro, and DONE's with 23.4 fF on both rails, their
   max_capacitance. Delays at 50 %, transitions from 20 to 80 %, slews as
   20 to 80 % times, in ns. */
library (leaf_carry_typ) {
  lu_table_template (carry_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.04, 0.0966");
    index_2 ("0.001, 0.004, 0.01, 0.0234");
  }
  cell (CSA_CARRY_X1) {
    pin (Y_T) {
      direction : output;
      timing () {
        related_pin : "D_T";
        timing_sense : positive_unate;
        cell_rise (carry_template) {
          values ( \
            "0.17914, 0.20639, 0.24889, 0.31632", \
            "0.19954, 0.22681, 0.26935, 0.33681" \
          );
        }
        rise_transition (carry_template) {
          values ( \
            "0.051192, 0.072848, 0.10459, 0.15603", \
            "0.05123, 0.072924, 0.10471, 0.15614" \
          );
        }
      }
      timing () {
        related_pin : "PC_N";
        timing_sense : positive_unate;
        when : "Y_T";
        cell_fall (carry_template) {
          values ( \
            "0.12148, 0.13589, 0.15782, 0.19812", \
            "0.14595, 0.1603, 0.18216, 0.22245" \
          );
        }
        fall_transition (carry_template) {
          values ( \
            "0.02759, 0.03825, 0.058424, 0.10082", \
            "0.027595, 0.03828, 0.058469, 0.10085" \
          );
        }
      }
    }
    pin (Y_F) {
      direction : output;
      timing () {
        related_pin : "D_F";
        timing_sense : positive_unate;
        cell_rise (carry_template) {
          values ( \
            "0.1787, 0.20554, 0.24724, 0.31405", \
            "0.19911, 0.22596, 0.26769, 0.33454" \
          );
        }
        rise_transition (carry_template) {
          values ( \
            "0.050574, 0.071756, 0.10311, 0.15514", \
            "0.050615, 0.071831, 0.10323, 0.15524" \
          );
        }
      }
      timing () {
        related_pin : "PC_N";
        timing_sense : positive_unate;
        when : "Y_F";
        cell_fall (carry_template) {
          values ( \
            "0.12275, 0.1374, 0.1592, 0.19829", \
            "0.14721, 0.16181, 0.18353, 0.22262" \
          );
        }
        fall_transition (carry_template) {
          values ( \
            "0.02838, 0.038542, 0.057541, 0.098759", \
            "0.028387, 0.038578, 0.057595, 0.098789" \
          );
        }
      }
    }
    pin (DONE) {
      direction : output;
      timing () {
        related_pin : "D_T";
        timing_sense : positive_unate;
        cell_rise (carry_template) {
          values ( \
            "0.18302, 0.21608, 0.26346, 0.33648", \
            "0.20343, 0.2365, 0.28393, 0.35699" \
          );
        }
        rise_transition (carry_template) {
          values ( \
            "0.057064, 0.082481, 0.11738, 0.17742", \
            "0.057114, 0.082588, 0.11751, 0.17749" \
          );
        }
      }
      timing () {
        related_pin : "D_F";
        timing_sense : positive_unate;
        cell_rise (carry_template) {
          values ( \
            "0.19602, 0.22611, 0.27042, 0.34135", \
            "0.21644, 0.24655, 0.29091, 0.36187" \
          );
        }
        rise_transition (carry_template) {
          values ( \
            "0.063123, 0.086985, 0.12103, 0.18105", \
            "0.063191, 0.087095, 0.12114, 0.1811" \
          );
        }
      }
      timing () {
        related_pin : "PC_N";
        timing_sense : positive_unate;
        when : "Y_T";
        cell_fall (carry_template) {
          values ( \
            "0.13322, 0.1564, 0.19571, 0.27692", \
            "0.15768, 0.18079, 0.22001, 0.30122" \
          );
        }
        fall_transition (carry_template) {
          values ( \
            "0.035886, 0.057659, 0.1022, 0.20124", \
            "0.035896, 0.057693, 0.10222, 0.20125" \
          );
        }
      }
      timing () {
        related_pin : "PC_N";
        timing_sense : positive_unate;
        when : "Y_F";
        cell_fall (carry_template) {
          values ( \
            "0.14018, 0.16213, 0.2003, 0.27977", \
            "0.16464, 0.18653, 0.22463, 0.30412" \
          );
        }
        fall_transition (carry_template) {
          values ( \
            "0.031852, 0.054385, 0.09904, 0.19833", \
            "0.031853, 0.0544, 0.099053, 0.19833" \
          );
        }
      }
    }
  }
}
