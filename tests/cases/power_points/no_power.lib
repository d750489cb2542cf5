/* Made-up sg13g2_dlhrq_1 with leakage states and no power table */
library (power_points_no_power) {
time_unit : "1ns";
voltage_unit : "1V";
leakage_power_unit : "1nW";
capacitive_load_unit (1,ff);
cell (sg13g2_dlhrq_1) {
leakage_power () {value : 0.3; when : "!D&!GATE&!RESET_B&!Q";}
pin (Q) {
direction : output;
}
}
}
