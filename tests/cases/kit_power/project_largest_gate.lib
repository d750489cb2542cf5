/* Project latch whose made-up GATE event differs from kit_two_events.lib by +9, +7 and +5 fJ, the D event by -8, -6 and 0 fJ */
library (project_largest_gate) {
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
  cell (latch) {
    area : 30;
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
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
        rise_power (POWER_3x3) {
          values ("0.092,0.094,0.1", \
                  "0.1,0.1,0.1", \
                  "0.1,0.1,0.1");
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (POWER_3x3) {
          values ("0.109,0.107,0.105", \
                  "0.1,0.1,0.1", \
                  "0.1,0.1,0.1");
        }
      }
    }
  }
}
