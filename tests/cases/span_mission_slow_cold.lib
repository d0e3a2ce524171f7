/*
 * Test input of tests/test_coverage.py: inv_8 at mission_slow_cold, made-up tables.
 * Each table is a + b*slew + c*load + d*slew*load at its grid points, so bilinear reading is exact.
 * Command: none, tables made up for the test
 */
library (span_mission_slow_cold) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_temperature : -55;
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
            "0.0325002, 0.2821, 1.23248", \
            "0.13051, 0.385, 1.354", \
            "0.43054, 0.7, 1.726" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0219001, 0.22155, 0.98174", \
            "0.095405, 0.2975, 1.067", \
            "0.32042, 0.53, 1.328" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.02715013, 0.551165, 2.546412", \
            "0.1790565, 0.70625, 2.7136", \
            "0.644076, 1.181, 3.2254" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.02255014, 0.49667, 2.301936", \
            "0.149957, 0.6275, 2.4458", \
            "0.539978, 1.028, 2.8862" \
          );
        }
      }
    }
  }
}
