name = "WIDE64"
function = "X = !A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "X"
f = "A"
ln = 29.8
lp = 29.8
