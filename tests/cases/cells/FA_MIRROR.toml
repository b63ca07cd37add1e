name = "FA_MIRROR"
function = "CO = (A.B)+(CI.(A+B)); S = A^B^CI"
inputs = ["A", "B", "CI"]
outputs = ["CO", "S"]

[[stage]]
out = "CON"
f = "(A.B)+(CI.(A+B))"
pmos = "mirror"

[[stage]]
out = "SN"
f = "(A.B.CI)+(CON.(A+B+CI))"
pmos = "mirror"

[[stage]]
out = "CO"
f = "CON"

[[stage]]
out = "S"
f = "SN"
