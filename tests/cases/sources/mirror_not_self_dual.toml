name = "BAD"
function = "X = (A.B)+C"
inputs = ["A", "B", "C"]
outputs = ["X"]

[[stage]]
out = "XN"
f = "(A.B)+C"
pmos = "mirror"

[[stage]]
out = "X"
f = "XN"
