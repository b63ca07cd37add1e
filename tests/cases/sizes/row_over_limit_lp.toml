name = "ROW_OVER_LIMIT_LP"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A*4"
fingers = 16

[[stage]]
out = "X"
f = "D1*3"
fingers = 3
ln = 0.95
lp = 0.955
