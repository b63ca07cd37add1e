name = "OR_A11"
function = "X = !A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "X"
f = "A+A+A+A+A+A+A+A+A+A+A"
