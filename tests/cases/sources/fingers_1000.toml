name = "BAD"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A*2"

[[stage]]
out = "X"
f = "D1"
fingers = 1000
