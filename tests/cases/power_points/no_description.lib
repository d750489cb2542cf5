/* Made-up cell that cells/ does not describe */
library (power_points_no_description) {
time_unit : "1ns";
voltage_unit : "1V";
leakage_power_unit : "1nW";
capacitive_load_unit (1,ff);
power_lut_template (passive_POWER_3x1) {
variable_1 : input_transition_time;
index_1 ("0.02,0.1,0.5");
}
cell (sg13g2_nocell_1) {
leakage_power () {value : 0.3; when : "!A";}
pin (A) {
direction : input;
internal_power () {
when : "B";
rise_power (passive_POWER_3x1) {
values ("1,1.5,3");
}
}
}
}
}
