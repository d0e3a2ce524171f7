/*
 * Hand-written test input for tests/test_opensta.py, values made up. The sigma template is
 * declared with ocv_table_template, which OpenSTA 3.1.0 does not know, so it warns at every
 * ocv_sigma table and drops it.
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
  ocv_table_template (sigma_2x2) {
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
        }
        fall_transition (delay_2x2) {
          values ( "0.026, 0.78", \
                   "0.26, 1.17" );
        }
        ocv_sigma_cell_rise (sigma_2x2) {
          sigma_type : early_and_late;
          values ( "0.001, 0.03", \
                   "0.01, 0.05" );
        }
        ocv_sigma_cell_fall (sigma_2x2) {
          sigma_type : early_and_late;
          values ( "0.0011, 0.033", \
                   "0.011, 0.055" );
        }
        ocv_sigma_rise_transition (sigma_2x2) {
          sigma_type : early_and_late;
          values ( "0.0012, 0.036", \
                   "0.012, 0.06" );
        }
        ocv_sigma_fall_transition (sigma_2x2) {
          sigma_type : early_and_late;
          values ( "0.0013, 0.039", \
                   "0.013, 0.065" );
        }
      }
    }
  }

  cell (sg13g2_nand3_1) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (C) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B&C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ( "0.04, 1.2", \
                   "0.4, 1.8" );
        }
        rise_transition (delay_2x2) {
          values ( "0.044, 1.32", \
                   "0.44, 1.98" );
        }
        cell_fall (delay_2x2) {
          values ( "0.048, 1.44", \
                   "0.48, 2.16" );
        }
        fall_transition (delay_2x2) {
          values ( "0.052, 1.56", \
                   "0.52, 2.34" );
        }
        ocv_sigma_cell_rise (sigma_2x2) {
          sigma_type : early_and_late;
          values ( "0.002, 0.06", \
                   "0.02, 0.1" );
        }
        ocv_sigma_cell_fall (sigma_2x2) {
          sigma_type : early_and_late;
          values ( "0.0022, 0.066", \
                   "0.022, 0.11" );
        }
        ocv_sigma_rise_transition (sigma_2x2) {
          sigma_type : early_and_late;
          values ( "0.0024, 0.072", \
                   "0.024, 0.12" );
        }
        ocv_sigma_fall_transition (sigma_2x2) {
          sigma_type : early_and_late;
          values ( "0.0026, 0.078", \
                   "0.026, 0.13" );
        }
      }
    }
  }
}
