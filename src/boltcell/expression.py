import re
from dataclasses import dataclass

MAX_NESTING = 32  # parenthesis levels, which also bounds the parser's recursion
MAX_STACK = 8  # devices in series for one literal


class ExpressionError(ValueError):
    def __init__(self, text, position, message):
        self.text = text
        self.position = position  # index into text, 0 for the first character
        super().__init__(f"position {position} of {text!r}: {message}")


@dataclass(frozen=True)
class Lit:
    name: str
    depth: int = 1  # devices in series for this literal, in both networks


@dataclass(frozen=True)
class And:
    items: tuple


@dataclass(frozen=True)
class Or:
    items: tuple


# TOKENS

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<number>[0-9]+)|(?P<symbol>[.+()!*]))")


def _tokens(text):
    tokens = []
    position = 0
    while True:
        match = _TOKEN.match(text, position)
        if match is None:
            stripped = len(text) - len(text[position:].lstrip())
            if stripped == len(text):
                break
            raise ExpressionError(text, stripped, f"unexpected character {text[stripped]!r}")
        kind = match.lastgroup
        tokens.append((kind, match.group(kind), match.start(kind)))
        position = match.end()
    tokens.append(("end", "", len(text)))
    return tokens


def _describe(token):
    kind, value, _ = token
    if kind == "end":
        return "end of expression"
    if kind == "name":
        return f"signal {value!r}"
    if kind == "number":
        return f"number {value!r}"
    return repr(value)


# PARSER

class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.index = 0
        self.nesting = 0

    def peek(self):
        return self.tokens[self.index]

    def take(self):
        token = self.tokens[self.index]
        self.index += 1
        return token

    def open(self):
        token = self.take()
        self.nesting += 1
        if self.nesting > MAX_NESTING:
            raise ExpressionError(self.text, token[2], f"parentheses nest deeper than {MAX_NESTING} levels")
        return token

    def fail(self, expected, token=None):
        token = token or self.peek()
        raise ExpressionError(self.text, token[2], f"expected {expected}, found {_describe(token)}")

    def stage(self):
        kind, value, position = self.peek()
        if (kind, value) == ("symbol", "!"):
            self.take()
            if self.peek()[:2] != ("symbol", "("):
                self.fail("'(' after the inversion '!'")
            opening = self.open()
            tree = self.sum()
            self.close(opening)
            if self.peek()[0] != "end":
                raise ExpressionError(
                    self.text, position,
                    "the inversion '!' must enclose the whole expression, as a stage inverts only at its output")
        else:
            tree = self.sum()
        if self.peek()[0] != "end":
            token = self.peek()
            if token[:2] == ("symbol", ")"):
                raise ExpressionError(self.text, token[2], "unbalanced ')' with no matching '('")
            self.fail("'.', '+' or end of expression")
        return tree

    def sum(self):
        items = [self.product()]
        while self.peek()[:2] == ("symbol", "+"):
            self.take()
            items.append(self.product())
        return _join(Or, items)

    def product(self):
        items = [self.factor()]
        while self.peek()[:2] == ("symbol", "."):
            self.take()
            items.append(self.factor())
        return _join(And, items)

    def factor(self):
        token = self.peek()
        kind, value, position = token
        if kind == "name":
            self.take()
            return Lit(value, self.depth())
        if (kind, value) == ("symbol", "("):
            opening = self.open()
            tree = self.sum()
            self.close(opening)
            if self.peek()[:2] == ("symbol", "*"):
                raise ExpressionError(self.text, self.peek()[2], "a stack depth applies to a signal name only")
            return tree
        if (kind, value) == ("symbol", "!"):
            raise ExpressionError(
                self.text, position,
                "an inversion inside a stage is not allowed, only the whole expression may be written as !(...)")
        self.fail("a signal name or '('")

    def depth(self):
        if self.peek()[:2] != ("symbol", "*"):
            return 1
        self.take()
        token = self.peek()
        kind, value, position = token
        if kind != "number":
            self.fail("a stack depth (an integer of at least 1) after '*'")
        self.take()
        if value.startswith("0"):
            raise ExpressionError(self.text, position, f"bad stack depth {value!r}, expected an integer of at least 1")
        end = position + len(value)
        follower = self.tokens[self.index]
        after = self.tokens[self.index + 1] if follower[0] != "end" else follower
        glued = follower[0] in ("name", "number") and follower[2] == end
        fraction = follower[:2] == ("symbol", ".") and follower[2] == end and after[0] == "number"
        if glued or fraction:
            raise ExpressionError(self.text, position, "bad stack depth, expected an integer of at least 1")

        # Compare the digit count first, because int() refuses strings of more than 4300 digits.
        if len(value) > len(str(MAX_STACK)) or int(value) > MAX_STACK:
            raise ExpressionError(
                self.text, position, f"stack depth {value} is more than the {MAX_STACK} a stage may stack")
        return int(value)

    def close(self, opening):
        if self.peek()[:2] != ("symbol", ")"):
            token = self.peek()
            raise ExpressionError(
                self.text, token[2],
                f"expected ')' to close '(' at position {opening[2]}, found {_describe(token)}")
        self.take()
        self.nesting -= 1


def _join(kind, items):
    if len(items) == 1:
        return items[0]
    flat = []
    for item in items:
        if isinstance(item, kind):
            flat.extend(item.items)
        else:
            flat.append(item)
    return kind(tuple(flat))


def parse(text):
    """Parse a stage expression f, where the stage drives OUT = !(f)."""
    if not isinstance(text, str):
        raise TypeError("expression must be a string")
    return _Parser(text).stage()


def canonical(tree):
    """The tree with the items of every And and Or sorted by their text, so that no spelling reaches the build."""
    if isinstance(tree, Lit):
        return tree
    items = sorted((canonical(item) for item in tree.items), key=render)
    return type(tree)(tuple(items))


def signals(tree):
    """Signal names of a tree in order of first use."""
    return list(dict.fromkeys(literal.name for literal in literals(tree)))


def literals(tree):
    if isinstance(tree, Lit):
        return [tree]
    found = []
    for item in tree.items:
        found.extend(literals(item))
    return found


def value(tree, values):
    """Value of f (not of the inverted stage output) for a dict of signal values."""
    if isinstance(tree, Lit):
        return bool(values[tree.name])
    if isinstance(tree, And):
        return all(value(item, values) for item in tree.items)
    return any(value(item, values) for item in tree.items)


def render(tree):
    """The tree in the lecture notation, parenthesised so that parse gives it back."""
    if isinstance(tree, Lit):
        return tree.name if tree.depth == 1 else f"{tree.name}*{tree.depth}"
    parts = []
    for item in tree.items:
        inner = render(item)
        parts.append(inner if isinstance(item, Lit) else f"({inner})")
    return ("." if isinstance(tree, And) else "+").join(parts)
