/* Made-up latch with a timing group of each kind that goagelib writes.
   Every number is made up. The clear group holds only its fall tables,
   and the RESET_B width group has a condition, so that the edge check
   must tell conditioned groups apart. */
library (sta_edges_latch) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  nom_process : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.001, 0.01");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2");
    index_2 ("0.02, 0.2");
  }
  lu_table_template (width_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.2");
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
      capacitance : 0.002;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ("0.05, 0.06", "0.07, 0.08");
        }
        fall_constraint (constraint_2x2) {
          values ("0.04, 0.05", "0.06, 0.07");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ("-0.02, -0.01", "0.01, 0.02");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.03, -0.02", "0.00, 0.01");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (width_2) {
          values ("0.12, 0.15");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "GATE";
        timing_type : recovery_falling;
        rise_constraint (constraint_2x2) {
          values ("0.06, 0.07", "0.08, 0.09");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : removal_falling;
        rise_constraint (constraint_2x2) {
          values ("-0.04, -0.03", "-0.02, -0.01");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        when : "GATE&!D";
        fall_constraint (width_2) {
          values ("0.10, 0.13");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.10, 0.14", "0.12, 0.16");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.08", "0.05, 0.10");
        }
        cell_fall (delay_2x2) {
          values ("0.09, 0.12", "0.11, 0.14");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.06", "0.04, 0.08");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.11, 0.15", "0.13, 0.17");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.08", "0.05, 0.10");
        }
        cell_fall (delay_2x2) {
          values ("0.10, 0.13", "0.12, 0.15");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.06", "0.04, 0.08");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("0.07, 0.10", "0.09, 0.12");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.06", "0.04, 0.08");
        }
      }
    }
  }
}
