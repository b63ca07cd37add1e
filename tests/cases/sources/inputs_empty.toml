name = "BAD"
function = "X = A"
inputs = []
outputs = ["X"]

[[stage]]
out = "X"
f = "X"
