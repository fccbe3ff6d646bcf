[cell]
class = "core"

[pins]
A = "input"
B = "input"
C = "input"
D = "input"
Y = "output"
