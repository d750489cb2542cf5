/* Project flip-flop whose energies equal those of kit_flop.lib in its accounting */
library (project_flop) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  power_lut_template (POWER_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1");
    index_2 ("0.001, 0.1, 0.3");
  }
  power_lut_template (passive_POWER_3x1) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.2, 1");
  }
  cell (flop) {
    area : 50;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (passive_POWER_3x1) {
          values ("0.011,0.0107,0.012");
        }
        fall_power (passive_POWER_3x1) {
          values ("0.021,0.0204,0.022");
        }
      }
      internal_power () {
        when : "D&RESET_B&!Q";
        fall_power (passive_POWER_3x1) {
          values ("0.0207,0.0203,0.0215");
        }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_POWER_3x1) {
          values ("0.004,0.006,0.010");
        }
        fall_power (passive_POWER_3x1) {
          values ("0.003,0.005,0.009");
        }
      }
      internal_power () {
        when : "CLK&!RESET_B";
        rise_power (passive_POWER_3x1) {
          values ("0.002,0.004,0.006");
        }
        fall_power (passive_POWER_3x1) {
          values ("0.001,0.003,0.005");
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_POWER_3x1) {
          values ("0.005,0.0045,0.006");
        }
        fall_power (passive_POWER_3x1) {
          values ("0.0048,0.0044,0.0058");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_3x3) {
          values ("0.014,0.0145,0.016", \
                  "0.015,0.015,0.015", \
                  "0.019,0.0185,0.017");
        }
        fall_power (POWER_3x3) {
          values ("0.013,0.013,0.013", \
                  "0.0135,0.0135,0.0135", \
                  "0.0155,0.0155,0.0155");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK";
        fall_power (POWER_3x3) {
          values ("0.011,0.011,0.011", \
                  "0.0115,0.0115,0.0115", \
                  "0.013,0.013,0.013");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK";
        fall_power (POWER_3x3) {
          values ("0.009,0.009,0.009", \
                  "0.0095,0.0095,0.0095", \
                  "0.011,0.011,0.011");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_3x3) {
          values ("0.0125,0.0125,0.0125", \
                  "0.013,0.013,0.013", \
                  "0.015,0.015,0.015");
        }
        fall_power (POWER_3x3) {
          values ("0.0135,0.0135,0.0135", \
                  "0.0145,0.0145,0.0145", \
                  "0.0165,0.0165,0.0165");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "!CLK";
        rise_power (POWER_3x3) {
          values ("0.011,0.011,0.011", \
                  "0.0115,0.0115,0.0115", \
                  "0.013,0.013,0.013");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "CLK";
        rise_power (POWER_3x3) {
          values ("0.009,0.009,0.009", \
                  "0.0095,0.0095,0.0095", \
                  "0.011,0.011,0.011");
        }
      }
    }
  }
}
