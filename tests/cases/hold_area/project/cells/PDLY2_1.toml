name = "PDLY2_1"
function = "X = A"
inputs = ["A", "S"]
outputs = ["X"]
