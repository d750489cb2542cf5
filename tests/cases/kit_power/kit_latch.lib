/* Kit-like latch with made-up energies, in the kit's accounting */
library (kit_latch) {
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
  power_lut_template (passive_energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.2, 1");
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
            "0.0003, 0.00065, 0.0007", \
            "0.00022, 0.00063, 0.00062", \
            "0.00015, 0.00048, 0.00056" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "-0.0003, -0.00065, -0.0007", \
            "-0.00022, -0.00063, -0.00062", \
            "-0.00015, -0.00048, -0.00056" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (energy_3x3) {
          values ( \
            "0.0092, 0.0094, 0.01", \
            "0.0093, 0.0093, 0.0093", \
            "0.0098, 0.0096, 0.009" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.0091, 0.0091, 0.0091", \
            "0.0095, 0.0095, 0.0095", \
            "0.0099, 0.0099, 0.0099" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (scalar) {
          values ( \
            "0" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.0075, 0.0077, 0.0083", \
            "0.0078, 0.0078, 0.0078", \
            "0.015, 0.0148, 0.0142" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        when : "!RESET_B";
        rise_power (passive_energy_3) {
          values ( \
            "0.0021, 0.002, 0.0026" \
          );
        }
        fall_power (passive_energy_3) {
          values ( \
            "0.0019, 0.0018, 0.0024" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_3) {
          values ( \
            "0.0021, 0.002, 0.0026" \
          );
        }
        fall_power (passive_energy_3) {
          values ( \
            "0.0019, 0.0018, 0.0024" \
          );
        }
      }
    }
    pin (GATE) {
      direction : "input";
      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (passive_energy_3) {
          values ( \
            "0.0061, 0.006, 0.0067" \
          );
        }
        fall_power (passive_energy_3) {
          values ( \
            "0.0052, 0.0051, 0.0058" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
}
