/* flop.lib whose CLK group when D&RESET_B&Q gives no rise_power */
library (hidden_flop_missing_table) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
  }
  cell (flop) {
    area : 20;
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
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0092, 0.0090, 0.0089, 0.0088, 0.0089, 0.0091, 0.0095");
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0110, 0.0107, 0.0105, 0.0104, 0.0104, 0.0105, 0.0108");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0092, 0.0090, 0.0089, 0.0088, 0.0089, 0.0091, 0.0095");
        }
      }
      internal_power () {
        when : "D&RESET_B&!Q";
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0092, 0.0090, 0.0089, 0.0088, 0.0089, 0.0091, 0.0095");
        }
      }
      internal_power () {
        when : "!D&RESET_B&Q";
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0092, 0.0090, 0.0089, 0.0088, 0.0089, 0.0091, 0.0095");
        }
      }
      internal_power () {
        when : "!RESET_B";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0110, 0.0107, 0.0105, 0.0104, 0.0104, 0.0105, 0.0108");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0092, 0.0090, 0.0089, 0.0088, 0.0089, 0.0091, 0.0095");
        }
      }
    }
    pin (D) {
      direction : input;
      internal_power () {
        when : "CLK&RESET_B";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0110, 0.0107, 0.0105, 0.0104, 0.0104, 0.0105, 0.0108");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0092, 0.0090, 0.0089, 0.0088, 0.0089, 0.0091, 0.0095");
        }
      }
      internal_power () {
        when : "!CLK&RESET_B";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0110, 0.0107, 0.0105, 0.0104, 0.0104, 0.0105, 0.0108");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0092, 0.0090, 0.0089, 0.0088, 0.0089, 0.0091, 0.0095");
        }
      }
      internal_power () {
        when : "!RESET_B";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0110, 0.0107, 0.0105, 0.0104, 0.0104, 0.0105, 0.0108");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0092, 0.0090, 0.0089, 0.0088, 0.0089, 0.0091, 0.0095");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      internal_power () {
        when : "!Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0110, 0.0107, 0.0105, 0.0104, 0.0104, 0.0105, 0.0108");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0092, 0.0090, 0.0089, 0.0088, 0.0089, 0.0091, 0.0095");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0110, 0.0107, 0.0105, 0.0104, 0.0104, 0.0105, 0.0108");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
  }
}
