name = "WP_AT_PMOS_ROW"
function = "Y = !A"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
out = "Y"
f = "A"
wp = 1.23
