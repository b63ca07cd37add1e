name = "BAD"
function = "X = !((A.B.C.D.E.F.G)+(H.I.J.K.L.M))"
inputs = ["A", "B", "C", "D", "E", "F", "G", "H", "I", "J", "K", "L", "M"]
outputs = ["X"]

[[stage]]
out = "X"
f = "(A.B.C.D.E.F.G)+(H.I.J.K.L.M)"
pmos = "mirror"
