name = "BAD"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "D2"

[[stage]]
out = "D2"
f = "A"

[[stage]]
out = "X"
f = "D1"
