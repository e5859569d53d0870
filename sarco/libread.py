# ==============================================================================
# libread.py
# Liberty reader for the Verilog specify delays
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import SarcoError

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)      # simple (name : value) and complex (name (...)) attributes
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]


def _tokens(text, path):
    pos, out = 0, []
    text = re.sub(r"\\\n", " ", text)
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            raise SarcoError(f"{path}: cannot read Liberty near {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1):
            continue
        tok = m.group(2) or m.group(3) or m.group(4)
        if tok:
            out.append(tok)
    return out


def read(path):
    """The library group of a Liberty file; an unbalanced or garbled file raises."""
    path = Path(path)
    if not path.exists():
        raise SarcoError(f"{path}: Liberty missing")
    toks = _tokens(path.read_text(), path)
    pos = 0

    def value(t):
        return t[1:-1] if t.startswith('"') else t

    def group(kind):
        nonlocal pos
        args = []
        if toks[pos] != "(":
            raise SarcoError(f"{path}: group {kind} has no argument list")
        pos += 1
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(value(toks[pos]))
            pos += 1
        pos += 1
        g = Group(kind, args)
        if toks[pos] != "{":
            raise SarcoError(f"{path}: group {kind} has no body")
        pos += 1
        while toks[pos] != "}":
            name = toks[pos]
            pos += 1
            if toks[pos] == ":":
                g.attrs[name] = value(toks[pos + 1])
                pos += 2
                if pos < len(toks) and toks[pos] == ";":
                    pos += 1
            elif toks[pos] == "(":
                # a complex attribute ends in ';', a group has a body
                depth, j = 0, pos
                while True:
                    if toks[j] == "(":
                        depth += 1
                    elif toks[j] == ")":
                        depth -= 1
                        if depth == 0:
                            break
                    j += 1
                if j + 1 < len(toks) and toks[j + 1] == "{":
                    g.groups.append(group(name))
                else:
                    g.attrs.setdefault(name, []).append([value(t) for t in toks[pos + 1:j] if t != ","])
                    pos = j + 1
                    if pos < len(toks) and toks[pos] == ";":
                        pos += 1
            else:
                raise SarcoError(f"{path}: cannot read Liberty at {name!r} {toks[pos]!r}")
        pos += 1
        return g

    try:
        if toks[0] != "library":
            raise SarcoError(f"{path}: a Liberty file begins with library(...)")
        pos = 1
        lib = group("library")
    except IndexError:
        raise SarcoError(f"{path}: Liberty ends inside a group") from None
    return lib


def table(group, path, what):
    """(index_1, index_2, values) of a table group as floats; a malformed table raises. A one-axis
    table (no index_2) comes back as a column: index_2 [0.0] and a row of one value per index_1."""
    def floats(entry):
        return [float(v) for part in entry for v in part.split(",") if v.strip()]
    try:
        i1 = floats(group.attrs["index_1"][0])
        i2 = floats(group.attrs["index_2"][0]) if "index_2" in group.attrs else [0.0]
        rows = [floats([row]) for row in group.attrs["values"][0]]
    except (KeyError, ValueError, IndexError) as e:
        raise SarcoError(f"{path}: {what}: table unreadable ({e})") from None
    if "index_2" not in group.attrs and len(rows) == 1 and len(i1) > 1:
        rows = [[v] for v in rows[0]]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise SarcoError(f"{path}: {what}: table of {len(rows)} rows for {len(i1)} x {len(i2)} indices")
    return i1, i2, rows
