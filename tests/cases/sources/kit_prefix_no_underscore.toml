name = "sg13g2inv_1"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A*2"
wn = 0.15
wp = 0.45

[[stage]]
out = "X"
f = "D1"
