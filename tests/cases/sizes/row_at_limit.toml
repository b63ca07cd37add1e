name = "ROW_AT_LIMIT"
function = "X = !A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A"
fingers = 16
ln = 1.07
lp = 1.07

[[stage]]
out = "D2"
f = "D1"
fingers = 7
ln = 1.07
lp = 1.07

[[stage]]
out = "X"
f = "D2"
ln = 1.08
lp = 1.08
