# OAI21 of the paper's Table II, no stored state

cell = "oai21_paper"
kind = "combinational"

[pins.Y]
direction = "output"
function = "!(A & (B | C))"

[pins.A]
direction = "input"

[pins.B]
direction = "input"

[pins.C]
direction = "input"
