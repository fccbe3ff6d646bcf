[cell]
class = "core"

[pins]
A = "input"
B = "input"
C = "input"
Y = "output"
