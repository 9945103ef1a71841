"""Liberty Boolean expressions."""

from __future__ import annotations

import itertools
import re

from .errors import LibertyError


_EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'^*&+|()]))")


class Expr:
    def __init__(self, node: tuple):
        self.node = node

    def variables(self) -> set[str]:
        found = set()
        stack = [self.node]
        while stack:
            node = stack.pop()
            if node[0] == "var":
                found.add(node[1])
            elif node[0] != "const":
                stack.extend(node[1:])
        return found

    def evaluate(self, values: dict[str, bool]) -> bool:
        return _evaluate(self.node, values)

    def __repr__(self) -> str:
        return f"Expr({self.node!r})"


def _evaluate(node: tuple, values: dict[str, bool]) -> bool:
    kind = node[0]
    if kind == "var":
        if node[1] not in values:
            raise LibertyError(f"no value given for variable {node[1]}")
        return bool(values[node[1]])
    if kind == "const":
        return node[1]
    if kind == "not":
        return not _evaluate(node[1], values)
    left, right = _evaluate(node[1], values), _evaluate(node[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


class _ExpressionParser:
    def __init__(self, text: str):
        self.text = text
        self.tokens = []
        position = 0
        stripped = text.rstrip()
        while position < len(stripped):
            match = _EXPRESSION_TOKEN.match(stripped, position)
            if match is None:
                character = stripped[position:].lstrip()[:1]
                raise LibertyError(f"unexpected character {character!r} in expression {text!r}")
            if match.group(1):
                self.tokens.append(("var", match.group(1)))
            elif match.group(2):
                self.tokens.append(("const", match.group(2) == "1"))
            else:
                self.tokens.append(("op", match.group(3)))
            position = match.end()
        self.position = 0

    def peek(self) -> tuple | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def error(self, message: str) -> LibertyError:
        return LibertyError(f"{message} in expression {self.text!r}")

    def disjunction(self) -> tuple:
        node = self.conjunction()
        while self.peek() in (("op", "+"), ("op", "|")):
            self.position += 1
            node = ("or", node, self.conjunction())
        return node

    def conjunction(self) -> tuple:
        node = self.exclusive()
        while True:
            token = self.peek()
            if token in (("op", "*"), ("op", "&")):
                self.position += 1
            elif token is None or not (token[0] in ("var", "const") or token in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self.exclusive())

    def exclusive(self) -> tuple:
        node = self.unary()
        while self.peek() == ("op", "^"):
            self.position += 1
            node = ("xor", node, self.unary())
        return node

    def unary(self) -> tuple:
        if self.peek() == ("op", "!"):
            self.position += 1
            return ("not", self.unary())
        node = self.primary()
        while self.peek() == ("op", "'"):
            self.position += 1
            node = ("not", node)
        return node

    def primary(self) -> tuple:
        token = self.peek()
        if token is None:
            raise self.error("unexpected end")
        self.position += 1
        if token[0] in ("var", "const"):
            return token
        if token == ("op", "("):
            node = self.disjunction()
            if self.peek() != ("op", ")"):
                raise self.error("missing ')'")
            self.position += 1
            return node
        raise self.error(f"unexpected {token[1]!r}")


def expression(text: str) -> Expr:
    parser = _ExpressionParser(text)
    if not parser.tokens:
        raise LibertyError(f"empty expression {text!r}")
    node = parser.disjunction()
    if parser.peek() is not None:
        raise parser.error(f"unexpected {parser.peek()[1]!r}")
    return Expr(node)


def equivalent(a: Expr, b: Expr, variables: list[str]) -> bool:
    for states in itertools.product((False, True), repeat=len(variables)):
        values = dict(zip(variables, states))
        if a.evaluate(values) != b.evaluate(values):
            return False
    return True
