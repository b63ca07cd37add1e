[[gate]]
name = "aoi22"
spellings = ["(A.B)+(C.D)", "(A.B)+(C.D.E)"]
