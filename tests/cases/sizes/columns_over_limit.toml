name = "COLUMNS_OVER_LIMIT"
function = "Y = !A"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
out = "D1"
f = "A*8"
fingers = 2

[[stage]]
out = "X"
f = "D1*2"
fingers = 4

[[stage]]
out = "Y"
f = "X"
