name = "DLYS2_1"
function = "X = A"
inputs = ["A"]
outputs = ["X"]
