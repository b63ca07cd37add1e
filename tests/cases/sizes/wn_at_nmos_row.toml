name = "WN_AT_NMOS_ROW"
function = "Y = !A"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
out = "Y"
f = "A"
wn = 0.96
