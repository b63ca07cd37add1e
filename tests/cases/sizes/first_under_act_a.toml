name = "FIRST_UNDER_ACT_A"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A"
wn = 0.145

[[stage]]
out = "X"
f = "D1"
wn = 1.5
