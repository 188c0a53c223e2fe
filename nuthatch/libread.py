# =============================================================================
# nuthatch/libread.py    reader for the Liberty files that nuthatch writes
# =============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

from nuthatch import SynthesisError

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.DOTALL)


class LibraryError(SynthesisError):
    """A Liberty file that cannot be read."""


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if len(found) != 1:
            raise LibraryError(f"{self.kind} {self.name}: {len(found)} {kind} groups"
                               + (f" named {name}" if name else ""))
        return found[0]

    def floats(self, attribute):
        """Numbers of a values or index attribute, one list a quoted string."""
        if attribute not in self.attributes:
            raise LibraryError(f"{self.kind} {self.name}: no {attribute}")
        try:
            return [[float(item) for item in text.split(",")] for text in self.attributes[attribute]]
        except ValueError as error:
            raise LibraryError(f"{self.kind} {self.name}: {attribute}: {error}") from error


def tokens(text, path):
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                line = text.count("\n", 0, position) + 1
                raise LibraryError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
            break
        position = match.end()
        if match.group(1) or match.group(4):
            continue
        line = text.count("\n", 0, match.start()) + 1
        if match.group(2):
            found.append(("string", match.group(2)[1:-1], line))
        elif match.group(3):
            found.append((match.group(3), match.group(3), line))
        else:
            found.append(("word", match.group(5), line))
    return found


def read_library(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibraryError(f"{path}: {error.strerror or error}") from error
    stream = tokens(text, path)
    position = 0

    def fail(message):
        line = stream[min(position, len(stream) - 1)][2] if stream else 0
        raise LibraryError(f"{path}:{line}: {message}")

    def expect(kind):
        nonlocal position
        if position >= len(stream) or stream[position][0] != kind:
            fail(f"expected {kind!r}")
        position += 1
        return stream[position - 1][1]

    def statement(parent):
        nonlocal position
        name = expect("word")
        if position < len(stream) and stream[position][0] == ":":
            position += 1
            value = stream[position][1] if position < len(stream) else fail("value missing")
            position += 1
            expect(";")
            parent.attributes[name] = value
            return
        expect("(")
        arguments = []
        while position < len(stream) and stream[position][0] != ")":
            if stream[position][0] in ("word", "string"):
                arguments.append(stream[position][1])
            elif stream[position][0] != ",":
                fail("unexpected token in arguments")
            position += 1
        expect(")")
        if position < len(stream) and stream[position][0] == "{":
            position += 1
            group = Group(name, arguments[0] if arguments else "")
            while position < len(stream) and stream[position][0] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            expect(";")
            parent.attributes[name] = arguments

    root = Group("file", str(path))
    while position < len(stream):
        statement(root)
    return root.one("library")
