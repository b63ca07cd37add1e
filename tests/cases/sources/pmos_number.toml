name = "BAD"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A"
pmos = 1

[[stage]]
out = "X"
f = "D1"
