name = "WN_UNDER_ACT_A"
function = "Y = !A"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
out = "Y"
f = "A"
wn = 0.145
