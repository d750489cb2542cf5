/* Latch whose hidden-power conditions change no output */
library (hidden_latch) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1");
  }
  cell (latch) {
    area : 20;
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      internal_power () {
        when : "!GATE";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0110, 0.0107, 0.0105, 0.0104, 0.0104, 0.0105, 0.0108");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0092, 0.0090, 0.0089, 0.0088, 0.0089, 0.0091, 0.0095");
        }
      }
      internal_power () {
        when : "GATE&!RESET_B";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0110, 0.0107, 0.0105, 0.0104, 0.0104, 0.0105, 0.0108");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0092, 0.0090, 0.0089, 0.0088, 0.0089, 0.0091, 0.0095");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      internal_power () {
        when : "D&RESET_B&Q";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0110, 0.0107, 0.0105, 0.0104, 0.0104, 0.0105, 0.0108");
        }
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
        when : "!Q&!GATE";
        rise_power (passive_POWER_7x1ds1) {
          values ("0.0110, 0.0107, 0.0105, 0.0104, 0.0104, 0.0105, 0.0108");
        }
        fall_power (passive_POWER_7x1ds1) {
          values ("0.0092, 0.0090, 0.0089, 0.0088, 0.0089, 0.0091, 0.0095");
        }
      }
      internal_power () {
        when : "!Q&GATE&!D";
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
    }
  }
}
