# Liberty boolean expressions

import re
from functools import lru_cache

# Operators bind as in Liberty, inversion tightest, then XOR, then AND, then OR,
# and the ternary loosest of all. Two operands side by side are refused rather
# than read as AND.

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([0-9][A-Za-z0-9_]*)|(.))")


def _tokens(expression):
    """Split an expression into (kind, text) pairs."""
    if not isinstance(expression, str):
        raise ValueError(f"expression {expression!r} is not a string")
    found = []
    text = expression.rstrip()
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match.group(1):
            found.append(("name", match.group(1)))
        elif match.group(2):
            if match.group(2) not in ("0", "1"):
                raise ValueError(f"expression '{expression}' holds '{match.group(2)}', "
                                 f"which is neither a name nor 0 or 1")
            found.append(("constant", match.group(2)))
        elif match.group(3):
            symbol = match.group(3)
            if symbol not in "!'&*|+^?:()":
                raise ValueError(f"expression '{expression}' holds the unknown symbol '{symbol}'")
            found.append(("symbol", symbol))
        position = match.end()
    return found


class _Parser:
    """Recursive descent over the token list, building nested tuples."""

    def __init__(self, expression):
        self.expression = expression
        self.tokens = _tokens(expression)
        self.position = 0

    def fail(self, message):
        raise ValueError(f"expression '{self.expression}' is garbled: {message}")

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return ("end", "")

    def take(self, symbol):
        if self.peek() == ("symbol", symbol):
            self.position += 1
            return True
        return False

    def parse(self):
        if not self.tokens:
            self.fail("it is empty")
        tree = self.ternary()
        if self.position != len(self.tokens):
            kind, text = self.peek()
            self.fail(f"unexpected '{text}' after a complete operand")
        return tree

    def ternary(self):
        condition = self.disjunction()
        if not self.take("?"):
            return condition
        when_true = self.ternary()
        if not self.take(":"):
            self.fail("'?' without its ':'")
        when_false = self.ternary()
        return ("?", condition, when_true, when_false)

    def disjunction(self):
        tree = self.conjunction()
        while self.take("|") or self.take("+"):
            tree = ("|", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.exclusive()
        while self.take("&") or self.take("*"):
            tree = ("&", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.unary()
        while self.take("^"):
            tree = ("^", tree, self.unary())
        return tree

    def unary(self):
        if self.take("!"):
            return ("!", self.unary())
        tree = self.primary()
        while self.take("'"):
            tree = ("!", tree)
        return tree

    def primary(self):
        kind, text = self.peek()
        if kind == "name":
            self.position += 1
            return ("name", text)
        if kind == "constant":
            self.position += 1
            return ("constant", int(text))
        if self.take("("):
            tree = self.ternary()
            if not self.take(")"):
                self.fail("'(' without its ')'")
            return tree
        if kind == "end":
            self.fail("an operand is missing at the end")
        self.fail(f"an operand is missing before '{text}'")


@lru_cache(maxsize=None)
def parse(expression):
    """Tree of an expression as nested tuples."""
    return _Parser(expression).parse()


def _collect(tree, found):
    if tree[0] == "name":
        found.add(tree[1])
    elif tree[0] != "constant":
        for branch in tree[1:]:
            _collect(branch, found)
    return found


def names(expression):
    """Signal names that an expression reads."""
    return _collect(parse(expression), set())


def _value(tree, values, expression):
    operator = tree[0]
    if operator == "constant":
        return tree[1]
    if operator == "name":
        if tree[1] not in values:
            raise ValueError(f"expression '{expression}' reads '{tree[1]}', which has no value")
        value = values[tree[1]]
        if value not in (0, 1):
            raise ValueError(f"'{tree[1]}' in expression '{expression}' is {value!r}, not 0 or 1")
        return int(value)
    if operator == "!":
        return 1 - _value(tree[1], values, expression)
    if operator == "?":
        branch = tree[2] if _value(tree[1], values, expression) else tree[3]
        return _value(branch, values, expression)
    left = _value(tree[1], values, expression)
    right = _value(tree[2], values, expression)
    if operator == "&":
        return left & right
    if operator == "|":
        return left | right
    return left ^ right


def evaluate(expression, values):
    """Value 0 or 1 of an expression over named 0/1 values.

    Every name must have a value, also one that an untaken branch reads, so a
    misspelt name fails on the first evaluation.
    """
    tree = parse(expression)
    missing = sorted(_collect(tree, set()) - set(values))
    if missing:
        raise ValueError(f"expression '{expression}' reads {', '.join(repr(name) for name in missing)}, "
                         f"which have no value")
    return _value(tree, values, expression)
