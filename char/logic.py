"""Liberty function expressions"""

import itertools
import re


class FunctionError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            break
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", int(constant)))
        elif symbol in "!'&*|+^()":
            tokens.append(("symbol", symbol))
        elif not symbol.isspace():
            raise FunctionError(f"function '{text}' holds the character '{symbol}'")
        position = match.end()
    return tokens


class _Parser:
    """Recursive descent in Liberty's precedence: ! and ' first, then ^, then & * and a space, then | and +."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.at += 1
        return token

    def parse(self):
        if not self.tokens:
            raise FunctionError("function is empty")
        tree = self.either()
        if self.at != len(self.tokens):
            raise FunctionError(f"function '{self.text}' has a stray '{self.peek()[1]}'")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in (("symbol", "|"), ("symbol", "+")):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while True:
            kind, value = self.peek()
            if (kind, value) in (("symbol", "&"), ("symbol", "*")):
                self.take()
                tree = ("and", tree, self.exclusive())
            elif kind in ("name", "constant") or (kind, value) in (("symbol", "!"), ("symbol", "(")):
                tree = ("and", tree, self.exclusive())
            else:
                return tree

    def exclusive(self):
        tree = self.negated()
        while self.peek() == ("symbol", "^"):
            self.take()
            tree = ("xor", tree, self.negated())
        return tree

    def negated(self):
        if self.peek() == ("symbol", "!"):
            self.take()
            return ("not", self.negated())
        tree = self.atom()
        while self.peek() == ("symbol", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def atom(self):
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "constant":
            return ("constant", value)
        if (kind, value) == ("symbol", "("):
            tree = self.either()
            if self.take() != ("symbol", ")"):
                raise FunctionError(f"function '{self.text}' has an unclosed '('")
            return tree
        raise FunctionError(f"function '{self.text}' has '{value}' where a pin was expected")


def parse(text):
    """Return the expression tree of a Liberty function, refusing a garbled one."""
    if not isinstance(text, str):
        raise FunctionError(f"function {text!r} is not text")
    return _Parser(text).parse()


def pins(tree):
    """Return the pin names that a tree reads, in order of appearance."""
    found = []

    def walk(node):
        if node[0] == "pin":
            if node[1] not in found:
                found.append(node[1])
        elif node[0] != "constant":
            for child in node[1:]:
                walk(child)

    walk(tree)
    return found


def evaluate(tree, levels):
    """Return 0 or 1 for a dict of pin levels."""
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise FunctionError(f"function reads pin {tree[1]}, which has no level")
        return int(levels[tree[1]])
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def side_states(tree, inputs, pin):
    """Return the levels of the other inputs under which pin toggles the output, with the sense each gives."""
    others = [name for name in inputs if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        low = evaluate(tree, {**levels, pin: 0})
        high = evaluate(tree, {**levels, pin: 1})
        if low != high:
            found.append((levels, "positive_unate" if high > low else "negative_unate"))
    return found


def timing_sense(tree, inputs, pin):
    """Return the Liberty timing_sense of pin to the output, or None where pin never moves it."""
    senses = {sense for _, sense in side_states(tree, inputs, pin)}
    if not senses:
        return None
    return senses.pop() if len(senses) == 1 else "non_unate"


def verilog(tree):
    """Return a Verilog expression for a tree."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{verilog(tree[1])}" if tree[1][0] in ("pin", "constant") else f"~({verilog(tree[1])})"
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog(tree[1])} {symbol} {verilog(tree[2])})"


def when(levels):
    """Return a Liberty when condition for a dict of pin levels."""
    return "&".join(name if level else f"!{name}" for name, level in levels.items())
