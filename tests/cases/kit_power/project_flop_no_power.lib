/* Project flip-flop without any internal power group */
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
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
  }
}
