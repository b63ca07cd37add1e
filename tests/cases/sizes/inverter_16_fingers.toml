name = "INVERTER_16_FINGERS"
function = "Y = !A"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
out = "Y"
f = "A"
fingers = 16
