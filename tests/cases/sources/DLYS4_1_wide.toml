# DLYS4_1 with a first stage wide enough for a contact, as the architecture's row arithmetic assumes
name = "DLYS4_1_wide"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "D1"
f = "A*4"
wn = 0.30
wp = 0.30

[[stage]]
out = "X"
f = "D1"
