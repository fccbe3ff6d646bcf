[cell]
class = "core"

[pins]
A = "input"
B = "input"
Y = "output"
