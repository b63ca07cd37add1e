name = "LN_AT_GAT_A"
function = "Y = !A"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
out = "Y"
f = "A"
ln = 0.13
