# ==============================================================================
# kit_liberty.py : figures of a kit cell from the kit's Liberty
# ==============================================================================
"""A small reader of Liberty groups and tables, for the kit's own values."""

from __future__ import annotations

import re
from dataclasses import dataclass, field


class LibertyReadError(ValueError):
    """A Liberty text that cannot be read as groups."""


@dataclass
class Group:
    kind:       str
    name:       str
    attributes: dict[str, str] = field(default_factory=dict)
    groups:     list["Group"] = field(default_factory=list)

    def find(self, kind: str, **attributes: str) -> list["Group"]:
        """Groups of a kind whose attributes (and name, given as name=) equal those given."""
        return [g for g in self.groups if g.kind == kind and
                all((g.name if k == "name" else g.attributes.get(k)) == v for k, v in attributes.items())]

    def one(self, kind: str, **attributes: str) -> "Group":
        found = self.find(kind, **attributes)
        if len(found) != 1:
            raise LibertyReadError(f"{self.kind} {self.name}: {len(found)} groups {kind} {attributes or ''}")
        return found[0]


_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def _tokens(text: str) -> list[str]:
    tokens, position = [], 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyReadError(f"cannot read the Liberty text at {text[position:position + 40]!r}")
        position = match.end()
        comment, string, symbol, _, word = match.groups()
        if comment or match.group(4):
            continue
        tokens.append(string if string is not None else symbol if symbol is not None else word)
    return tokens


def parse(text: str) -> Group:
    """The outermost group of a Liberty text."""
    tokens = _tokens(text)
    position = 0

    def group(kind: str) -> Group:
        nonlocal position
        if tokens[position] != "(":
            raise LibertyReadError(f"group {kind} has no name")
        close = tokens.index(")", position)
        name = " ".join(t.strip('"') for t in tokens[position + 1:close] if t != ",")
        position = close + 1
        result = Group(kind, name)
        if tokens[position] != "{":
            raise LibertyReadError(f"group {kind} ({name}) has no body")
        position += 1
        while tokens[position] != "}":
            word = tokens[position]
            position += 1
            if tokens[position] == ":":
                end = tokens.index(";", position)
                result.attributes[word] = " ".join(tokens[position + 1:end]).strip('"')
                position = end + 1
            elif tokens[position] == "(":
                close = tokens.index(")", position)
                if close + 1 < len(tokens) and tokens[close + 1] == "{":
                    result.groups.append(group(word))
                else:
                    values = [t.strip('"') for t in tokens[position + 1:close] if t != ","]
                    result.attributes[word] = ",".join(values)
                    position = close + 1
                    if tokens[position] == ";":
                        position += 1
            else:
                raise LibertyReadError(f"unexpected {tokens[position]!r} after {word!r} in {kind} ({name})")
        position += 1
        return result

    try:
        kind = tokens[position]
        position += 1
        return group(kind)
    except (IndexError, ValueError) as error:
        if isinstance(error, LibertyReadError):
            raise
        raise LibertyReadError("the Liberty text ends inside a group") from error


def cell_text(library_text: str, cell: str) -> str:
    """The text of one cell group, found by brace matching."""
    start = re.search(rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', library_text)
    if not start:
        raise LibertyReadError(f"the Liberty has no cell {cell}")
    depth, position = 0, start.end() - 1
    while position < len(library_text):
        if library_text[position] == "{":
            depth += 1
        elif library_text[position] == "}":
            depth -= 1
            if depth == 0:
                return library_text[start.start():position + 1]
        position += 1
    raise LibertyReadError(f"cell {cell} has no end")


def numbers(field_text: str) -> list[float]:
    return [float(v) for v in re.split(r"[,\s]+", field_text.strip()) if v]


def interpolate(table: Group, x: float, y: float | None = None) -> float:
    """The table's value at (x, y), bilinear inside the indices and linear beyond them."""
    index_1 = numbers(table.attributes["index_1"])
    values = numbers(table.attributes["values"])
    if y is None:
        if len(values) != len(index_1):
            raise LibertyReadError(f"table {table.kind}: {len(values)} values for {len(index_1)} indices")
        return _line(index_1, values, x)
    index_2 = numbers(table.attributes["index_2"])
    if len(values) != len(index_1) * len(index_2):
        raise LibertyReadError(f"table {table.kind}: {len(values)} values for {len(index_1)} by {len(index_2)}")
    rows = [values[k * len(index_2):(k + 1) * len(index_2)] for k in range(len(index_1))]
    column = [_line(index_2, row, y) for row in rows]
    return _line(index_1, column, x)


def _line(index: list[float], values: list[float], x: float) -> float:
    if len(index) == 1:
        return values[0]
    k = max(0, min(len(index) - 2, next((i for i in range(len(index) - 1) if x <= index[i + 1]), len(index) - 2)))
    x0, x1 = index[k], index[k + 1]
    return values[k] + (values[k + 1] - values[k]) * (x - x0) / (x1 - x0)
