/* One made-up setup table for the unseen-point check's reader */
library (constraint_case) {
time_unit : "1ns";
capacitive_load_unit (1,pf);
lu_table_template (CONSTRAINT_2x3) {
variable_1 : constrained_pin_transition;
variable_2 : related_pin_transition;
index_1 ("0.1,0.5");
index_2 ("0.1,0.3,0.9");
}
cell (flop) {
pin (D) {
direction : input;
timing () {
related_pin : "CLK";
timing_type : setup_rising;
rise_constraint (CONSTRAINT_2x3) {
values ("0.01,0.02,0.04",\
"0.03,0.05,0.08");
}
fall_constraint (CONSTRAINT_2x3) {
index_1 ("0.2,0.6");
values ("0.01,0.02",\
"0.03,0.05");
}
}
}
}
}
