name = "LP_LONGER_THAN_CELL"
function = "Y = !A"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
out = "Y"
f = "A"
lp = 40.0
