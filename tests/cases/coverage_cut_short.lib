/* Test input of tests/test_coverage.py: a library that stops in the middle of a table. */
library (coverage_tables) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.01, 0.05, 0.2");
  }
  lu_table_template (delay_swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.05, 0.2");
    index_2 ("0.1, 1");
  }
  cell (sg13g2_xor2_1) {
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay_2x3) {
          values ( \
            "1001, 1002, 1003", \
            "1011, 1012, 1013" \
          );
        }
        rise_transition (delay_2x3) {
          values ( \
