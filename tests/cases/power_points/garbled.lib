/* Made-up library cut off inside a table */
library (power_points_garbled) {
time_unit : "1ns";
voltage_unit : "1V";
leakage_power_unit : "1nW";
capacitive_load_unit (1,ff);
cell (sg13g2_dlhrq_1) {
pin (D) {
internal_power () {
when : "!GATE&RESET_B";
rise_power (passive_POWER_3x1) {
values ("1,1.5,
