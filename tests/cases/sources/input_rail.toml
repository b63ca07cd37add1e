name = "BAD"
function = "X = A"
inputs = ["A", "vdd"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A.vdd"

[[stage]]
out = "X"
f = "D1"
