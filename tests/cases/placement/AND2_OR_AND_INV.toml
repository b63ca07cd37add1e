name = "AND2_OR_AND_INV"
function = "Y = (((A.B)+C).D)"
inputs = ["A", "B", "C", "D"]
outputs = ["Y"]

[[stage]]
out = "N1"
f = "((A.B)+C).D"

[[stage]]
out = "Y"
f = "N1"
