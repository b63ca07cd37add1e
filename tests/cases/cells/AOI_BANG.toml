name = "AOI_BANG"
function = "Y = !((A.B)+C)"
inputs = ["A", "B", "C"]
outputs = ["Y"]

[[stage]]
out = "Y"
f = "!((A.B)+C)"
fingers = 2
wn = 0.5
ln = 0.5
