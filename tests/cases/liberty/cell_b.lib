// cell_b and cell_c with the header of cell_a.lib, in another layout
library (goage_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (cell_b) {
    area : 3.0;
    leakage_power () { value : 4.5; when : "A"; }
    pin (A) { direction : input; capacitance : 0.003; }
    pin (Y) { direction : output; function : "A"; }
  }
  cell (cell_c) {
    area : 2.0;
    pin (A) { direction : input; }
  }
}
