/* Liberty syntax cases
   Exercise the syntax that the parser must accept. This block comment
   spans three lines. */
// a line comment before the library
library (features_lib) {
  comment : "escaped \"quotes\" and a back\\slash" ;
  delay_model : table_lookup;   // trailing line comment
  capacitive_load_unit (1,pf);
  time_unit : "1ns"
  voltage_unit : "1V"
  nom_voltage : 1.2;
  nom_temperature : -40;
  default_max_transition : 1.27008e+06;
  define (my_flag, cell, boolean);
  define (aging_years, library, float) ;
  define_group (aging_info, library);
  aging_years : 10;
  voltage_map (VDD, 1.2);
  input_voltage (default) {
    vil : 0.3 * VDD ;
    vih : 0.7*VDD;
    vimin : -0.3;
    vimax : VDD + 0.3;
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  /* a comment between groups */
  cell (inv_x1) {
    area : 1.5; my_flag : true;
    cell_footprint : "inv";
    leakage_power () { value : 1.0; when : "A"; }
    leakage_power () {
      value : 2.0
      when : "!A"
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          values ( \
            "0.011, 0.021", \
            "0.012, 0.022" \
          );
        }
        cell_fall (delay_2x2) {
          values ( "0.013, 0.023", \
                   "0.014, 0.024" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (scalar) { values ("0.5"); }
      }
    }
  }
  cell (dff_x1) {
    area : 6;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    statetable ("CLK D", "int_Q") {
      table : "L L : - : L ,\
               H - : - : N ";
    }
    bus (Q) {
      bus_type : bus2;
      pin (Q[0]) { direction : output; }
      pin (Q[1:1]) { direction : output; }
    }
  }
}
