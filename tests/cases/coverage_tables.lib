/* Test input of tests/test_coverage.py: side states, indices from the template or the group, a when in the kit's style. */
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
            "1101, 1102, 1103", \
            "1111, 1112, 1113" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "1201, 1202, 1203", \
            "1211, 1212, 1213" \
          );
        }
        fall_transition (delay_2x3) {
          values ( \
            "1301, 1302, 1303", \
            "1311, 1312, 1313" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_2x3) {
          values ( \
            "2001, 2002, 2003", \
            "2011, 2012, 2013" \
          );
        }
        rise_transition (delay_2x3) {
          values ( \
            "2101, 2102, 2103", \
            "2111, 2112, 2113" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "2201, 2202, 2203", \
            "2211, 2212, 2213" \
          );
        }
        fall_transition (delay_2x3) {
          values ( \
            "2301, 2302, 2303", \
            "2311, 2312, 2313" \
          );
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.2, 1, 2");
          index_2 ("0.02, 0.4");
          values ( \
            "3001, 3002", \
            "3011, 3012", \
            "3021, 3022" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.2, 1, 2");
          index_2 ("0.02, 0.4");
          values ( \
            "3101, 3102", \
            "3111, 3112", \
            "3121, 3122" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.2, 1, 2");
          index_2 ("0.02, 0.4");
          values ( \
            "3201, 3202", \
            "3211, 3212", \
            "3221, 3222" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("0.2, 1, 2");
          index_2 ("0.02, 0.4");
          values ( \
            "3301, 3302", \
            "3311, 3312", \
            "3321, 3322" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "(!A)";
        cell_rise (delay_2x3) {
          values ( \
            "4001, 4002, 4003", \
            "4011, 4012, 4013" \
          );
        }
        rise_transition (delay_2x3) {
          values ( \
            "4101, 4102, 4103", \
            "4111, 4112, 4113" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "4201, 4202, 4203", \
            "4211, 4212, 4213" \
          );
        }
        fall_transition (delay_2x3) {
          values ( \
            "4301, 4302, 4303", \
            "4311, 4312, 4313" \
          );
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x3) {
          values ( \
            "5001, 5002, 5003", \
            "5011, 5012, 5013" \
          );
        }
        rise_transition (delay_2x3) {
          values ( \
            "5101, 5102, 5103", \
            "5111, 5112, 5113" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "5201, 5202, 5203", \
            "5211, 5212, 5213" \
          );
        }
        fall_transition (delay_2x3) {
          values ( \
            "5301, 5302, 5303", \
            "5311, 5312, 5313" \
          );
        }
      }
    }
  }
  cell (sg13g2_nand3_1) {
    pin (Y) {
      direction : output;
      function : "!(A&B&C)";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ( \
            "6001, 6002, 6003", \
            "6011, 6012, 6013" \
          );
        }
        rise_transition (delay_2x3) {
          values ( \
            "6101, 6102, 6103", \
            "6111, 6112, 6113" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "6201, 6202, 6203", \
            "6211, 6212, 6213" \
          );
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x3) {
          values ( \
            "7001, 7002, 7003", \
            "7011, 7012, 7013" \
          );
        }
        rise_transition (delay_2x3) {
          values ( \
            "7101, 7102, 7103", \
            "7111, 7112, 7113" \
          );
        }
        cell_fall (delay_2x3) {
          values ( \
            "7201, 7202, 7203", \
            "7211, 7212, 7213", \
            "7221, 7222, 7223" \
          );
        }
        fall_transition (delay_2x3) {
          values ( \
            "7301, 7302, 7303", \
            "7311, 7312, 7313" \
          );
        }
      }
      timing () {
        related_pin : "C";
        cell_rise (delay_2x3) {
          values ( \
            "8001, 8002, 8003", \
            "8011, 8012, 8013" \
          );
        }
        rise_transition (delay_2x3) {
          values ( \
            "8101, 8102, 8103", \
            "8111, 8112, 8113" \
          );
        }
        cell_fall (delay_swapped) {
          values ( \
            "8201, 8202", \
            "8211, 8212", \
            "8221, 8222" \
          );
        }
        fall_transition (delay_2x3) {
          values ( \
            "8301, 8302, 8303", \
            "8311, 8312, 8313" \
          );
        }
      }
    }
  }
}
