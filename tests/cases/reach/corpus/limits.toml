[[gate]]
name = "four"
spellings = ["(A.B)+(C.D)", "(D.C)+(B.A)"]

[[gate]]
name = "five"
spellings = ["(A.B)+(C.D)+E", "E+(D.C)+(B.A)"]

[[gate]]
name = "stacked_four"
spellings = ["(A*2.B)+(C.D*3)", "(D*3.C)+(B.A*2)"]
