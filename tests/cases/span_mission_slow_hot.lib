/*
 * Test input of tests/test_coverage.py: inv_8 at mission_slow_hot, made-up tables.
 * Each table is a + b*slew + c*load + d*slew*load at its grid points, so bilinear reading is exact.
 * Command: none, tables made up for the test
 */
library (span_mission_slow_hot) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_temperature : 116.2;
  nom_voltage : 1.08;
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
            "0.0272501, 0.25185, 1.10704", \
            "0.115455, 0.3425, 1.207", \
            "0.38547, 0.62, 1.513" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0260203, 0.23575, 1.03432", \
            "0.104435, 0.3215, 1.148", \
            "0.34448, 0.584, 1.496" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.02500011, 0.524055, 2.424264", \
            "0.1720055, 0.67375, 2.5842", \
            "0.622022, 1.132, 3.0738" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.02140012, 0.47056, 2.180788", \
            "0.143906, 0.596, 2.3174", \
            "0.518924, 0.98, 2.7356" \
          );
        }
      }
    }
  }
}
