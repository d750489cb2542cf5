/* Kit-like latches with made-up output slopes just past and just inside 0.05 of half of VDD^2 from the half share */
library (kit_share_limit) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1");
    index_2 ("0.001, 0.1, 0.3");
  }
  cell (latch_past) {
    area : 30;
    latch (IQ,IQN) {
      clear : "!RESET_B";
      data_in : "D";
      enable : "GATE";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_3x3) {
          values ( \
            "0.0207925, 0.09925, 0.25775", \
            "0.0217925, 0.10025, 0.25875", \
            "0.0247925, 0.10325, 0.26175" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
    }
    pin (GATE) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
  cell (latch_under) {
    area : 30;
    latch (IQ,IQN) {
      clear : "!RESET_B";
      data_in : "D";
      enable : "GATE";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_3x3) {
          values ( \
            "0.0207915, 0.09915, 0.25745", \
            "0.0217915, 0.10015, 0.25845", \
            "0.0247915, 0.10315, 0.26145" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
    }
    pin (GATE) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
}
