/* Library header without a cell */
library (hidden_no_cell) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
}
