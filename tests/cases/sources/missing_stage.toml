name = "BAD"
function = "X = A"
inputs = ["A"]
outputs = ["X"]
