library (ughvsync_slow_3p00V_125C) {
  comment : "ug_dfrbp_1 and ug_hdr_x4 of views/lib/ughvsync_slow_3p00V_125C.lib, a case of tests/test_char_datasheet.py";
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
  nom_temperature : 125;
  nom_voltage : 3;
  operating_conditions (slow_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : slow_3p00V_125C;
  voltage_map (VDD, 3);
  voltage_map (VDDV, 3);
  voltage_map (VNW, 3);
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
    cell_leakage_power : 0.359992;
    leakage_power () {
      when : "!CLK & !D & !RESET_B & !IQ";
      value : 0.273312;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & !IQ";
      value : 0.296362;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & !IQ";
      value : 0.396636;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & !IQ";
      value : 0.284952;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & !IQ";
      value : 0.329636;
    }
    leakage_power () {
      when : "!CLK & !D & RESET_B & IQ";
      value : 0.457498;
    }
    leakage_power () {
      when : "!CLK & D & RESET_B & IQ";
      value : 0.45063;
    }
    leakage_power () {
      when : "CLK & !D & RESET_B & IQ";
      value : 0.370256;
    }
    leakage_power () {
      when : "CLK & D & RESET_B & IQ";
      value : 0.380648;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00465208;
      rise_capacitance : 0.0046554;
      fall_capacitance : 0.00464877;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.428083");
        }
        fall_constraint (scalar) {
          values ("0.732771");
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.091514, 0.0914787, 0.0950389, 0.110708, 0.15924");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.128783, 0.127316, 0.130967, 0.148314, 0.197158");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.00390455;
      rise_capacitance : 0.0039066;
      fall_capacitance : 0.0039025;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.0812419, 0.0825593, 0.0877623, 0.105205, 0.154889");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.137372, 0.138021, 0.144143, 0.162222, 0.211586");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ("0.427734, 0.455078, 0.345703", \
"0.391276, 0.421745, 0.284245", \
"0.938151, 0.94362, 0.80612");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ("0.626953, 0.740885, 1.23307", \
"0.53125, 0.645182, 1.12174", \
"0.476562, 0.571745, 1.04831");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ("-0.0292969, -0.0520833, 0.139323", \
"0.0709635, 0.0450521, 0.211458", \
"0.152995, 0.0989583, 0.252344");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ("-0.169922, -0.283854, -0.748698", \
"-0.142578, -0.25651, -0.721354", \
"-0.279297, -0.393229, -0.851562");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0055357;
      rise_capacitance : 0.00547533;
      fall_capacitance : 0.00559607;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (scalar) {
          values ("0.428083");
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("-0.0300113, -0.0295718, -0.0296165, -0.0296155, -0.0296139");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          values ("0.0336963, 0.033694, 0.0337642, 0.0337425, 0.0337411");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ("0.0527344, 0.0983073, 1.30143", \
"-0.0292969, 0.010026, 1.15766", \
"-0.0292969, -0.00247396, 1.08006");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 2.5");
          index_2 ("0.05, 0.4, 2.5");
          values ("0.28125, 0.212891, 0.0761719", \
"0.358724, 0.290365, 0.144271", \
"0.413411, 0.338802, 0.160156");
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
          values ("0.68551, 0.77793, 0.95564, 1.38428, 2.36572", \
"0.71316, 0.80579, 0.98351, 1.41216, 2.39355", \
"0.76566, 0.85818, 1.03602, 1.4647, 2.44604", \
"0.81528, 0.9079, 1.08574, 1.51438, 2.49574", \
"0.81129, 0.90377, 1.0818, 1.51036, 2.49152");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.29236, 0.40531, 0.63635, 1.22865, 2.62714", \
"0.2923, 0.40524, 0.63636, 1.22869, 2.62717", \
"0.29245, 0.40514, 0.6364, 1.22869, 2.62718", \
"0.29236, 0.40527, 0.63634, 1.22864, 2.62715", \
"0.29244, 0.4052, 0.63644, 1.22871, 2.62712");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.4615, 0.5077, 0.5882, 0.763, 1.1334", \
"0.4897, 0.536, 0.6164, 0.7913, 1.1617", \
"0.5468, 0.5931, 0.6734, 0.8484, 1.2186", \
"0.6041, 0.6503, 0.7308, 0.9057, 1.2761", \
"0.6118, 0.6581, 0.7384, 0.9136, 1.2841");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.1482, 0.192, 0.2744, 0.4714, 0.9372", \
"0.1483, 0.1919, 0.2745, 0.4715, 0.9371", \
"0.1483, 0.192, 0.2743, 0.4714, 0.9371", \
"0.149, 0.1924, 0.2747, 0.4717, 0.9372", \
"0.1515, 0.1945, 0.276, 0.4723, 0.9376");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.5165, 0.5706, 0.6543, 0.8248, 1.188", \
"0.5415, 0.5956, 0.6794, 0.8499, 1.213", \
"0.6259, 0.6798, 0.7636, 0.9342, 1.2974", \
"0.8242, 0.8803, 0.9652, 1.136, 1.4989", \
"1.196, 1.2577, 1.3474, 1.521, 1.8852");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.1952, 0.2276, 0.2911, 0.4676, 0.9292", \
"0.1951, 0.2276, 0.2911, 0.4675, 0.9292", \
"0.1955, 0.2278, 0.2911, 0.4675, 0.9291", \
"0.2139, 0.2427, 0.3005, 0.4705, 0.9297", \
"0.2527, 0.2775, 0.3263, 0.4829, 0.9355");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.213652, 0.218649, 0.229454, 0.258056, 0.325842", \
"0.212927, 0.21797, 0.228745, 0.257389, 0.32516", \
"0.216601, 0.221648, 0.232441, 0.26104, 0.328802", \
"0.233596, 0.23869, 0.249548, 0.278159, 0.345909", \
"0.285135, 0.290191, 0.30104, 0.329585, 0.397274");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.183944, 0.184681, 0.18662, 0.191693, 0.204179", \
"0.183232, 0.183956, 0.185915, 0.19111, 0.203587", \
"0.186432, 0.187148, 0.188859, 0.194083, 0.206785", \
"0.201972, 0.202665, 0.204406, 0.20983, 0.222758", \
"0.251426, 0.251968, 0.253803, 0.259086, 0.272578");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.22766, 0.227747, 0.229588, 0.237215, 0.260128", \
"0.226066, 0.226322, 0.228002, 0.235824, 0.258712", \
"0.22734, 0.227387, 0.229211, 0.236909, 0.259899", \
"0.24466, 0.24389, 0.244781, 0.251614, 0.273996", \
"0.297107, 0.294889, 0.293914, 0.298672, 0.319605");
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
          values ("0.5396, 0.607, 0.7339, 1.0471, 1.7724", \
"0.5678, 0.6353, 0.7621, 1.0754, 1.8007", \
"0.6248, 0.6925, 0.8192, 1.1325, 1.8577", \
"0.6824, 0.7499, 0.8767, 1.1899, 1.9152", \
"0.6905, 0.7581, 0.8846, 1.1979, 1.9231");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.0708, 0.151, 0.3248, 0.7678, 1.804", \
"0.0703, 0.1513, 0.3248, 0.7677, 1.8041", \
"0.0702, 0.1512, 0.3245, 0.7678, 1.804", \
"0.0706, 0.1509, 0.3246, 0.7678, 1.804", \
"0.0702, 0.1513, 0.3247, 0.7678, 1.804");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.6934, 0.74256, 0.81004, 0.93806, 1.20374", \
"0.72102, 0.77041, 0.83786, 0.96586, 1.23154", \
"0.77332, 0.82297, 0.89025, 1.01828, 1.28395", \
"0.82314, 0.87243, 0.93992, 1.06795, 1.33364", \
"0.8188, 0.86844, 0.93574, 1.06377, 1.32946");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.06425, 0.09738, 0.15269, 0.28812, 0.6264", \
"0.06396, 0.09708, 0.15271, 0.28803, 0.62634", \
"0.06306, 0.09793, 0.15264, 0.28811, 0.62633", \
"0.06327, 0.09758, 0.15282, 0.28815, 0.6264", \
"0.06248, 0.09813, 0.15287, 0.28808, 0.62635");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.5992, 0.6664, 0.7919, 1.1041, 1.8292", \
"0.6242, 0.6915, 0.817, 1.1291, 1.8543", \
"0.7087, 0.776, 0.9014, 1.2136, 1.9387", \
"0.9095, 0.9767, 1.1017, 1.4134, 2.1384", \
"1.2861, 1.3543, 1.4788, 1.7895, 2.514");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.074, 0.1528, 0.3252, 0.7678, 1.8039", \
"0.0741, 0.1528, 0.3252, 0.7677, 1.804", \
"0.0738, 0.1528, 0.3252, 0.7677, 1.804", \
"0.075, 0.1535, 0.3254, 0.7678, 1.8039", \
"0.0771, 0.156, 0.3262, 0.7679, 1.804");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.183156, 0.182319, 0.181291, 0.178083, 0.168432", \
"0.182511, 0.181677, 0.180644, 0.177518, 0.167808", \
"0.185517, 0.184567, 0.183519, 0.180345, 0.170688", \
"0.201201, 0.200338, 0.199284, 0.196086, 0.186492", \
"0.250728, 0.24974, 0.24865, 0.245424, 0.235947");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.210571, 0.208852, 0.207943, 0.207071, 0.20588", \
"0.209894, 0.208164, 0.20726, 0.206393, 0.205204", \
"0.213594, 0.211842, 0.2109, 0.210033, 0.208854", \
"0.230571, 0.228897, 0.227961, 0.227087, 0.225899", \
"0.282102, 0.280341, 0.279392, 0.278524, 0.27734");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.227244, 0.226692, 0.226861, 0.227859, 0.229114", \
"0.225664, 0.225257, 0.225219, 0.22634, 0.227529", \
"0.226971, 0.226409, 0.226511, 0.227484, 0.228728", \
"0.244592, 0.243822, 0.243671, 0.244375, 0.245516", \
"0.29722, 0.296165, 0.295589, 0.29586, 0.296815");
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
    cell_leakage_power : 0.0547121;
    leakage_power () {
      when : "!SLEEP";
      value : 0.0547064;
    }
    leakage_power () {
      when : "SLEEP";
      value : 0.0547178;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00303902;
      rise_capacitance : 0.00303652;
      fall_capacitance : 0.00304153;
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
          values ("0.36925, 0.53492, 0.86156, 1.67272, 3.56151", \
"0.38394, 0.55009, 0.87779, 1.69023, 3.57984", \
"0.38666, 0.55216, 0.88003, 1.69353, 3.58427", \
"0.34329, 0.50796, 0.83534, 1.64857, 3.54007", \
"0.15725, 0.32279, 0.65131, 1.46488, 3.35605");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.38124, 0.6134, 1.07639, 2.23237, 4.92846", \
"0.38123, 0.61339, 1.07638, 2.23236, 4.92846", \
"0.38239, 0.61398, 1.07639, 2.23237, 4.92846", \
"0.38524, 0.61682, 1.07836, 2.23289, 4.92846", \
"0.39549, 0.62793, 1.08907, 2.23858, 4.92962");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.23659, 0.28025, 0.35602, 0.5311, 0.9318", \
"0.27115, 0.31481, 0.39058, 0.5656, 0.9663", \
"0.3677, 0.41201, 0.48811, 0.6632, 1.0639", \
"0.55983, 0.60771, 0.6872, 0.865, 1.2658", \
"0.9794, 1.0345, 1.1215, 1.3042, 1.7072");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.11344, 0.15398, 0.23858, 0.4623, 1.0019", \
"0.11361, 0.15405, 0.2386, 0.4623, 1.0019", \
"0.11956, 0.15775, 0.2403, 0.4628, 1.002", \
"0.13579, 0.1718, 0.251, 0.4681, 1.0032", \
"0.1686, 0.2019, 0.2744, 0.4805, 1.0091");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.0172374, 0.0177398, 0.018131, 0.0183954, 0.0185166", \
"0.0171266, 0.0177107, 0.0182897, 0.0187779, 0.0190434", \
"0.0204149, 0.0208934, 0.021506, 0.0221858, 0.0226506", \
"0.0327425, 0.0329111, 0.0332818, 0.0339068, 0.0345131", \
"0.0681945, 0.0678552, 0.0676347, 0.0677196, 0.0681226");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
          values ("0.0974103, 0.0973963, 0.0973688, 0.0971101, 0.0952618", \
"0.0977944, 0.0977937, 0.0977912, 0.0975546, 0.0957546", \
"0.102474, 0.102366, 0.102289, 0.10204, 0.100331", \
"0.115787, 0.115426, 0.115169, 0.114853, 0.113355", \
"0.151593, 0.150661, 0.149921, 0.149286, 0.148093");
        }
      }
    }
  }
}
