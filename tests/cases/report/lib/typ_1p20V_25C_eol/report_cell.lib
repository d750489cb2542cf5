/* report_cell at typ_1p20V_25C_eol: a test case of the degradation report, written for tests/test_report.py.
   Netlist: none (aged, by the stress-probability method under mission profile default) */
library (report_case_typ_1p20V_25C_eol) {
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
leakage_power () {value : 50; when : "!D";}
leakage_power () {value : 120; when : "D";}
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
values ("0.11,0.23,0.48",\
"0.1875,0.325,0.675");
}
rise_transition (delay_2x3) {
values ("0.022,0.044,0.33",\
"0.033,0.055,0.341");
}
}
internal_power () {
related_pin : "CLK";
rise_power (power_2x3) {
values ("0.009,0.0099,0.0108",\
"0.0117,0.0126,0.0135");
}
}
}
pin (CLK) {
direction : input;
clock : true;
capacitance : 0.00202;
rise_capacitance : 0.00212;
fall_capacitance : 0.00193;
internal_power () {
when : "D";
rise_power (hidden_3) {
values ("0.0011,0.0019,0.0046");
}
}
}
pin (D) {
direction : input;
capacitance : 0.00101;
timing () {
related_pin : "CLK";
timing_type : setup_rising;
rise_constraint (constraint_2x2) {
values ("0.055,0.01",\
"0.01,0.088");
}
}
}
}
}
