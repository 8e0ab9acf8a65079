"""Boolean expressions in the Liberty syntax that the cell descriptions and the sign-off share."""

import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])|(?P<mark>[()!&|^]))")
OPERATORS = {"&": lambda values: all(values), "|": lambda values: any(values), "^": lambda values: sum(values) % 2 == 1}


class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class Expression:
    text: str
    tree: tuple

    def names(self):
        found = []

        def walk(node):
            if node[0] == "name" and node[1] not in found:
                found.append(node[1])
            for child in node[2:] if node[0] == "op" else node[1:] if node[0] == "not" else ():
                walk(child)

        walk(self.tree)
        return found

    def __call__(self, values):
        def value(node):
            kind = node[0]
            if kind == "constant":
                return node[1]
            if kind == "name":
                if node[1] not in values:
                    raise LogicError(f"{self.text}: no value for {node[1]}")
                bit = values[node[1]]
                if bit not in (0, 1):
                    raise LogicError(f"{self.text}: {node[1]} is {bit!r}, not 0 or 1")
                return bit
            if kind == "not":
                return 1 - value(node[1])
            return int(OPERATORS[node[1]]([value(child) for child in node[2:]]))

        return value(self.tree)


def tokens(text):
    found, at = [], 0
    while at < len(text.rstrip()):
        match = TOKEN.match(text, at)
        if not match:
            raise LogicError(f"{text}: cannot read {text[at:].strip()[:12]!r}")
        found.append((match.lastgroup, match.group(match.lastgroup)))
        at = match.end()
    return found


def parse(text):
    """An expression of names, 0 and 1 with !, &, | and ^. Two different operators may not share a
    level without parentheses, so no reading depends on a precedence that the writer assumed."""
    if not isinstance(text, str) or not text.strip():
        raise LogicError(f"{text!r} is not an expression")
    items = tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else ("end", "")

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def primary():
        kind, value = peek()
        if kind == "name":
            take()
            return ("name", value)
        if kind == "constant":
            take()
            return ("constant", int(value))
        if value == "!":
            take()
            return ("not", primary())
        if value == "(":
            take()
            inner = expression()
            if peek()[1] != ")":
                raise LogicError(f"{text}: a parenthesis is not closed")
            take()
            return inner
        raise LogicError(f"{text}: expected a name, 0, 1, ! or (, found {value or 'the end'!r}")

    def expression():
        operands = [primary()]
        operator = None
        while peek()[1] in OPERATORS:
            _, mark = take()
            if operator is not None and mark != operator:
                raise LogicError(f"{text}: {operator} and {mark} share a level without parentheses")
            operator = mark
            operands.append(primary())
        return operands[0] if operator is None else ("op", operator, *operands)

    tree = expression()
    if position != len(items):
        raise LogicError(f"{text}: unexpected {items[position][1]!r}")
    return Expression(text, tree)
