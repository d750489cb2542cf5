/* Made-up power groups of sg13g2_dlhrq_1 for the unseen-point check's reader.
   Energies are in fJ, since the load unit is 1 fF and the voltage unit 1 V. */
library (power_points_case) {
time_unit : "1ns";
voltage_unit : "1V";
leakage_power_unit : "1nW";
capacitive_load_unit (1,ff);
power_lut_template (POWER_3x3) {
variable_1 : input_transition_time;
variable_2 : total_output_net_capacitance;
index_1 ("0.02,0.1,0.5");
index_2 ("1,10,40");
}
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
leakage_power () {value : 0.35; when : "D&GATE&RESET_B&Q";}
pin (Q) {
direction : output;
internal_power () {
related_pin : "D";
rise_power (POWER_3x3) {
values ("10,11,13",\
"12,14,17",\
"20,23,29");
}
fall_power (POWER_3x3) {
index_1 ("0.02,0.2,1");
values ("15,16,18",\
"17,19,22",\
"25,28,34");
}
}
internal_power () {
related_pin : "RESET_B";
when : "!GATE";
fall_power (POWER_3x3) {
index_2 ("0.5,8,40");
values ("8,9,10",\
"9,10,11",\
"12,13,15");
}
}
internal_power () {
related_pin : "RESET_B";
when : "GATE";
fall_power (POWER_3x3) {
index_2 ("0.5,8,40");
values ("5,6,7",\
"6,7,8",\
"9,10,12");
}
}
internal_power () {
related_pin : "CLK";
rise_power (POWER_3x3) {
values ("1,2,3",\
"4,5,6",\
"7,8,9");
}
}
}
pin (D) {
direction : input;
internal_power () {
when : "!GATE&RESET_B";
rise_power (passive_POWER_3x1) {
values ("1,1.5,3");
}
fall_power (passive_POWER_3x1) {
values ("4,4.5,6");
}
}
}
pin (GATE) {
direction : input;
internal_power () {
when : "D&RESET_B&Q";
rise_power (passive_POWER_3x1) {
values ("5,5.5,7");
}
}
}
}
}
