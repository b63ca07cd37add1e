name = "BAD"
function = "X = A"
inputs = ["A"]
outputs = ["X", "A"]

[[stage]]
out = "D1"
f = "A*2"

[[stage]]
out = "X"
f = "D1"
