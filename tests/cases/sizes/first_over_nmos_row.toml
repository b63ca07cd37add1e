name = "FIRST_OVER_NMOS_ROW"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A"
wn = 1.5

[[stage]]
out = "X"
f = "D1"
wn = 0.145
