* Ideal 2 fF input capacitor with the ports of sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
Cpin A VSS 2f
Rout Y VSS 1meg
.ends
