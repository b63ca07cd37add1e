name = "INV40"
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
out = "N23"
f = "N22"

[[stage]]
out = "N24"
f = "N23"

[[stage]]
out = "N25"
f = "N24"

[[stage]]
out = "N26"
f = "N25"

[[stage]]
out = "N27"
f = "N26"

[[stage]]
out = "N28"
f = "N27"

[[stage]]
out = "N29"
f = "N28"

[[stage]]
out = "N30"
f = "N29"

[[stage]]
out = "N31"
f = "N30"

[[stage]]
out = "N32"
f = "N31"

[[stage]]
out = "N33"
f = "N32"

[[stage]]
out = "N34"
f = "N33"

[[stage]]
out = "N35"
f = "N34"

[[stage]]
out = "N36"
f = "N35"

[[stage]]
out = "N37"
f = "N36"

[[stage]]
out = "N38"
f = "N37"

[[stage]]
out = "X"
f = "N38"
