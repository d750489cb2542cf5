# Profile with a probability above one

default = 0.5

[pins]
RESET_B = 1.5
