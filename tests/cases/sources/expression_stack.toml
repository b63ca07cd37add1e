name = "BAD"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A*99999999999999999999"

[[stage]]
out = "X"
f = "D1"
