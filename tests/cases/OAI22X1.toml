[cell]
class = "core"

[pins]
A1 = "input"
A2 = "input"
B1 = "input"
B2 = "input"
Y = "output"
