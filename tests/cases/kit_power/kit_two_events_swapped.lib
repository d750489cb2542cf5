/* kit_two_events.lib with GATE listed before D, which puts its two events the other way round */
library (kit_two_events_swapped) {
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
  cell (latch) {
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
        related_pin : "D";
        rise_power (energy_3x3) {
          values ( \
            "0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_3x3) {
          values ( \
            "0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1", \
            "0.1, 0.1, 0.1" \
          );
        }
      }
    }
    pin (GATE) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
}
