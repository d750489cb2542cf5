/* report_cell at typ_1p20V_25C: a test case of the degradation report, written for tests/test_report.py.
   Netlist: none (fresh kit subcircuit) */
library (report_case_typ_1p20V_25C) {
delay_model : table_lookup;
time_unit : "1ns";
voltage_unit : "1V";
leakage_power_unit : "1pW";
capacitive_load_unit (1,pf);
lu_table_template (delay_2x3) {
variable_1 : input_net_transition;
variable_2 : total_output_net_capacitance;
index_1 ("0.01,0.1");
index_2 ("0.001,0.01,0.1");
}
lu_table_template (constraint_2x2) {
variable_1 : related_pin_transition;
variable_2 : constrained_pin_transition;
index_1 ("0.01,0.1");
index_2 ("0.01,0.1");
}
power_lut_template (power_2x3) {
variable_1 : input_transition_time;
variable_2 : total_output_net_capacitance;
index_1 ("0.01,0.1");
index_2 ("0.001,0.01,0.1");
}
power_lut_template (hidden_3) {
variable_1 : input_transition_time;
index_1 ("0.01,0.1,1");
}
cell (report_cell) {
area : 10;
leakage_power () {value : 100; when : "!D";}
leakage_power () {value : 200; when : "D";}
ff (IQ, IQN) {
clocked_on : "CLK";
next_state : "D";
}
pin (Q) {
direction : output;
function : "IQ";
timing () {
related_pin : "CLK";
timing_type : rising_edge;
cell_rise (delay_2x3) {
values ("0.1,0.2,0.4",\
"0.15,0.25,0.5");
}
rise_transition (delay_2x3) {
values ("0.02,0.04,0.3",\
"0.03,0.05,0.31");
}
}
internal_power () {
related_pin : "CLK";
rise_power (power_2x3) {
values ("0.010,0.011,0.012",\
"0.013,0.014,0.015");
}
}
}
pin (CLK) {
direction : input;
clock : true;
capacitance : 0.002;
rise_capacitance : 0.0021;
fall_capacitance : 0.0019;
internal_power () {
when : "D";
rise_power (hidden_3) {
values ("0.001,0.002,0.004");
}
}
}
pin (D) {
direction : input;
capacitance : 0.001;
timing () {
related_pin : "CLK";
timing_type : setup_rising;
rise_constraint (constraint_2x2) {
values ("0.05,0",\
"-0.02,0.08");
}
}
}
}
}
