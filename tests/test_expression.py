import dataclasses

import pytest

from boltcell.expression import (MAX_NESTING, MAX_STACK, And, ExpressionError, Lit, Or, literals, parse, render,
                                 signals, value)


# TREES

@pytest.mark.parametrize("text, tree", [
    ("A", Lit("A")),
    ("A.B", And((Lit("A"), Lit("B")))),
    ("A+B", Or((Lit("A"), Lit("B")))),
    ("A.B+C", Or((And((Lit("A"), Lit("B"))), Lit("C")))),
    ("A+B.C", Or((Lit("A"), And((Lit("B"), Lit("C")))))),
    ("(A.B)+(C.(D+E))", Or((And((Lit("A"), Lit("B"))), And((Lit("C"), Or((Lit("D"), Lit("E")))))))),
    ("((A.B).C)", And((Lit("A"), Lit("B"), Lit("C")))),
    ("A+(B+(C+D))", Or((Lit("A"), Lit("B"), Lit("C"), Lit("D")))),
    ("(((A)))", Lit("A")),
    ("A*2", Lit("A", 2)),
    ("A*1", Lit("A", 1)),
    ("A*8.B", And((Lit("A", 8), Lit("B")))),
    (" A *2 . ( T1 + _s9 ) ", And((Lit("A", 2), Or((Lit("T1"), Lit("_s9")))))),
    ("!(A.B)", And((Lit("A"), Lit("B")))),
    ("!((A.SN)+(T1.S))", Or((And((Lit("A"), Lit("SN"))), And((Lit("T1"), Lit("S")))))),
])
def test_tree(text, tree):
    assert parse(text) == tree


def test_tree_is_immutable_and_hashable():
    tree = parse("(A.B)+C*2")
    with pytest.raises(dataclasses.FrozenInstanceError):
        tree.items = ()
    assert hash(tree) == hash(parse("(A.B)+C*2"))
    assert isinstance(tree.items, tuple)


def test_helpers():
    tree = parse("(A.SN)+(T1.S)+A*2")
    assert signals(tree) == ["A", "SN", "T1", "S"]
    assert [literal.depth for literal in literals(tree)] == [1, 1, 1, 1, 2]
    assert value(tree, {"A": 0, "SN": 1, "T1": 1, "S": 1})
    assert not value(tree, {"A": 0, "SN": 1, "T1": 0, "S": 1})
    for text in ("(A.B)+(C.(D+E))", "A*3+B.C", "A.(B+C.(D+E*2))"):
        assert parse(render(parse(text))) == parse(text)


# ERRORS

@pytest.mark.parametrize("text, position, fragment", [
    ("", 0, "expected a signal name"),
    ("   ", 3, "expected a signal name"),
    ("A.", 2, "found end of expression"),
    ("A+", 2, "found end of expression"),
    ("A..B", 2, "found '.'"),
    ("A.+B", 2, "found '+'"),
    ("+A", 0, "found '+'"),
    (".A", 0, "found '.'"),
    ("()", 1, "found ')'"),
    ("A.()", 3, "found ')'"),
    ("(A.B", 4, "expected ')' to close '(' at position 0"),
    ("((A.B)+C", 8, "expected ')' to close '(' at position 0"),
    ("A.B)", 3, "unbalanced ')'"),
    ("(A))", 3, "unbalanced ')'"),
    (")A(", 0, "found ')'"),
    ("A B", 2, "expected '.', '+' or end of expression"),
    ("A(B)", 1, "expected '.', '+' or end of expression"),
    ("A&B", 1, "unexpected character '&'"),
    ("A|B", 1, "unexpected character '|'"),
    ("A.B'", 3, "unexpected character"),
    ("A-1", 1, "unexpected character '-'"),
    ("é", 0, "unexpected character"),
    ("1A", 0, "found number '1'"),
    ("A*0", 2, "bad stack depth '0'"),
    ("A*00", 2, "bad stack depth"),
    ("A*02", 2, "bad stack depth"),
    ("A*", 2, "expected a stack depth"),
    ("A*B", 2, "expected a stack depth"),
    ("A*-1", 2, "unexpected character '-'"),
    ("A*1.5", 2, "bad stack depth"),
    ("A*2B", 2, "bad stack depth"),
    ("A**2", 2, "expected a stack depth"),
    ("A*2*2", 3, "found '*'"),
    ("(A.B)*2", 5, "stack depth applies to a signal name only"),
    ("*2", 0, "found '*'"),
    ("!A", 1, "expected '(' after the inversion"),
    ("!", 1, "expected '(' after the inversion"),
    ("!()", 2, "found ')'"),
    ("!(A", 3, "expected ')' to close '(' at position 1"),
    ("!(A)+B", 0, "must enclose the whole expression"),
    ("!(A).B", 0, "must enclose the whole expression"),
    ("A.!B", 2, "inversion inside a stage"),
    ("!(A.!(B))", 4, "inversion inside a stage"),
    ("!(!(A))", 2, "inversion inside a stage"),
    ("!!(A)", 1, "expected '(' after the inversion"),
    ("(!A)", 1, "inversion inside a stage"),
    ("A*9", 2, "stack depth 9 is more than the 8 a stage may stack"),
    ("A*12.B", 2, "stack depth 12 is more than the 8"),
    ("B.A*99999999999999999999", 4, "stack depth 99999999999999999999 is more than the 8"),
    ("A*" + "9" * 5000, 2, "is more than the 8 a stage may stack"),
    ("(" * 33 + "A" + ")" * 33, 32, "parentheses nest deeper than 32 levels"),
    ("!(" + "(" * 32 + "A" + ")" * 33, 33, "parentheses nest deeper than 32 levels"),
    ("A+" + "(B." * 40 + "C" + ")" * 40, 98, "parentheses nest deeper than 32 levels"),
    ("(" * 2000 + "A" + ")" * 2000, 32, "parentheses nest deeper than 32 levels"),
    ("(" * 100000, 32, "parentheses nest deeper than 32 levels"),
])
def test_error(text, position, fragment):
    with pytest.raises(ExpressionError) as caught:
        parse(text)
    assert caught.value.position == position
    assert fragment in str(caught.value)
    assert f"position {position}" in str(caught.value)
    assert isinstance(caught.value, ValueError)


# LIMITS

def test_limits():
    assert (MAX_NESTING, MAX_STACK) == (32, 8)


def test_deepest_stack_passes():
    assert parse("A*8") == Lit("A", 8)


def test_deepest_nesting_passes():
    assert parse("(" * 32 + "A" + ")" * 32) == Lit("A")
    assert parse("!(" + "(" * 31 + "A.B" + ")" * 32) == And((Lit("A"), Lit("B")))
    assert parse("(A." * 32 + "B" + ")" * 32) == And(tuple(Lit(name) for name in "A" * 32 + "B"))


def test_nesting_counts_open_parentheses_only():
    text = "+".join(["(" * 32 + "A" + ")" * 32] * 100)
    assert parse(text) == Or((Lit("A"),) * 100)


def test_long_flat_expression_passes():
    names = [f"S{index}" for index in range(20000)]
    assert signals(parse("+".join(".".join(names[i:i + 4]) for i in range(0, len(names), 4)))) == names


def test_not_a_string():
    with pytest.raises(TypeError):
        parse(None)
