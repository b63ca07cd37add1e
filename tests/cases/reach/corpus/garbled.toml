[[gate]]
name = "aoi21"
spellings = ["(A.B)+C", "C+(A.B)"
