"""Enough of a Liberty reader for the FO4 checks: a cell's pin capacitances and its delay tables."""

import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class LibertyReadError(Exception):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def _tokens(path, text):
    for match in TOKEN.finditer(text):
        word = match.group()
        if word.isspace() or word.startswith("/*") or word == "\\\n":
            continue
        yield word


def read(path):
    """The library group of a Liberty file; anything it cannot read fails and names the file."""
    path = Path(path)
    try:
        words = list(_tokens(path, path.read_text()))
    except OSError as error:
        raise LibertyReadError(f"{path}: {error.strerror}") from None
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise LibertyReadError(f"{path}: ends inside a group")
        word = words[position]
        if expected is not None and word != expected:
            raise LibertyReadError(f"{path}: '{expected}' expected at token {position}, found '{word}'")
        position += 1
        return word

    def peek():
        if position >= len(words):
            raise LibertyReadError(f"{path}: ends inside a group")
        return words[position]

    def group(kind):
        nonlocal position
        take("(")
        arguments = []
        while peek() != ")":
            word = take()
            if word != ",":
                arguments.append(word.strip('"'))
        take(")")
        node = Group(kind, arguments[0] if arguments else "")
        take("{")
        while peek() != "}":
            key = take()
            if peek() == ":":
                take(":")
                value = take()
                take(";")
                node.attributes[key] = value.strip('"')
            elif peek() == "(":
                start = position
                take("(")
                depth = 1
                while depth:
                    word = take()
                    depth += {"(": 1, ")": -1}.get(word, 0)
                if position < len(words) and words[position] == "{":
                    position = start
                    node.groups.append(group(key))
                else:
                    values = [word.strip('"') for word in words[start + 1:position - 1] if word != ","]
                    node.attributes.setdefault(key, []).append(values)
                    if position < len(words) and words[position] == ";":
                        take(";")
            else:
                raise LibertyReadError(f"{path}: cannot read '{key} {peek()}' at token {position}")
        take("}")
        return node

    if not words or words[0] != "library":
        raise LibertyReadError(f"{path}: no library group")
    take("library")
    return group("library")


def numbers(text):
    return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]


def cell(library, name):
    for group in library.children("cell"):
        if group.name == name:
            return group
    raise LibertyReadError(f"{library.name}: no cell {name}")


def pin(cell_group, name):
    for group in cell_group.children("pin"):
        if group.name == name:
            return group
    raise LibertyReadError(f"{cell_group.name}: no pin {name}")


def capacitance(cell_group, name):
    try:
        return float(pin(cell_group, name).attributes["capacitance"])
    except KeyError:
        raise LibertyReadError(f"{cell_group.name}: pin {name} has no capacitance") from None


@dataclass
class Table:
    transitions: list
    loads: list
    values: list

    def at(self, transition, load):
        """Bilinear in the table, and straight on past its edges."""
        def bracket(axis, value):
            index = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
            return index - 1, index, (value - axis[index - 1]) / (axis[index] - axis[index - 1])

        row, row_next, across = bracket(self.transitions, transition)
        column, column_next, down = bracket(self.loads, load)
        low = self.values[row][column] + (self.values[row][column_next] - self.values[row][column]) * down
        high = self.values[row_next][column] + (self.values[row_next][column_next] - self.values[row_next][column]) * down
        return low + (high - low) * across


def delay_table(cell_group, output, related, edge, when=None):
    """The cell_rise or cell_fall table of one arc; with when, the group whose when is that."""
    kind = f"cell_{edge}"
    found = []
    for timing in pin(cell_group, output).children("timing"):
        if timing.attributes.get("related_pin") != related:
            continue
        if when is not None and timing.attributes.get("when") != when:
            continue
        for table in timing.children(kind):
            found.append(table)
    if len(found) != 1:
        raise LibertyReadError(f"{cell_group.name}: {len(found)} {kind} tables from {related} to {output}"
                               + (f" when {when}" if when else ""))
    table = found[0]
    try:
        transitions = numbers(table.attributes["index_1"][0][0])
        loads = numbers(table.attributes["index_2"][0][0])
        values = [numbers(row) for row in table.attributes["values"][0]]
    except (KeyError, IndexError, ValueError):
        raise LibertyReadError(f"{cell_group.name}: cannot read the {kind} table from {related} to {output}") from None
    if len(values) != len(transitions) or any(len(row) != len(loads) for row in values):
        raise LibertyReadError(f"{cell_group.name}: the {kind} table from {related} to {output} is not "
                               f"{len(transitions)} by {len(loads)}")
    return Table(transitions, loads, values)
