library (headers_slow) {
  comment : "ug_dfrbp_1 of ughvsync_slow_3p00V_125C cut down by hand to the figures pgctl.headers reads";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3;
  operating_conditions (slow_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : slow_3p00V_125C;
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
  cell (ug_tap) {
    area : 4.032;
  }
  cell (ug_dfrbp_1) {
    area : 64.512;
    cell_leakage_power : 0.359992;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.00465208;
      clock : true;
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
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0055357;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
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
    }
  }
}
