/* Kit-like flip-flop with made-up energies, in the kit's accounting */
library (kit_flop) {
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
  cell (flop) {
    area : 50;
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
            "0.02872, 0.101, 0.248", \
            "0.03072, 0.102, 0.246", \
            "0.03872, 0.109, 0.25" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.02672, 0.098, 0.242", \
            "0.02772, 0.099, 0.243", \
            "0.03172, 0.103, 0.247" \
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
            "0.02072, 0.092, 0.236", \
            "0.02172, 0.093, 0.237", \
            "0.02472, 0.096, 0.24" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_3x3) {
          values ( \
            "0.02572, 0.097, 0.241", \
            "0.02672, 0.098, 0.242", \
            "0.03072, 0.102, 0.246" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.02772, 0.099, 0.243", \
            "0.02972, 0.101, 0.245", \
            "0.03372, 0.105, 0.249" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_3x3) {
          values ( \
            "0.02072, 0.092, 0.236", \
            "0.02172, 0.093, 0.237", \
            "0.02472, 0.096, 0.24" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      internal_power () {
        when : "(D * RESET_B * Q * !Q_N)";
        rise_power (passive_energy_3) {
          values ( \
            "0.011, 0.0107, 0.012" \
          );
        }
        fall_power (passive_energy_3) {
          values ( \
            "0.021, 0.0204, 0.022" \
          );
        }
      }
      internal_power () {
        when : "(D * RESET_B * !Q * Q_N)";
        rise_power (scalar) {
          values ( \
            "0" \
          );
        }
        fall_power (passive_energy_3) {
          values ( \
            "0.0207, 0.0203, 0.0215" \
          );
        }
      }
      internal_power () {
        rise_power (passive_energy_3) {
          values ( \
            "0.011, 0.0107, 0.012" \
          );
        }
        fall_power (passive_energy_3) {
          values ( \
            "0.0207, 0.0203, 0.0215" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      internal_power () {
        when : "CLK";
        rise_power (passive_energy_3) {
          index_1 ("0.11, 0.6");
          values ( \
            "0.004, 0.0065" \
          );
        }
        fall_power (passive_energy_3) {
          index_1 ("0.11, 0.6");
          values ( \
            "0.003, 0.0055" \
          );
        }
      }
      internal_power () {
        when : "(!CLK * RESET_B)";
        rise_power (passive_energy_3) {
          values ( \
            "0.005, 0.0045, 0.006" \
          );
        }
        fall_power (passive_energy_3) {
          values ( \
            "0.0048, 0.0044, 0.0058" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
}
