/* Made-up sg13g2_dlhrq_1 whose every power table is unreadable: a word among
   the values, a short table, a timing template, and output power by slew alone. */
library (power_points_garbled_table) {
time_unit : "1ns";
voltage_unit : "1V";
leakage_power_unit : "1nW";
capacitive_load_unit (1,ff);
power_lut_template (passive_POWER_3x1) {
variable_1 : input_transition_time;
index_1 ("0.02,0.1,0.5");
}
lu_table_template (TIMING_3x3) {
variable_1 : input_net_transition;
variable_2 : total_output_net_capacitance;
index_1 ("0.02,0.1,0.5");
index_2 ("1,10,40");
}
cell (sg13g2_dlhrq_1) {
leakage_power () {value : 0.3; when : "!D&!GATE&!RESET_B&!Q";}
pin (Q) {
direction : output;
internal_power () {
related_pin : "D";
rise_power (TIMING_3x3) {
values ("10,11,13",\
"12,14,17",\
"20,23,29");
}
fall_power (passive_POWER_3x1) {
values ("15,16,18");
}
}
}
pin (D) {
direction : input;
internal_power () {
when : "!GATE&RESET_B";
rise_power (passive_POWER_3x1) {
values ("1,one,3");
}
fall_power (passive_POWER_3x1) {
values ("4,4.5");
}
}
}
}
}
