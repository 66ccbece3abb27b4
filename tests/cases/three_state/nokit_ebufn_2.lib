/* ------------------------------------------------------------------
   nokit_ebufn_2.lib: made-up three-state cell on a 3 by 3 grid
   ------------------------------------------------------------------ */
library (instateleak_nokit__tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell (nokit_ebufn_2) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.003;
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.020, 0.040, 0.200", \
            "0.030, 0.050, 0.210", \
            "0.060, 0.090, 0.260" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.010, 0.050, 0.400", \
            "0.012, 0.052, 0.404", \
            "0.020, 0.060, 0.420" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.018, 0.036, 0.180", \
            "0.028, 0.046, 0.190", \
            "0.058, 0.086, 0.240" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.009, 0.045, 0.360", \
            "0.011, 0.047, 0.364", \
            "0.019, 0.055, 0.380" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.030, 0.031, 0.032", \
            "0.040, 0.041, 0.042", \
            "0.080, 0.081, 0.083" \
          );
        }
        rise_transition (scalar) {
          values ("0");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.025, 0.026, 0.027", \
            "0.035, 0.036, 0.037", \
            "0.070, 0.071, 0.073" \
          );
        }
        fall_transition (scalar) {
          values ("0");
        }
      }
    }
  }
}
