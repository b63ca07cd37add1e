name = "MAJ12"
function = "X = (A.B)+(C.(A+B))"
inputs = ["A", "B", "C", "D", "E", "F", "G", "H", "I", "J", "K", "L"]
outputs = ["X"]

[[stage]]
out = "XN"
f = "(A.B)+(C.(A+B))+(A.B.D.E.F.G.H.I.J.K.L)"
pmos = "mirror"

[[stage]]
out = "X"
f = "XN"
