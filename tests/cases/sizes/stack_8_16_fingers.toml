name = "STACK_8_16_FINGERS"
function = "X = !A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "X"
f = "A*8"
fingers = 16
