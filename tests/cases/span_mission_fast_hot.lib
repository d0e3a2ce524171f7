/*
 * Test input of tests/test_coverage.py: inv_8 at mission_fast_hot, made-up tables.
 * Each table is a + b*slew + c*load + d*slew*load at its grid points, so bilinear reading is exact.
 * Command: none, tables made up for the test
 */
library (span_mission_fast_hot) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_temperature : 127.7;
  nom_voltage : 1.32;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5, 2");
    index_2 ("0.001, 0.5, 2.4");
  }
  cell (sg13g2_inv_8) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ( \
            "0.01336004, 0.14312, 0.637196", \
            "0.067262, 0.198, 0.6958", \
            "0.232268, 0.366, 0.8752" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.01206003, 0.116865, 0.515922", \
            "0.0537115, 0.15925, 0.5611", \
            "0.181216, 0.289, 0.6994" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.01882009, 0.378145, 1.746316", \
            "0.1217245, 0.48325, 1.8598", \
            "0.436738, 0.805, 2.2072" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.01656005, 0.345925, 1.60002", \
            "0.1096625, 0.44025, 1.699", \
            "0.39467, 0.729, 2.002" \
          );
        }
      }
    }
  }
}
