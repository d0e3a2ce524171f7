/*
 * Hand-written test input for tests/test_opensta.py, values made up. The file stops inside
 * the timing group of sg13g2_inv_8.
 */
library (pocv_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.001, 0.5");
  }
  lu_table_template (sigma_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.9");
    index_2 ("0.002, 0.4");
  }

  cell (sg13g2_inv_8) {
    pin (A) {
      direction : input;
      capacitance : 0.02;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ( "0.02, 0.6", \
                   "0.2, 0.9" );
        }
        rise_transition (delay_2x2) {
          values ( "0.022, 0.66", \
                   "0.22, 0.99" );
        }
        cell_fall (delay_2x2) {
          values ( "0.024, 0.72", \
                   "0.24, 1.08" );
