/* Kit-like flip-flops with made-up outputs of 0.708 and 0.707 times the event of their one-output sibling flopq */
library (kit_whole_limit) {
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
  cell (flop_whole) {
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
            "0.07152, 0.1428, 0.2868", \
            "0.07252, 0.1438, 0.2878", \
            "0.07552, 0.1468, 0.2908" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.07152, 0.1428, 0.2868", \
            "0.07252, 0.1438, 0.2878", \
            "0.07552, 0.1468, 0.2908" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_3x3) {
          values ( \
            "0.07152, 0.1428, 0.2868", \
            "0.07252, 0.1438, 0.2878", \
            "0.07552, 0.1468, 0.2908" \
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
            "0.07152, 0.1428, 0.2868", \
            "0.07252, 0.1438, 0.2878", \
            "0.07552, 0.1468, 0.2908" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.07152, 0.1428, 0.2868", \
            "0.07252, 0.1438, 0.2878", \
            "0.07552, 0.1468, 0.2908" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_3x3) {
          values ( \
            "0.07152, 0.1428, 0.2868", \
            "0.07252, 0.1438, 0.2878", \
            "0.07552, 0.1468, 0.2908" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
  cell (flop_split) {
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
            "0.07142, 0.1427, 0.2867", \
            "0.07242, 0.1437, 0.2877", \
            "0.07542, 0.1467, 0.2907" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.07142, 0.1427, 0.2867", \
            "0.07242, 0.1437, 0.2877", \
            "0.07542, 0.1467, 0.2907" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_3x3) {
          values ( \
            "0.07142, 0.1427, 0.2867", \
            "0.07242, 0.1437, 0.2877", \
            "0.07542, 0.1467, 0.2907" \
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
            "0.07142, 0.1427, 0.2867", \
            "0.07242, 0.1437, 0.2877", \
            "0.07542, 0.1467, 0.2907" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.07142, 0.1427, 0.2867", \
            "0.07242, 0.1437, 0.2877", \
            "0.07542, 0.1467, 0.2907" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_3x3) {
          values ( \
            "0.07142, 0.1427, 0.2867", \
            "0.07242, 0.1437, 0.2877", \
            "0.07542, 0.1467, 0.2907" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
  cell (flopq) {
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
            "0.10072, 0.172, 0.316", \
            "0.10172, 0.173, 0.317", \
            "0.10472, 0.176, 0.32" \
          );
        }
        fall_power (energy_3x3) {
          values ( \
            "0.10072, 0.172, 0.316", \
            "0.10172, 0.173, 0.317", \
            "0.10472, 0.176, 0.32" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_3x3) {
          values ( \
            "0.10072, 0.172, 0.316", \
            "0.10172, 0.173, 0.317", \
            "0.10472, 0.176, 0.32" \
          );
        }
      }
    }
    pin (CLK) {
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
