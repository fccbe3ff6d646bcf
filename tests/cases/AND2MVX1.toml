[cell]
class = "core"

[pins]
A = "input"
B = "input"
X = "output"
