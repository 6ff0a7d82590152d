library (ughvsync_typ_3p30V_25C) {
  comment : "ug_dfrbp_1 and ug_hdr_x4 of views/lib/ughvsync_typ_3p30V_25C.lib, a case of tests/test_char_datasheet.py";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  operating_conditions (typ_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : typ_3p30V_25C;
  voltage_map (VDD, 3.3);
  voltage_map (VDDV, 3.3);
  voltage_map (VNW, 3.3);
  voltage_map (VSS, 0);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.4, 1, 2.5");
    index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.4, 1, 2.5");
    index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.15, 0.4, 1, 2.5");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.4, 2.5");
    index_2 ("0.05, 0.4, 2.5");
  }
  cell (ug_dfrbp_1) {
    area : 64.512;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.00291457;
    leakage_power () {
      when : "!CLK & !D & !RESET_B & !IQ";
      value : 0.0022895;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !IQ";
      value : 0.00257194;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !IQ";
      value : 0.00361372;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !IQ";
      value : 0.00235488;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !IQ";
      value : 0.00258776;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & IQ";
      value : 0.0033699;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & IQ";
      value : 0.00331954;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & IQ";
      value : 0.00318526;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & IQ";
      value : 0.0029386;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00478952;
      rise_capacitance : 0.00479021;
      fall_capacitance : 0.00478882;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.287458");
        }
        fall_constraint (scalar) {
          values ("0.451521");
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.111095, 0.112593, 0.125331, 0.165348, 0.276712");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.158326, 0.158894, 0.172558, 0.214316, 0.326241");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00404679;
      rise_capacitance : 0.00404839;
      fall_capacitance : 0.00404518;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.10007, 0.105385, 0.119022, 0.16093, 0.272791");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.170124, 0.173714, 0.189992, 0.23211, 0.34323");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ("0.263672, 0.263672, 0.0449219", \
"0.291016, 0.294141, 0.0503906", \
"0.919922, 0.919922, 0.689193");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ("0.386719, 0.500651, 1.02018", \
"0.313802, 0.427734, 0.928516", \
"0.450521, 0.545703, 1.04648");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ("-0.0117188, 0.00195312, 0.302734", \
"0.0566406, 0.0609375, 0.336719", \
"-0.0253906, -0.0304687, 0.238802");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ("-0.105469, -0.219401, -0.711589", \
"-0.105469, -0.219401, -0.708464", \
"-0.324219, -0.456901, -0.945964");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00561379;
      rise_capacitance : 0.00555394;
      fall_capacitance : 0.00567364;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.279646");
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("-0.0378323, -0.0372036, -0.0373191, -0.0373067, -0.0373047");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.0419241, 0.0419472, 0.0420224, 0.0420049, 0.0420099");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ("0.0234375, 0.0826823, 1.28581", \
"-0.0266927, 0.0263021, 1.18515", \
"0.13737, 0.15599, 1.39947");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ("0.181641, 0.13151, 0.13151", \
"0.231771, 0.184766, 0.166016", \
"0.14974, 0.0871094, 0.0292969");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.12;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.45018, 0.50922, 0.62159, 0.89079, 1.51229", \
"0.47287, 0.53189, 0.64424, 0.91344, 1.53493", \
"0.50027, 0.55927, 0.6716, 0.9408, 1.56227", \
"0.50192, 0.56065, 0.67339, 0.94237, 1.56376", \
"0.40127, 0.46024, 0.57263, 0.8417, 1.46295");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.18963, 0.26049, 0.4055, 0.77704, 1.65473", \
"0.18957, 0.26051, 0.4055, 0.77703, 1.65472", \
"0.18959, 0.26054, 0.40549, 0.77704, 1.65472", \
"0.18999, 0.2606, 0.40551, 0.77705, 1.65471", \
"0.18981, 0.26066, 0.40554, 0.77704, 1.65466");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.3063, 0.3369, 0.3909, 0.5099, 0.7666", \
"0.3296, 0.3603, 0.4142, 0.5333, 0.79", \
"0.3615, 0.3922, 0.446, 0.5652, 0.8218", \
"0.3691, 0.3998, 0.4537, 0.5728, 0.8296", \
"0.279, 0.3098, 0.3637, 0.483, 0.7398");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.0995, 0.1283, 0.1837, 0.3184, 0.6392", \
"0.0995, 0.1283, 0.1837, 0.3184, 0.6391", \
"0.1001, 0.1286, 0.1838, 0.3184, 0.6392", \
"0.1004, 0.1291, 0.1842, 0.3186, 0.6393", \
"0.1039, 0.1319, 0.186, 0.3197, 0.6398");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.3223, 0.359, 0.4162, 0.5331, 0.786", \
"0.3525, 0.389, 0.4463, 0.5632, 0.8161", \
"0.4434, 0.4797, 0.5369, 0.6538, 0.9065", \
"0.6267, 0.6659, 0.7256, 0.8439, 1.0966", \
"0.9909, 1.0333, 1.0964, 1.2154, 1.4671");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.1293, 0.1529, 0.197, 0.3178, 0.6354", \
"0.1295, 0.1529, 0.1972, 0.3177, 0.6354", \
"0.1321, 0.1552, 0.1987, 0.318, 0.6355", \
"0.1525, 0.1729, 0.2119, 0.3244, 0.637", \
"0.1868, 0.2028, 0.2336, 0.3338, 0.64");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.26595, 0.272432, 0.286826, 0.32543, 0.417068", \
"0.266982, 0.273445, 0.287839, 0.326512, 0.418118", \
"0.280603, 0.287082, 0.301552, 0.340219, 0.431811", \
"0.323248, 0.330204, 0.344759, 0.383205, 0.474721", \
"0.440316, 0.447126, 0.461959, 0.500286, 0.591706");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.231007, 0.233129, 0.23745, 0.249622, 0.280829", \
"0.232089, 0.234212, 0.238538, 0.250796, 0.281944", \
"0.244884, 0.247062, 0.25127, 0.263587, 0.294825", \
"0.287521, 0.288893, 0.293646, 0.305603, 0.337213", \
"0.406056, 0.407463, 0.4114, 0.423181, 0.454867");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.283476, 0.283742, 0.286347, 0.29855, 0.333377", \
"0.282921, 0.283264, 0.28596, 0.298213, 0.333231", \
"0.293625, 0.293271, 0.295808, 0.307427, 0.342319", \
"0.337978, 0.337135, 0.337414, 0.346889, 0.380069", \
"0.451567, 0.447905, 0.444587, 0.449954, 0.479907");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.12;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.3583, 0.4008, 0.4813, 0.6808, 1.1433", \
"0.3817, 0.4242, 0.5047, 0.7043, 1.1667", \
"0.4135, 0.4563, 0.5365, 0.7362, 1.1987", \
"0.4215, 0.4639, 0.5444, 0.744, 1.2064", \
"0.3319, 0.3744, 0.4546, 0.6541, 1.1165");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.047, 0.0957, 0.2051, 0.4849, 1.1396", \
"0.047, 0.0957, 0.205, 0.4849, 1.1396", \
"0.0472, 0.0961, 0.2051, 0.4849, 1.1396", \
"0.0467, 0.0954, 0.205, 0.4849, 1.1397", \
"0.0469, 0.0956, 0.205, 0.4849, 1.1396");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.44796, 0.48113, 0.527, 0.61505, 0.80057", \
"0.47053, 0.50378, 0.54963, 0.63768, 0.8232", \
"0.49778, 0.53112, 0.57694, 0.66499, 0.85052", \
"0.4998, 0.53265, 0.57854, 0.66651, 0.85201", \
"0.39853, 0.43202, 0.47776, 0.56581, 0.75134");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.04427, 0.06582, 0.10285, 0.19516, 0.42817", \
"0.04447, 0.06594, 0.10272, 0.19511, 0.42818", \
"0.04472, 0.06611, 0.10252, 0.19504, 0.42821", \
"0.04262, 0.06604, 0.10336, 0.19522, 0.42815", \
"0.0451, 0.06646, 0.10239, 0.19488, 0.42826");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.3783, 0.4207, 0.5003, 0.699, 1.1613", \
"0.4082, 0.4508, 0.5304, 0.7291, 1.1914", \
"0.4993, 0.5419, 0.6214, 0.82, 1.2823", \
"0.6858, 0.7287, 0.8078, 1.0058, 1.4678", \
"1.0545, 1.0979, 1.1767, 1.3738, 1.8352");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.0487, 0.097, 0.2054, 0.4849, 1.1396", \
"0.0486, 0.0976, 0.2055, 0.4849, 1.1395", \
"0.0481, 0.0975, 0.2055, 0.4849, 1.1396", \
"0.0503, 0.0986, 0.2055, 0.4849, 1.1397", \
"0.0519, 0.1, 0.2065, 0.485, 1.1396");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.22952, 0.229102, 0.229107, 0.228793, 0.225655", \
"0.230608, 0.230191, 0.230195, 0.230029, 0.226704", \
"0.243682, 0.243345, 0.243292, 0.243006, 0.239857", \
"0.285972, 0.284992, 0.284927, 0.284583, 0.281478", \
"0.404864, 0.40443, 0.40431, 0.403089, 0.40072");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.261591, 0.258709, 0.257155, 0.255873, 0.254515", \
"0.26265, 0.259693, 0.258095, 0.256842, 0.255473", \
"0.276305, 0.273321, 0.271762, 0.270511, 0.269167", \
"0.318974, 0.316563, 0.315029, 0.313675, 0.312347", \
"0.436365, 0.433665, 0.4321, 0.430771, 0.429469");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.282169, 0.280896, 0.280932, 0.281945, 0.283478", \
"0.281738, 0.280753, 0.280301, 0.281414, 0.282851", \
"0.292711, 0.29124, 0.291034, 0.29189, 0.293347", \
"0.33749, 0.336577, 0.335588, 0.335906, 0.337097", \
"0.451577, 0.449625, 0.448306, 0.447781, 0.448425");
        }
      }
    }
  }
  cell (ug_hdr_x4) {
    area : 28.224;
    switch_cell_type : coarse_grain;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
      direction : input;
    }
    pg_pin (VDDV) {
      voltage_name : VDDV;
      pg_type : internal_power;
      direction : output;
      switch_function : "SLEEP";
      pg_function : "VDD";
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
      direction : input;
    }
    cell_leakage_power : 0.000587478;
    leakage_power () {
      when : "!SLEEP";
      value : 0.000579746;
    }
    leakage_power () {
      when : "SLEEP";
      value : 0.00059521;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00316386;
      rise_capacitance : 0.00315794;
      fall_capacitance : 0.00316979;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      switch_pin : true;
    }
    pin (SLEEPOUT) {
      direction : output;
      function : "SLEEP";
      max_capacitance : 0.12;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "SLEEP";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.23948, 0.34289, 0.54647, 1.05106, 2.22485", \
"0.24356, 0.34686, 0.55087, 1.05632, 2.23081", \
"0.2255, 0.32826, 0.53183, 1.03748, 2.21266", \
"0.14441, 0.24675, 0.44983, 0.95494, 2.12994", \
"-0.12161, -0.01832, 0.18745, 0.69653, 1.87184");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.24093, 0.38371, 0.66813, 1.37783, 3.03259", \
"0.24096, 0.38371, 0.66813, 1.37782, 3.03259", \
"0.24253, 0.38484, 0.66869, 1.37782, 3.03259", \
"0.24659, 0.38892, 0.67195, 1.3792, 3.03267", \
"0.25613, 0.4007, 0.68679, 1.39182, 3.03699");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.15581, 0.18516, 0.23697, 0.3587, 0.6395", \
"0.19573, 0.2251, 0.27692, 0.3987, 0.6795", \
"0.28972, 0.32056, 0.37341, 0.4953, 0.7759", \
"0.48558, 0.51911, 0.5743, 0.6977, 0.979", \
"0.925, 0.9651, 1.0289, 1.1605, 1.4448");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.07633, 0.10381, 0.16195, 0.3163, 0.6873", \
"0.07694, 0.10417, 0.16208, 0.3164, 0.6873", \
"0.08509, 0.11043, 0.1657, 0.3172, 0.6873", \
"0.09928, 0.1224, 0.1742, 0.3217, 0.6889", \
"0.1308, 0.1531, 0.2016, 0.3396, 0.6959");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.0204869, 0.0212332, 0.021909, 0.0224416, 0.0227205", \
"0.0223117, 0.0230033, 0.0238144, 0.0246279, 0.0251361", \
"0.0324259, 0.0327987, 0.033428, 0.0343266, 0.0350757", \
"0.0627578, 0.0625591, 0.0625746, 0.0630135, 0.0637131", \
"0.144169, 0.143158, 0.142048, 0.141118, 0.140917");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.121802, 0.121743, 0.121678, 0.121627, 0.121594", \
"0.124947, 0.124854, 0.124807, 0.124746, 0.124712", \
"0.136912, 0.136556, 0.136293, 0.136082, 0.135943", \
"0.168024, 0.167127, 0.166424, 0.16584, 0.165463", \
"0.249809, 0.247751, 0.245915, 0.244268, 0.243173");
        }
      }
    }
  }
}
