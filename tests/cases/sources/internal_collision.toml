name = "BAD"
function = "X = A"
inputs = ["A", "D1_n0"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A.D1_n0"

[[stage]]
out = "X"
f = "D1"
