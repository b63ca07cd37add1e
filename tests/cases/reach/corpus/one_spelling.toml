[[gate]]
name = "and2"
spellings = ["A.B"]
