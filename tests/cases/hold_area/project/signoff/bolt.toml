[library]
cells = ["DLYS2_1", "PDLY2_1"]
