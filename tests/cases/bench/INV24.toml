name = "INV24"
function = "X = A"
inputs = ["A"]
outputs = ["X"]

[[stage]]
out = "N0"
f = "A"

[[stage]]
out = "N1"
f = "N0"

[[stage]]
out = "N2"
f = "N1"

[[stage]]
out = "N3"
f = "N2"

[[stage]]
out = "N4"
f = "N3"

[[stage]]
out = "N5"
f = "N4"

[[stage]]
out = "N6"
f = "N5"

[[stage]]
out = "N7"
f = "N6"

[[stage]]
out = "N8"
f = "N7"

[[stage]]
out = "N9"
f = "N8"

[[stage]]
out = "N10"
f = "N9"

[[stage]]
out = "N11"
f = "N10"

[[stage]]
out = "N12"
f = "N11"

[[stage]]
out = "N13"
f = "N12"

[[stage]]
out = "N14"
f = "N13"

[[stage]]
out = "N15"
f = "N14"

[[stage]]
out = "N16"
f = "N15"

[[stage]]
out = "N17"
f = "N16"

[[stage]]
out = "N18"
f = "N17"

[[stage]]
out = "N19"
f = "N18"

[[stage]]
out = "N20"
f = "N19"

[[stage]]
out = "N21"
f = "N20"

[[stage]]
out = "N22"
f = "N21"

[[stage]]
out = "X"
f = "N22"
