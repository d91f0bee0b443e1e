/* shade33_dlat_1.lib : a latch written by the project for tests/test_verilog.py
   The numbers are made up for the test, and no two entries are alike, so a
   model value taken from the wrong table or the wrong point tells itself apart. */
library (shade33_latch_test) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (shade33_7x7) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2.5") ;
    index_2 ("0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2") ;
  }
  lu_table_template (shade33_constraint_3x3) {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("0.1, 0.5, 2.5") ;
    index_2 ("0.1, 0.5, 2.5") ;
  }
  lu_table_template (shade33_width_3) {
    variable_1 : constrained_pin_transition ;
    index_1 ("0.1, 0.5, 2.5") ;
  }
  cell (shade33_dlat_1) {
    area : 31.0464 ;
    cell_leakage_power : 0.0412 ;
    leakage_power () {
      value : 0.0381 ;
      when : "!D&!GATE&!Q" ;
    }
    leakage_power () {
      value : 0.0398 ;
      when : "!D&!GATE&Q" ;
    }
    leakage_power () {
      value : 0.0415 ;
      when : "!D&GATE&!Q" ;
    }
    leakage_power () {
      value : 0.0432 ;
      when : "D&!GATE&!Q" ;
    }
    leakage_power () {
      value : 0.0449 ;
      when : "D&!GATE&Q" ;
    }
    leakage_power () {
      value : 0.0466 ;
      when : "D&GATE&Q" ;
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      max_capacitance : 0.2 ;
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (shade33_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2.5");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.247550, 0.257087, 0.268974, 0.292611, 0.363248, 0.480885, 0.716022", \
            "0.254809, 0.264346, 0.276233, 0.299870, 0.370507, 0.488144, 0.723281", \
            "0.266268, 0.275805, 0.287692, 0.311329, 0.381966, 0.499603, 0.734740", \
            "0.288227, 0.297764, 0.309651, 0.333288, 0.403925, 0.521562, 0.756699", \
            "0.352186, 0.361723, 0.373610, 0.397247, 0.467884, 0.585521, 0.820658", \
            "0.458145, 0.467682, 0.479569, 0.503206, 0.573843, 0.691480, 0.926617", \
            "0.774104, 0.783641, 0.795528, 0.819165, 0.889802, 1.007439, 1.242576" \
          );
        }
        rise_transition (shade33_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2.5");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.109000, 0.125537, 0.146174, 0.187311, 0.310448, 0.515585, 0.925722", \
            "0.124359, 0.140896, 0.161533, 0.202670, 0.325807, 0.530944, 0.941081", \
            "0.149318, 0.165855, 0.186492, 0.227629, 0.350766, 0.555903, 0.966040", \
            "0.198277, 0.214814, 0.235451, 0.276588, 0.399725, 0.604862, 1.014999", \
            "0.343236, 0.359773, 0.380410, 0.421547, 0.544684, 0.749821, 1.159958", \
            "0.584195, 0.600732, 0.621369, 0.662506, 0.785643, 0.990780, 1.400917", \
            "1.305154, 1.321691, 1.342328, 1.383465, 1.506602, 1.711739, 2.121876" \
          );
        }
        cell_fall (shade33_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2.5");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.203850, 0.211787, 0.221674, 0.241311, 0.299948, 0.397585, 0.592722", \
            "0.209909, 0.217846, 0.227733, 0.247370, 0.306007, 0.403644, 0.598781", \
            "0.219368, 0.227305, 0.237192, 0.256829, 0.315466, 0.413103, 0.608240", \
            "0.237327, 0.245264, 0.255151, 0.274788, 0.333425, 0.431062, 0.626199", \
            "0.289286, 0.297223, 0.307110, 0.326747, 0.385384, 0.483021, 0.678158", \
            "0.375245, 0.383182, 0.393069, 0.412706, 0.471343, 0.568980, 0.764117", \
            "0.631204, 0.639141, 0.649028, 0.668665, 0.727302, 0.824939, 1.020076" \
          );
        }
        fall_transition (shade33_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2.5");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.083100, 0.096037, 0.112174, 0.144311, 0.240448, 0.400585, 0.720722", \
            "0.096359, 0.109296, 0.125433, 0.157570, 0.253707, 0.413844, 0.733981", \
            "0.117818, 0.130755, 0.146892, 0.179029, 0.275166, 0.435303, 0.755440", \
            "0.159777, 0.172714, 0.188851, 0.220988, 0.317125, 0.477262, 0.797399", \
            "0.283736, 0.296673, 0.312810, 0.344947, 0.441084, 0.601221, 0.921358", \
            "0.489695, 0.502632, 0.518769, 0.550906, 0.647043, 0.807180, 1.127317", \
            "1.105654, 1.118591, 1.134728, 1.166865, 1.263002, 1.423139, 1.743276" \
          );
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise (shade33_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2.5");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.319000, 0.328337, 0.339974, 0.363111, 0.432248, 0.547385, 0.777522", \
            "0.325659, 0.334996, 0.346633, 0.369770, 0.438907, 0.554044, 0.784181", \
            "0.336118, 0.345455, 0.357092, 0.380229, 0.449366, 0.564503, 0.794640", \
            "0.356077, 0.365414, 0.377051, 0.400188, 0.469325, 0.584462, 0.814599", \
            "0.414036, 0.423373, 0.435010, 0.458147, 0.527284, 0.642421, 0.872558", \
            "0.509995, 0.519332, 0.530969, 0.554106, 0.623243, 0.738380, 0.968517", \
            "0.795954, 0.805291, 0.816928, 0.840065, 0.909202, 1.024339, 1.254476" \
          );
        }
        rise_transition (shade33_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2.5");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.111550, 0.127887, 0.148274, 0.188911, 0.310548, 0.513185, 0.918322", \
            "0.126609, 0.142946, 0.163333, 0.203970, 0.325607, 0.528244, 0.933381", \
            "0.151068, 0.167405, 0.187792, 0.228429, 0.350066, 0.552703, 0.957840", \
            "0.199027, 0.215364, 0.235751, 0.276388, 0.398025, 0.600662, 1.005799", \
            "0.340986, 0.357323, 0.377710, 0.418347, 0.539984, 0.742621, 1.147758", \
            "0.576945, 0.593282, 0.613669, 0.654306, 0.775943, 0.978580, 1.383717", \
            "1.282904, 1.299241, 1.319628, 1.360265, 1.481902, 1.684539, 2.089676" \
          );
        }
        cell_fall (shade33_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2.5");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.270400, 0.278137, 0.287774, 0.306911, 0.364048, 0.459185, 0.649322", \
            "0.276159, 0.283896, 0.293533, 0.312670, 0.369807, 0.464944, 0.655081", \
            "0.285118, 0.292855, 0.302492, 0.321629, 0.378766, 0.473903, 0.664040", \
            "0.302077, 0.309814, 0.319451, 0.338588, 0.395725, 0.490862, 0.680999", \
            "0.351036, 0.358773, 0.368410, 0.387547, 0.444684, 0.539821, 0.729958", \
            "0.431995, 0.439732, 0.449369, 0.468506, 0.525643, 0.620780, 0.810917", \
            "0.672954, 0.680691, 0.690328, 0.709465, 0.766602, 0.861739, 1.051876" \
          );
        }
        fall_transition (shade33_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5, 1, 2.5");
          index_2 ("0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.085650, 0.098387, 0.114274, 0.145911, 0.240548, 0.398185, 0.713322", \
            "0.098609, 0.111346, 0.127233, 0.158870, 0.253507, 0.411144, 0.726281", \
            "0.119568, 0.132305, 0.148192, 0.179829, 0.274466, 0.432103, 0.747240", \
            "0.160527, 0.173264, 0.189151, 0.220788, 0.315425, 0.473062, 0.788199", \
            "0.281486, 0.294223, 0.310110, 0.341747, 0.436384, 0.594021, 0.909158", \
            "0.482445, 0.495182, 0.511069, 0.542706, 0.637343, 0.794980, 1.110117", \
            "1.083404, 1.096141, 1.112028, 1.143665, 1.238302, 1.395939, 1.711076" \
          );
        }
      }
    }
    pin (D) {
      direction : input ;
      capacitance : 0.00231 ;
      timing () {
        related_pin : "GATE" ;
        timing_type : setup_falling ;
        rise_constraint (shade33_constraint_3x3) {
          index_1 ("0.1, 0.5, 2.5");
          index_2 ("0.1, 0.5, 2.5");
          values ( \
            "0.126300, 0.184100, 0.352700", \
            "0.239200, 0.296800, 0.465500", \
            "0.682400, 0.740900, 0.909300" \
          );
        }
        fall_constraint (shade33_constraint_3x3) {
          index_1 ("0.1, 0.5, 2.5");
          index_2 ("0.1, 0.5, 2.5");
          values ( \
            "0.154700, 0.212600, 0.381400", \
            "0.270300, 0.327900, 0.496100", \
            "0.731800, 0.789200, 0.957700" \
          );
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : hold_falling ;
        rise_constraint (shade33_constraint_3x3) {
          index_1 ("0.1, 0.5, 2.5");
          index_2 ("0.1, 0.5, 2.5");
          values ( \
            "-0.041200, -0.098100, -0.266400", \
            "-0.016700, -0.073800, -0.241900", \
            "0.053600, -0.002800, -0.170600" \
          );
        }
        fall_constraint (shade33_constraint_3x3) {
          index_1 ("0.1, 0.5, 2.5");
          index_2 ("0.1, 0.5, 2.5");
          values ( \
            "-0.029300, -0.086400, -0.254700", \
            "-0.004900, -0.062200, -0.230100", \
            "0.065800, 0.008700, -0.159300" \
          );
        }
      }
    }
    pin (GATE) {
      direction : input ;
      clock : true ;
      capacitance : 0.00244 ;
      timing () {
        related_pin : "GATE" ;
        timing_type : min_pulse_width ;
        rise_constraint (shade33_width_3) {
          index_1 ("0.1, 0.5, 2.5");
          values ( \
            "0.384700, 0.451900, 0.872300" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      data_in : "D" ;
      enable : "GATE" ;
    }
  }
}
