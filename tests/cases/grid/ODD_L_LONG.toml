name = "ODD_L_LONG"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A*2"
wn = 0.15
wp = 0.45
ln = 0.255
lp = 0.255

[[stage]]
out = "X"
f = "D1"
