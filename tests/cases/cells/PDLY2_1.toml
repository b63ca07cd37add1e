name = "PDLY2_1"
function = "X = A"
inputs = ["A", "S"]
outputs = ["X"]

[[stage]]
out = "SN"
f = "S"

[[stage]]
out = "D1"
f = "A*2"
wn = 0.15
wp = 0.15

[[stage]]
out = "T1"
f = "D1"

[[stage]]
out = "Z"
f = "(A.SN)+(T1.S)"
wn = 0.74
wp = 1.12

[[stage]]
out = "X"
f = "Z"
