/*
 * Test input of tests/test_coverage.py: inv_8 at mission_fast_cold, made-up tables.
 * Each table is a + b*slew + c*load + d*slew*load at its grid points, so bilinear reading is exact.
 * Command: none, tables made up for the test
 */
library (span_mission_fast_cold) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_temperature : -55;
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
            "0.01725804, 0.14602, 0.636296", \
            "0.06626, 0.196, 0.69", \
            "0.216266, 0.349, 0.8544" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.01512006, 0.12493, 0.543044", \
            "0.059223, 0.1705, 0.5942", \
            "0.194232, 0.31, 0.7508" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.01770007, 0.367035, 1.697168", \
            "0.1157035, 0.46675, 1.8034", \
            "0.415714, 0.772, 2.1286" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.01545008, 0.33984, 1.574992", \
            "0.103654, 0.43, 1.6726", \
            "0.373666, 0.706, 1.9714" \
          );
        }
      }
    }
  }
}
