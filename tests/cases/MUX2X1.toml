[cell]
class = "core"

[pins]
A = "input"
B = "input"
S = "input"
Y = "output"
