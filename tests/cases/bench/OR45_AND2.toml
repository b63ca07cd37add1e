name = "OR45_AND2"
function = "X = !((A0.A1)+(A2.A3)+(A4.A5)+(A6.A7)+(A8.A9)+(A10.A11)+(A12.A13)+(A14.A15)+(A16.A17)+(A18.A19)+(A20.A21)+(A22.A23)+(A24.A25)+(A26.A27)+(A28.A29)+(A30.A31)+(A32.A33)+(A34.A35)+(A36.A37)+(A38.A39)+(A40.A41)+(A42.A43)+(A44.A45)+(A46.A47)+(A48.A49)+(A50.A51)+(A52.A53)+(A54.A55)+(A56.A57)+(A58.A59)+(A60.A61)+(A62.A63)+(A64.A65)+(A66.A67)+(A68.A69)+(A70.A71)+(A72.A73)+(A74.A75)+(A76.A77)+(A78.A79)+(A80.A81)+(A82.A83)+(A84.A85)+(A86.A87)+(A88.A89))"
inputs = ["A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "A8", "A9", "A10", "A11", "A12", "A13", "A14", "A15", "A16", "A17", "A18", "A19", "A20", "A21", "A22", "A23", "A24", "A25", "A26", "A27", "A28", "A29", "A30", "A31", "A32", "A33", "A34", "A35", "A36", "A37", "A38", "A39", "A40", "A41", "A42", "A43", "A44", "A45", "A46", "A47", "A48", "A49", "A50", "A51", "A52", "A53", "A54", "A55", "A56", "A57", "A58", "A59", "A60", "A61", "A62", "A63", "A64", "A65", "A66", "A67", "A68", "A69", "A70", "A71", "A72", "A73", "A74", "A75", "A76", "A77", "A78", "A79", "A80", "A81", "A82", "A83", "A84", "A85", "A86", "A87", "A88", "A89"]
outputs = ["X"]

[[stage]]
out = "X"
f = "(A0.A1)+(A2.A3)+(A4.A5)+(A6.A7)+(A8.A9)+(A10.A11)+(A12.A13)+(A14.A15)+(A16.A17)+(A18.A19)+(A20.A21)+(A22.A23)+(A24.A25)+(A26.A27)+(A28.A29)+(A30.A31)+(A32.A33)+(A34.A35)+(A36.A37)+(A38.A39)+(A40.A41)+(A42.A43)+(A44.A45)+(A46.A47)+(A48.A49)+(A50.A51)+(A52.A53)+(A54.A55)+(A56.A57)+(A58.A59)+(A60.A61)+(A62.A63)+(A64.A65)+(A66.A67)+(A68.A69)+(A70.A71)+(A72.A73)+(A74.A75)+(A76.A77)+(A78.A79)+(A80.A81)+(A82.A83)+(A84.A85)+(A86.A87)+(A88.A89)"
