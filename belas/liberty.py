"""Liberty reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]

    def child(self, kind, name=None):
        found = self.children(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}): "
                               f"{len(found)} groups {label}, expected one")
        return found[0]

    def attribute(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}) has no {name}")
        return self.attributes[name]


def _tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            raise LibertyError(f"unreadable text at offset {position}: {text[position:position + 30]!r}")
        position = match.end()
        comment, string, punctuation, continuation, word = match.groups()
        if comment or continuation:
            continue
        if string is not None:
            yield ("string", string[1:-1])
        elif punctuation is not None:
            yield (punctuation, punctuation)
        elif word is not None:
            yield ("word", word)


def _numbers(values):
    numbers = []
    for value in values:
        for item in value.split(","):
            item = item.strip()
            if not item:
                continue
            try:
                numbers.append(float(item))
            except ValueError:
                raise LibertyError(f"not a number in a table: {item!r}") from None
    return numbers


def parse(text):
    """The top group of a Liberty text."""
    tokens = list(_tokens(text))
    position = 0

    def take(kind=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError("the file ends inside a group")
        token = tokens[position]
        if kind and token[0] != kind:
            raise LibertyError(f"expected {kind!r}, found {token[1]!r}")
        position += 1
        return token

    def peek():
        if position >= len(tokens):
            raise LibertyError("the file ends inside a group")
        return tokens[position][0]

    def arguments():
        take("(")
        values = []
        while peek() != ")":
            token = take()
            if token[0] in ("word", "string"):
                values.append(token[1])
            elif token[0] != ",":
                raise LibertyError(f"unexpected {token[1]!r} in an argument list")
        take(")")
        return values

    def body(group):
        while True:
            kind, value = take()
            if kind == "}":
                return group
            if kind != "word":
                raise LibertyError(f"unexpected {value!r} in group {group.kind}")
            following = take()[0]
            if following == ":":
                parts = []
                while peek() not in (";", "}"):
                    parts.append(take()[1])
                if peek() == ";":
                    take(";")
                group.attributes[value] = " ".join(parts)
            elif following == "(":
                position_back()
                args = arguments()
                if position < len(tokens) and tokens[position][0] == "{":
                    take("{")
                    group.groups.append(body(Group(value, args)))
                else:
                    if position < len(tokens) and tokens[position][0] == ";":
                        take(";")
                    group.attributes[value] = args
            else:
                raise LibertyError(f"unexpected token after {value!r}")

    def position_back():
        nonlocal position
        position -= 1

    kind = take("word")[1]
    args = arguments()
    take("{")
    top = body(Group(kind, args))
    if position != len(tokens):
        raise LibertyError("text after the library group")
    return top


def read(path):
    path = Path(path)
    try:
        return parse(path.read_text())
    except OSError as error:
        raise LibertyError(f"{path}: {error}") from None
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def table(group):
    """index_1, index_2 and the rows of values of a table group."""
    index_1 = _numbers(group.attributes.get("index_1", []))
    index_2 = _numbers(group.attributes.get("index_2", []))
    if "values" not in group.attributes:
        raise LibertyError(f"table {group.kind} has no values")
    rows = [_numbers([row]) for row in group.attributes["values"]]
    if not index_1 or any(len(row) != max(len(index_2), 1) for row in rows) \
            or len(rows) != len(index_1):
        raise LibertyError(f"table {group.kind} does not match its indices")
    return index_1, index_2, rows
