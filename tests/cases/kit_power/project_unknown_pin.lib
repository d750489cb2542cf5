/* project_event_latch.lib whose Q from D group names TE, a pin the latch lacks, in its made-up when */
library (project_unknown_pin) {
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
  cell (latch) {
    area : 30;
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      internal_power () {
        when : "!GATE";
        rise_power (passive_POWER_3x1) {
          values ("0.018,0.018,0.018");
        }
        fall_power (passive_POWER_3x1) {
          values ("0.018,0.018,0.018");
        }
      }
      internal_power () {
        when : "GATE&!RESET_B";
        rise_power (passive_POWER_3x1) {
          values ("0.018,0.018,0.018");
        }
        fall_power (passive_POWER_3x1) {
          values ("0.018,0.018,0.018");
        }
      }
    }
    pin (GATE) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      internal_power () {
        related_pin : "D";
        when : "GATE&RESET_B&!TE";
        rise_power (POWER_3x3) {
          values ("0.0185,0.0185,0.0185", \
                  "0.0185,0.0185,0.0185", \
                  "0.0185,0.0185,0.0185");
        }
        fall_power (POWER_3x3) {
          values ("0.0175,0.0175,0.0175", \
                  "0.0175,0.0175,0.0175", \
                  "0.0175,0.0175,0.0175");
        }
      }
    }
  }
}
