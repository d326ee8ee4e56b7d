# Liberty reader for the project's own libraries
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import CharacteriseError

TOKENS = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"]+|"', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.args and group.args[0] == name:
                return group
        raise CharacteriseError(f"no {kind} {name} in {self.kind} {' '.join(self.args)}")

    def one(self, kind):
        found = self.children(kind)
        if len(found) != 1:
            raise CharacteriseError(f"{len(found)} {kind} groups in {self.kind} {' '.join(self.args)}, expected one")
        return found[0]


def _words(text):
    return [token for token in TOKENS.findall(text) if not token.startswith("/*") and token != "\\\n"]


def _strip(token):
    return token[1:-1] if token.startswith('"') else token


# Read a Liberty file into groups; a file that does not parse stops the reader
def read(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such Liberty file")
    tokens = _words(path.read_text())
    position = 0
    if '"' in tokens:
        raise CharacteriseError(f"{path}: unclosed string")

    def fail(reason):
        raise CharacteriseError(f"{path}: {reason} near token {position}")

    def group(kind, args):
        nonlocal position
        node = Group(kind, args)
        while position < len(tokens):
            token = tokens[position]
            if token == "}":
                if kind == "file":
                    fail("unmatched }")
                position += 1
                return node
            name = token
            position += 1
            if position >= len(tokens):
                fail("unexpected end")
            if tokens[position] == ":":
                position += 1
                if position >= len(tokens) or tokens[position] in ("{", "}", "(", ")", ";", ":", ","):
                    fail(f"no value for {name}")
                value = _strip(tokens[position])
                position += 1
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
                node.attributes[name] = value
            elif tokens[position] == "(":
                position += 1
                values = []
                while position < len(tokens) and tokens[position] != ")":
                    if tokens[position] != ",":
                        values.append(_strip(tokens[position]))
                    position += 1
                position += 1
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    node.groups.append(group(name, values))
                else:
                    if position < len(tokens) and tokens[position] == ";":
                        position += 1
                    node.attributes[name] = values
            else:
                fail(f"unexpected {tokens[position]!r} after {name}")
        if kind != "file":
            fail(f"unclosed group {kind}")
        return node

    top = group("file", [])
    libraries = top.children("library")
    if len(libraries) != 1:
        raise CharacteriseError(f"{path}: {len(libraries)} library groups, expected one")
    return libraries[0]


def numbers(values):
    text = ",".join(values) if isinstance(values, list) else values
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise CharacteriseError(f"garbled numbers: {text[:60]}") from None


# Return a table as its two indices and rows, taking the indices from the template where the table has none
def table(library, group):
    templates = library.children("lu_table_template") + library.children("power_lut_template")
    named = [template for template in templates if template.args[:1] == group.args[:1]]
    if not named:
        raise CharacteriseError(f"table {group.kind}: no template {' '.join(group.args)}")
    template = named[0]
    first = numbers(group.attributes.get("index_1", template.attributes.get("index_1", [])))
    second = numbers(group.attributes.get("index_2", template.attributes.get("index_2", ["0"])))
    rows = [numbers(row) for row in group.attributes["values"]]
    if len(rows) != len(first) and not (len(rows) == 1 and "index_2" not in template.attributes):
        raise CharacteriseError(f"table {group.kind}: {len(rows)} rows for {len(first)} index points")
    return first, second, rows


# Interpolate a table bilinearly, inside its index range only
def lookup(first, second, rows, x, y=None):
    if not (first[0] <= x <= first[-1]) or (len(rows) > 1 and not (second[0] <= y <= second[-1])):
        raise CharacteriseError(f"lookup at {x}, {y} lies outside the table")
    if len(rows) == 1:
        return float(np.interp(x, first, rows[0]))
    column = [float(np.interp(y, second, row)) for row in rows]
    return float(np.interp(x, first, column))
