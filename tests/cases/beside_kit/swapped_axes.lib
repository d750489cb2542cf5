/* Made-up library for the beside-the-kit table reader: its template puts
   the load first and the slew second, and the corners of its table all
   differ, so that a reader that swaps the axes gives another value. */
library (swapped_axes) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01, 0.1");
    index_2 ("0.02, 0.1");
  }
  cell (sg13g2_nand2_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_fall (load_by_slew) {
          values ("0.01, 0.02", \
                  "0.03, 0.05", \
                  "0.11, 0.17");
        }
      }
    }
  }
}
