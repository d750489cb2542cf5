/* Aged flip-flop with the numbers of aged.lib in picoseconds */
library (aged_ps_unit) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 200");
    index_2 ("0.001, 0.1");
  }
  cell (test_dff_1) {
    area : 20;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("20, 110, 200");
          values ( \
"260, 420", \
"270, 425", \
"295, 450" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
"230, 365", \
"262, 399" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
"31, 260", \
"32, 262" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
"26, 208", \
"27, 209" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ( \
"315, 472", \
"356, 515" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
"26, 208", \
"27, 209" \
          );
        }
      }
    }
  }
}
