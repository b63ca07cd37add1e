name = "INV_2F"
function = "Y = !A"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
out = "Y"
f = "A"
fingers = 2
