# Profile naming a pin that no cell has

default = 0.5

[pins]
nokit_pin = 0.5
