name = "DLYS2_2"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A*2"
wn = 0.15
wp = 0.15

[[stage]]
out = "X"
f = "D1"
fingers = 2
