name = "SMALL"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A"
wn = 0.005
wp = 0.005
ln = 0.005
lp = 0.005

[[stage]]
out = "X"
f = "D1*1"
fingers = 1
