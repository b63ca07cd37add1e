name = "OVERFLOW_MIDDLE"
function = "X = !A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A*6"
fingers = 16

[[stage]]
out = "D2"
f = "D1"

[[stage]]
out = "X"
f = "D2"
