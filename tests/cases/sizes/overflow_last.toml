name = "OVERFLOW_LAST"
function = "X = !A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A"

[[stage]]
out = "D2"
f = "D1"

[[stage]]
out = "X"
f = "D2*6"
fingers = 16
