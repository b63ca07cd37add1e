name = "LN_SHORT"
function = "Y = !A"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
out = "Y"
f = "A"
ln = 0.05
