[cell]
class = "core"
probes = ["Z"]

[pins]
A = "input"
B = "input"
CLK = "input"
X = "output"
