name = "SG13G2_Inv_1"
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
