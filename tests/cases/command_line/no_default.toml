# Profile without a default probability

[pins]
RESET_B = 0.999
