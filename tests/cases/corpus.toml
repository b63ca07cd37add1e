# SHAPES OF TWO TO FOUR INPUTS
[[gate]]
name = "and2"
spellings = ["A.B", "B.A"]

[[gate]]
name = "or2"
spellings = ["A+B", "B+A"]

[[gate]]
name = "and3"
spellings = ["A.B.C", "C.B.A"]

[[gate]]
name = "or3"
spellings = ["A+B+C", "C+B+A"]

[[gate]]
name = "and2_or"
spellings = ["(A.B)+C", "C+(B.A)"]

[[gate]]
name = "or2_and"
spellings = ["(A+B).C", "C.(B+A)"]

[[gate]]
name = "and4"
spellings = ["A.B.C.D", "D.C.B.A"]

[[gate]]
name = "or4"
spellings = ["A+B+C+D", "D+C+B+A"]

[[gate]]
name = "and3_or"
spellings = ["(A.B.C)+D", "D+(C.B.A)"]

[[gate]]
name = "or3_and"
spellings = ["(A+B+C).D", "D.(C+B+A)"]

[[gate]]
name = "and2_or_or"
spellings = ["(A.B)+C+D", "D+C+(B.A)"]

[[gate]]
name = "or2_and_and"
spellings = ["(A+B).C.D", "D.C.(B+A)"]

[[gate]]
name = "and2_or_and2"
spellings = ["(A.B)+(C.D)", "(D.C)+(B.A)"]

[[gate]]
name = "or2_and_or2"
spellings = ["(A+B).(C+D)", "(D+C).(B+A)"]

[[gate]]
name = "and2_or_and"
spellings = ["((A.B)+C).D", "D.(C+(B.A))"]

[[gate]]
name = "or2_and_or"
spellings = ["((A+B).C)+D", "D+(C.(B+A))"]

# LECTURE EXERCISES
[[gate]]
name = "lecture_abc_def"
spellings = ["(A.B.C)+(D.(E+F))", "(D.(F+E))+(C.B.A)"]

[[gate]]
name = "lecture_ab_dc_bcd"
spellings = ["(A.B)+(D.C)+(B.C.D)", "(D.C.B)+(C.D)+(B.A)"]

[[gate]]
name = "lecture_abc_d"
spellings = ["(A+B+C).D", "D.(C+B+A)"]

[[gate]]
name = "lecture_ab_c"
spellings = ["(A.B)+C", "C+(B.A)"]

[[gate]]
name = "lecture_one_trail"
spellings = ["(A.B)+(C.(D+E))", "((E+D).C)+(B.A)"]

# NAMED GATES
[[gate]]
name = "AOI21"
spellings = ["(A.B)+C", "C+(A.B)"]

[[gate]]
name = "AOI22"
spellings = ["(A.B)+(C.D)", "(C.D)+(A.B)"]

[[gate]]
name = "OAI22"
spellings = ["(A+B).(C+D)", "(C+D).(A+B)"]

[[gate]]
name = "AOI221"
spellings = ["(A.B)+(C.D)+E", "(A.B)+E+(C.D)"]

[[gate]]
name = "AOI222"
spellings = ["(A.B)+(C.D)+(E.F)", "(F.E)+(D.C)+(B.A)"]

# REPEATED SIGNALS AND STACKS
[[gate]]
name = "majority"
spellings = ["(A.B)+(C.(A+B))", "((B+A).C)+(B.A)"]

[[gate]]
name = "stacked_aoi21"
spellings = ["(A*2.B)+C", "C+(B.A*2)"]

[[gate]]
name = "majority_mirror"
spellings = ["(A.B)+(C.(A+B))", "((B+A).C)+(B.A)"]
pmos = "mirror"
