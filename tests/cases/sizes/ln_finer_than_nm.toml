name = "LN_FINER_THAN_NM"
function = "Y = !A"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
out = "Y"
f = "A"
ln = 0.1301
