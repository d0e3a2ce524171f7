/*
 * Hand-written test input for tests/test_opensta.py. The values are made up, not taken
 * from any shipped library. Every table's corners differ. sg13g2_inv_8 carries
 * early_and_late sigma tables, and sg13g2_nand3_1 separate early and late ones whose values
 * differ by about a factor of two. nand3_1 has timing from pin A only.
 */
library (pocv_three_stage) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_4x4_0p4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.2, 0.8");
    index_2 ("0.002, 0.02, 0.1, 0.4");
  }
  lu_table_template (sigma_4x4_0p45) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.006, 0.04, 0.15, 0.7");
    index_2 ("0.001, 0.012, 0.06, 0.45");
  }

  cell (sg13g2_inv_8) {
    area : 18.144;
    pin (A) {
      direction : input;
      capacitance : 0.0228;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_4x4_0p4) {
          index_1 ("0.01, 0.05, 0.2, 0.8");
          index_2 ("0.002, 0.02, 0.1, 0.4");
          values ( "0.01988, 0.06349, 0.242, 0.8909", \
                   "0.0352, 0.08597, 0.2774, 0.9499", \
                   "0.0862, 0.1499, 0.3649, 1.08", \
                   "0.2782, 0.3679, 0.6297, 1.429" );
        }
        rise_transition (delay_4x4_0p4) {
          index_1 ("0.01, 0.05, 0.2, 0.8");
          index_2 ("0.002, 0.02, 0.1, 0.4");
          values ( "0.01864, 0.09174, 0.409, 1.588", \
                   "0.0263, 0.103, 0.4267, 1.618", \
                   "0.0518, 0.135, 0.4704, 1.683", \
                   "0.1478, 0.2439, 0.6029, 1.858" );
        }
        cell_fall (delay_4x4_0p4) {
          index_1 ("0.01, 0.05, 0.2, 0.8");
          index_2 ("0.002, 0.02, 0.1, 0.4");
          values ( "0.01724, 0.05267, 0.1974, 0.7232", \
                   "0.0304, 0.07181, 0.2274, 0.7727", \
                   "0.0744, 0.1266, 0.3017, 0.8824", \
                   "0.2404, 0.3142, 0.5284, 1.18" );
        }
        fall_transition (delay_4x4_0p4) {
          index_1 ("0.01, 0.05, 0.2, 0.8");
          index_2 ("0.002, 0.02, 0.1, 0.4");
          values ( "0.01452, 0.07274, 0.3251, 1.263", \
                   "0.0207, 0.08191, 0.3397, 1.287", \
                   "0.0412, 0.1078, 0.3754, 1.341", \
                   "0.1182, 0.1956, 0.4827, 1.483" );
        }
        ocv_sigma_cell_rise (sigma_4x4_0p45) {
          sigma_type : early_and_late;
          index_1 ("0.006, 0.04, 0.15, 0.7");
          index_2 ("0.001, 0.012, 0.06, 0.45");
          values ( "0.001083, 0.002255, 0.006889, 0.04298", \
                   "0.00188, 0.003337, 0.00847, 0.04612", \
                   "0.004257, 0.006153, 0.01205, 0.05209", \
                   "0.01568, 0.01863, 0.02635, 0.07214" );
        }
        ocv_sigma_cell_fall (sigma_4x4_0p45) {
          sigma_type : early_and_late;
          index_1 ("0.006, 0.04, 0.15, 0.7");
          index_2 ("0.001, 0.012, 0.06, 0.45");
          values ( "0.0009442, 0.00192, 0.005782, 0.03586", \
                   "0.001653, 0.002868, 0.007145, 0.03852", \
                   "0.003781, 0.005361, 0.01027, 0.04365", \
                   "0.01404, 0.01649, 0.02292, 0.06108" );
        }
        ocv_sigma_rise_transition (sigma_4x4_0p45) {
          sigma_type : early_and_late;
          index_1 ("0.006, 0.04, 0.15, 0.7");
          index_2 ("0.001, 0.012, 0.06, 0.45");
          values ( "0.000729, 0.00217, 0.008139, 0.0556", \
                   "0.001146, 0.002778, 0.00908, 0.05758", \
                   "0.002365, 0.004289, 0.0111, 0.0612", \
                   "0.008149, 0.01077, 0.0188, 0.07272" );
        }
        ocv_sigma_fall_transition (sigma_4x4_0p45) {
          sigma_type : early_and_late;
          index_1 ("0.006, 0.04, 0.15, 0.7");
          index_2 ("0.001, 0.012, 0.06, 0.45");
          values ( "0.0005981, 0.001807, 0.006796, 0.04639", \
                   "0.0009738, 0.002354, 0.007642, 0.04817", \
                   "0.00207, 0.003714, 0.009458, 0.05143", \
                   "0.007276, 0.00955, 0.01639, 0.0618" );
        }
      }
    }
  }

  cell (sg13g2_nand3_1) {
    area : 9.072;
    pin (A) {
      direction : input;
      capacitance : 0.00226;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00231;
    }
    pin (C) {
      direction : input;
      capacitance : 0.00239;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B&C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_4x4_0p4) {
          index_1 ("0.01, 0.05, 0.2, 0.8");
          index_2 ("0.002, 0.02, 0.1, 0.4");
          values ( "0.05187, 0.1805, 0.7214, 2.709", \
                   "0.0725, 0.2154, 0.7824, 2.817", \
                   "0.137, 0.3059, 0.9197, 3.039", \
                   "0.371, 0.5918, 1.299, 3.589" );
        }
        rise_transition (delay_4x4_0p4) {
          index_1 ("0.01, 0.05, 0.2, 0.8");
          index_2 ("0.002, 0.02, 0.1, 0.4");
          values ( "0.04802, 0.2547, 1.15, 4.479", \
                   "0.061, 0.2785, 1.194, 4.557", \
                   "0.1, 0.3369, 1.287, 4.715", \
                   "0.238, 0.5138, 1.535, 5.089" );
        }
        cell_fall (delay_4x4_0p4) {
          index_1 ("0.01, 0.05, 0.2, 0.8");
          index_2 ("0.002, 0.02, 0.1, 0.4");
          values ( "0.08971, 0.2752, 1.061, 3.959", \
                   "0.114, 0.3174, 1.136, 4.092", \
                   "0.189, 0.4249, 1.302, 4.364", \
                   "0.459, 0.7597, 1.754, 5.029" );
        }
        fall_transition (delay_4x4_0p4) {
          index_1 ("0.01, 0.05, 0.2, 0.8");
          index_2 ("0.002, 0.02, 0.1, 0.4");
          values ( "0.07212, 0.3528, 1.572, 6.107", \
                   "0.087, 0.3808, 1.624, 6.202", \
                   "0.131, 0.4486, 1.735, 6.39", \
                   "0.285, 0.6501, 2.022, 6.833" );
        }
        ocv_sigma_cell_rise (sigma_4x4_0p45) {
          sigma_type : early;
          index_1 ("0.006, 0.04, 0.15, 0.7");
          index_2 ("0.001, 0.012, 0.06, 0.45");
          values ( "0.001361, 0.003022, 0.009951, 0.06521", \
                   "0.001846, 0.003698, 0.01096, 0.06726", \
                   "0.003285, 0.005429, 0.0132, 0.0711", \
                   "0.01017, 0.01301, 0.022, 0.08372" );
        }
        ocv_sigma_cell_rise (sigma_4x4_0p45) {
          sigma_type : late;
          index_1 ("0.006, 0.04, 0.15, 0.7");
          index_2 ("0.001, 0.012, 0.06, 0.45");
          values ( "0.002677, 0.006889, 0.02432, 0.1628", \
                   "0.003929, 0.008715, 0.02714, 0.1687", \
                   "0.007585, 0.01325, 0.03319, 0.1796", \
                   "0.02494, 0.0327, 0.0563, 0.2142" );
        }
        ocv_sigma_cell_fall (sigma_4x4_0p45) {
          sigma_type : early;
          index_1 ("0.006, 0.04, 0.15, 0.7");
          index_2 ("0.001, 0.012, 0.06, 0.45");
          values ( "0.002263, 0.004645, 0.01456, 0.09355", \
                   "0.00289, 0.005557, 0.01597, 0.09652", \
                   "0.004717, 0.007823, 0.019, 0.1019", \
                   "0.01339, 0.01755, 0.03055, 0.1192" );
        }
        ocv_sigma_cell_fall (sigma_4x4_0p45) {
          sigma_type : late;
          index_1 ("0.006, 0.04, 0.15, 0.7");
          index_2 ("0.001, 0.012, 0.06, 0.45");
          values ( "0.004906, 0.01089, 0.03573, 0.2334", \
                   "0.006406, 0.01315, 0.03932, 0.2411", \
                   "0.01073, 0.01864, 0.04684, 0.255", \
                   "0.03112, 0.04183, 0.0749, 0.2984" );
        }
        ocv_sigma_rise_transition (sigma_4x4_0p45) {
          sigma_type : early;
          index_1 ("0.006, 0.04, 0.15, 0.7");
          index_2 ("0.001, 0.012, 0.06, 0.45");
          values ( "0.001141, 0.004012, 0.01622, 0.1144", \
                   "0.001456, 0.004518, 0.01706, 0.1163", \
                   "0.002345, 0.005699, 0.01875, 0.1195", \
                   "0.006479, 0.01053, 0.0248, 0.1294" );
        }
        ocv_sigma_rise_transition (sigma_4x4_0p45) {
          sigma_type : late;
          index_1 ("0.006, 0.04, 0.15, 0.7");
          index_2 ("0.001, 0.012, 0.06, 0.45");
          values ( "0.002312, 0.009214, 0.03854, 0.2742", \
                   "0.003016, 0.0104, 0.04055, 0.2788", \
                   "0.004962, 0.01307, 0.04449, 0.2867", \
                   "0.01392, 0.02378, 0.05825, 0.3101" );
        }
        ocv_sigma_fall_transition (sigma_4x4_0p45) {
          sigma_type : early;
          index_1 ("0.006, 0.04, 0.15, 0.7");
          index_2 ("0.001, 0.012, 0.06, 0.45");
          values ( "0.001645, 0.005426, 0.02153, 0.1511", \
                   "0.002048, 0.006068, 0.02258, 0.1534", \
                   "0.003186, 0.007571, 0.02472, 0.1575", \
                   "0.008491, 0.01375, 0.03242, 0.17" );
        }
        ocv_sigma_fall_transition (sigma_4x4_0p45) {
          sigma_type : late;
          index_1 ("0.006, 0.04, 0.15, 0.7");
          index_2 ("0.001, 0.012, 0.06, 0.45");
          values ( "0.003567, 0.01273, 0.05176, 0.3657", \
                   "0.004479, 0.01421, 0.05424, 0.3713", \
                   "0.007035, 0.01765, 0.05919, 0.3811", \
                   "0.01889, 0.0316, 0.0768, 0.4102" );
        }
      }
    }
  }
}
