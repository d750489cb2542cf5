* Ideal buffer of two voltage-controlled switches, for the energy bench
.subckt ideal_switch A Y VDD VSS
Spull VDD Y A VSS switch_model
Spush Y VSS VDD A switch_model
.model switch_model sw vt=0.6 vh=0.01 ron=1k roff=1e13
.ends
