[cell]
class = "core"
probes = ["Z"]

[pins]
A = "input"
B = "input"
C = "input"
RESET_B = "input"
Q = "output"
