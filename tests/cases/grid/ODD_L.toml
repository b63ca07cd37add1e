name = "ODD_L"
function = "X = A.B"
inputs = ["A", "B"]
outputs = ["X"]

[[stage]]
out = "N1"
f = "A.B"
ln = 0.135
lp = 0.135

[[stage]]
out = "X"
f = "N1"
ln = 0.145
lp = 0.145
