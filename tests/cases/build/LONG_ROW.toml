name = "LONG_ROW"
function = "X = !A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "X"
f = "A+A+A+A+A+A+A+A+A+A+A+A+A+A+A+A+A+A+A+A+A+A+A+A"
ln = 1.07
lp = 1.07
