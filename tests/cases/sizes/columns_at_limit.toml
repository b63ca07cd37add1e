name = "COLUMNS_AT_LIMIT"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A*8"
fingers = 2

[[stage]]
out = "X"
f = "D1*2"
fingers = 4
