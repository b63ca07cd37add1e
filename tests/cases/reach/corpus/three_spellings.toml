[[gate]]
name = "and3"
spellings = ["A.B.C", "C.B.A", "B.A.C"]
