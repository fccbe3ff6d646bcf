[cell]
class = "core"
probes = ["Z"]

[pins]
A = "input"
B = "input"
C = "input"
Q = "output"
