name = "WP_TINY"
function = "Y = !A"
inputs = ["A"]
outputs = ["Y"]

[[stage]]
out = "Y"
f = "A"
wp = 0.0001
