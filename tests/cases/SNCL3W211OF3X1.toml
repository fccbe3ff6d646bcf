[cell]
class = "core"
probes = ["Z"]

[pins]
A = "input"
B = "input"
C = "input"
SET = "input"
Q = "output"
