# sg13g2_inv_1 description for the capacitance bench test

cell = "sg13g2_inv_1"
kind = "combinational"

# The output Y is left out. The capacitance bench refuses an edge that moves a
# declared output, and toggling an inverter's input always moves Y, so Y stays
# an open node of the subcircuit.
[pins.A]
direction = "input"

# The inverter stores nothing, so its inputs alone set its state at t = 0.
[history]
pin_capacitance = ["held"]

[capacitance]
A = { IQ = 0 }
