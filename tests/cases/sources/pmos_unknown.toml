name = "BAD"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A"

[[stage]]
out = "X"
f = "D1"
pmos = "swapped"
