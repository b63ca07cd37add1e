name = "AOI21_INV_RESPELLED"
function = "Y = (A.B)+C"
inputs = ["A", "B", "C"]
outputs = ["Y"]

[[stage]]
out = "N1"
f = "C+(B.A)"
wn = 0.74
wp = 1.12

[[stage]]
out = "Y"
f = "N1"
