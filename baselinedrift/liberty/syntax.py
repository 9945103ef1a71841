"""Liberty syntax tree, tokenizer and parser."""

from __future__ import annotations

import bisect
import gzip
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import LibertyError, _fail


# Syntax tree

@dataclass
class Group:
    kind: str
    args: list[str]
    attributes: list[tuple[str, object]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)
    line: int = 0

    def attribute(self, name: str) -> object | None:
        for key, value in self.attributes:
            if key == name:
                return value
        return None

    def all(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]


# Tokenizer

_TOKEN = re.compile(r"""
    \s*+(?:\\\r?\n\s*+)*+
    (?:
        (?P<end>\Z)
      | (?P<comment>/\*.*?\*/)
      | (?P<open_comment>/\*)
      | (?P<string>"[^"\\\n]*(?:(?:\\\r?\n|\\.)[^"\\\n]*)*")
      | (?P<open_string>")
      | (?P<punct>[{}():;,])
      | (?P<word>(?:[^\s{}():;,"\\/]|/(?!\*))+)
      | (?P<bad>.)
    )
""", re.VERBOSE | re.DOTALL)

_CONTINUATION = re.compile(r"\\\r?\n")


class _Lines:
    def __init__(self, text: str):
        self.breaks = [match.start() for match in re.finditer("\n", text)]

    def __call__(self, offset: int) -> int:
        return bisect.bisect_left(self.breaks, offset) + 1


def _tokens(text: str, source: str, lines: _Lines) -> list[tuple[str, str, int, int]]:
    tokens = []
    for match in _TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "comment":
            continue
        if kind == "end":
            break
        value = match.group(kind)
        start = match.start(kind)
        if kind == "string":
            value = _CONTINUATION.sub("", value[1:-1])
        elif kind == "open_comment":
            raise _fail(source, lines(start), "comment is not closed")
        elif kind == "open_string":
            raise _fail(source, lines(start), "string is not closed on its line")
        elif kind == "bad":
            raise _fail(source, lines(start), f"unexpected character {value!r}")
        tokens.append((kind, value, start, match.end()))
    return tokens


# Parser

class _Parser:
    def __init__(self, text: str, source: str):
        self.text = text
        self.source = source
        self.lines = _Lines(text)
        self.tokens = _tokens(text, source, self.lines)
        self.position = 0

    def error(self, message: str, token: tuple | None = None):
        if token is None:
            token = self.peek()
        if token is None:
            token = self.tokens[-1] if self.tokens else ("", "", 0)
        return _fail(self.source, self.lines(token[2]), message)

    def peek(self) -> tuple | None:
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self) -> tuple:
        token = self.peek()
        if token is None:
            raise self.error("unexpected end of text")
        self.position += 1
        return token

    def expect(self, punct: str, context: str) -> None:
        token = self.peek()
        if token is None or token[0] != "punct" or token[1] != punct:
            found = "end of text" if token is None else repr(token[1])
            raise self.error(f"expected '{punct}' {context}, found {found}", token)
        self.position += 1

    def arguments(self, name: str) -> list[str]:
        self.expect("(", f"after {name}")
        values = []
        token = self.take()
        if token[0] == "punct" and token[1] == ")":
            return values
        while True:
            if token[0] not in ("word", "string"):
                raise self.error(f"expected a value in the arguments of {name}, found {token[1]!r}", token)
            values.append(token[1])
            token = self.take()
            if token[0] == "punct" and token[1] == ")":
                return values
            if token[0] != "punct" or token[1] != ",":
                raise self.error(f"expected ',' or ')' in the arguments of {name}, found {token[1]!r}", token)
            token = self.take()

    def statement(self, parent: Group) -> None:
        token = self.take()
        if token[:2] == ("punct", "}"):
            raise self.error("'}' closes no open group", token)
        if token[0] != "word":
            raise self.error(f"expected an attribute or group name, found {token[1]!r}", token)
        name = token[1]
        following = self.peek()
        if following is None:
            raise self.error(f"unexpected end of text after {name}", token)

        # simple attribute
        if following[:2] == ("punct", ":"):
            self.position += 1
            value = self.take()
            if value[0] not in ("word", "string"):
                raise self.error(f"expected a value for {name}, found {value[1]!r}", value)
            end = self.peek()
            if end is not None and end[:2] == ("punct", ";"):
                self.position += 1

            # The kit's INVBUF and SEQ files end some area lines without ';', as OpenSTA
            # and Yosys accept. We take that only where the value ends its line.
            elif end is None or "\n" in self.text[value[3]:end[2]]:
                pass
            else:
                raise self.error(f"missing ';' after the value of {name}", token)
            parent.attributes.append((name, value[1]))
            return

        if following[:2] != ("punct", "("):
            raise self.error(f"expected ':' or '(' after {name}, found {following[1]!r}", following)
        args = self.arguments(name)
        end = self.peek()

        # complex attribute
        if end is not None and end[:2] == ("punct", ";"):
            self.position += 1
            parent.attributes.append((name, args))
            return

        # group
        if end is None or end[:2] != ("punct", "{"):
            raise self.error(f"missing ';' or '{{' after {name} (...)", token)
        self.position += 1
        group = Group(name, args, line=self.lines(token[2]))
        self.body(group)
        parent.groups.append(group)

    def body(self, group: Group) -> None:
        while True:
            token = self.peek()
            if token is None:
                raise self.error(f"group {group.kind} from line {group.line} is not closed")
            if token[:2] == ("punct", "}"):
                self.position += 1
                return
            self.statement(group)


def parse(text: str, source: str = "<text>") -> Group:
    parser = _Parser(text, source)
    top = Group("", [])
    while parser.peek() is not None:
        parser.statement(top)
    if top.attributes or len(top.groups) != 1:
        raise _fail(source, None, f"expected exactly one top-level group, found "
                    f"{len(top.groups)} groups and {len(top.attributes)} attributes")
    return top.groups[0]


def read_text(path) -> str:
    path = Path(path)
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rb") as stream:
                data = stream.read()
        else:
            data = path.read_bytes()
    except (OSError, EOFError) as error:
        raise LibertyError(f"{path}: cannot read Liberty file ({error})") from error
    return data.decode("latin-1")


def read(path) -> Group:
    return parse(read_text(path), str(path))


def numbers(text_or_list) -> list[float]:
    parts = [text_or_list] if isinstance(text_or_list, str) else list(text_or_list)
    result = []
    for part in parts:
        if not isinstance(part, str):
            raise LibertyError(f"expected a quoted list of numbers, found {part!r}")
        for item in part.split(","):
            try:
                value = float(item)
            except ValueError:
                raise LibertyError(f"not a number: {item!r} in {part!r}") from None
            if not math.isfinite(value):
                raise LibertyError(f"not a finite number: {item!r} in {part!r}")
            result.append(value)
    if not result:
        raise LibertyError(f"empty list of numbers: {text_or_list!r}")
    return result
