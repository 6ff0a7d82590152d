/* case of tests/test_char_verilog.py: entry [i][j] of each table is its own base + 0.01 i + 0.001 j */
library (verilog_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  nom_voltage : 3.3;
  nom_temperature : 25;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.4, 1.0, 2.5");
    index_2 ("0.002, 0.008, 0.02, 0.05, 0.12");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.4, 2.5");
    index_2 ("0.05, 0.4, 2.5");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.05, 0.4, 2.5");
  }
  cell (ug_dfrbp_1) {
    area : 64.512;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VNW) { voltage_name : VNW; pg_type : nwell; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.4150, 0.4250, 0.4350");
        }
        fall_constraint (width_3) {
          values ("0.5150, 0.5250, 0.5350");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.1500, 0.1510, 0.1520", \
                  "0.1600, 0.1610, 0.1620", \
                  "0.1700, 0.1710, 0.1720");
        }
        fall_constraint (constraint_3x3) {
          values ("0.2000, 0.2010, 0.2020", \
                  "0.2100, 0.2110, 0.2120", \
                  "0.2200, 0.2210, 0.2220");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.0500, -0.0490, -0.0480", \
                  "-0.0400, -0.0390, -0.0380", \
                  "-0.0300, -0.0290, -0.0280");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.0800, -0.0790, -0.0780", \
                  "-0.0700, -0.0690, -0.0680", \
                  "-0.0600, -0.0590, -0.0580");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
      min_pulse_width_low : 0.345;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ("0.1200, 0.1210, 0.1220", \
                  "0.1300, 0.1310, 0.1320", \
                  "0.1400, 0.1410, 0.1420");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("0.0900, 0.0910, 0.0920", \
                  "0.1000, 0.1010, 0.1020", \
                  "0.1100, 0.1110, 0.1120");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.3000, 0.3010, 0.3020, 0.3030, 0.3040", \
                  "0.3100, 0.3110, 0.3120, 0.3130, 0.3140", \
                  "0.3200, 0.3210, 0.3220, 0.3230, 0.3240", \
                  "0.3300, 0.3310, 0.3320, 0.3330, 0.3340", \
                  "0.3400, 0.3410, 0.3420, 0.3430, 0.3440");
        }
        cell_fall (delay_5x5) {
          values ("0.4000, 0.4010, 0.4020, 0.4030, 0.4040", \
                  "0.4100, 0.4110, 0.4120, 0.4130, 0.4140", \
                  "0.4200, 0.4210, 0.4220, 0.4230, 0.4240", \
                  "0.4300, 0.4310, 0.4320, 0.4330, 0.4340", \
                  "0.4400, 0.4410, 0.4420, 0.4430, 0.4440");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_5x5) {
          values ("0.7000, 0.7010, 0.7020, 0.7030, 0.7040", \
                  "0.7100, 0.7110, 0.7120, 0.7130, 0.7140", \
                  "0.7200, 0.7210, 0.7220, 0.7230, 0.7240", \
                  "0.7300, 0.7310, 0.7320, 0.7330, 0.7340", \
                  "0.7400, 0.7410, 0.7420, 0.7430, 0.7440");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ("0.5000, 0.5010, 0.5020, 0.5030, 0.5040", \
                  "0.5100, 0.5110, 0.5120, 0.5130, 0.5140", \
                  "0.5200, 0.5210, 0.5220, 0.5230, 0.5240", \
                  "0.5300, 0.5310, 0.5320, 0.5330, 0.5340", \
                  "0.5400, 0.5410, 0.5420, 0.5430, 0.5440");
        }
        cell_fall (delay_5x5) {
          values ("0.6000, 0.6010, 0.6020, 0.6030, 0.6040", \
                  "0.6100, 0.6110, 0.6120, 0.6130, 0.6140", \
                  "0.6200, 0.6210, 0.6220, 0.6230, 0.6240", \
                  "0.6300, 0.6310, 0.6320, 0.6330, 0.6340", \
                  "0.6400, 0.6410, 0.6420, 0.6430, 0.6440");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          values ("0.8000, 0.8010, 0.8020, 0.8030, 0.8040", \
                  "0.8100, 0.8110, 0.8120, 0.8130, 0.8140", \
                  "0.8200, 0.8210, 0.8220, 0.8230, 0.8240", \
                  "0.8300, 0.8310, 0.8320, 0.8330, 0.8340", \
                  "0.8400, 0.8410, 0.8420, 0.8430, 0.8440");
        }
      }
    }
  }
  cell (ug_hdr_x4) {
    area : 28.224;
    pin (SLEEP) {
      direction : input;
      capacitance : 0.004;
    }
    pin (SLEEPOUT) {
      direction : output;
      function : "SLEEP";
      timing () {
        related_pin : "SLEEP";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ("0.9000, 0.9010, 0.9020, 0.9030, 0.9040", \
                  "0.9100, 0.9110, 0.9120, 0.9130, 0.9140", \
                  "0.9200, 0.9210, 0.9220, 0.9230, 0.9240", \
                  "0.9300, 0.9310, 0.9320, 0.9330, 0.9340", \
                  "0.9400, 0.9410, 0.9420, 0.9430, 0.9440");
        }
        cell_fall (delay_5x5) {
          values ("1.1000, 1.1010, 1.1020, 1.1030, 1.1040", \
                  "1.1100, 1.1110, 1.1120, 1.1130, 1.1140", \
                  "1.1200, 1.1210, 1.1220, 1.1230, 1.1240", \
                  "1.1300, 1.1310, 1.1320, 1.1330, 1.1340", \
                  "1.1400, 1.1410, 1.1420, 1.1430, 1.1440");
        }
      }
    }
  }
}
