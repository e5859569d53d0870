# ==============================================================================
# stick.py
# Stick file parser (doc/stick-format.md)
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import SarcoError

LAYERS = {"li1", "met1", "poly"}
ENDS = {"n", "p", "pc", "vgnd", "vpwr", "h"}
NAME = r"[A-Za-z_][A-Za-z0-9_]*"


@dataclass
class Token:
    col: int
    kind: str           # "name" (net or device), "sd~" (uncontacted net) or "empty"
    name: str           # net or device name; "" for empty


@dataclass
class Wire:
    net: str
    layer: str
    line: int
    col: int = None             # vertical wire
    ends: tuple = None          # (from, to), each in ENDS or ("t", K)
    cols: tuple = None          # horizontal wire (C1, C2)
    track: int = None           # horizontal wire's track, or None for the y stage to choose
    centred: bool = False       # vertical wire made symmetric about the row's middle
    row: int = None             # horizontal poly wire's poly contact row


@dataclass
class Stick:
    path: Path
    cell: str = None
    rows: dict = field(default_factory=dict)        # "p"/"n" -> [Token]
    row_lines: dict = field(default_factory=dict)
    contacts: list = field(default_factory=list)    # (net, col, pc row, "auto" or None, line)
    wires: list = field(default_factory=list)
    vias: list = field(default_factory=list)        # (net, col, track, line)
    pins: list = field(default_factory=list)        # (net, layer, col, line)
    tapcell: bool = False
    fill: int = 0                                   # sites of a fill cell
    mirror: tuple = None                            # (net1, net2, axis in half columns, line)
    crossover: tuple = None                         # (c1, c2, line)
    balance: list = field(default_factory=list)     # (track name, track name, line)
    splits: dict = field(default_factory=dict)      # column -> line of its split statement

    @property
    def ncols(self):
        return max((len(r) for r in self.rows.values()), default=0)

    def where(self, line):
        return f"{self.path}:{line}"


def _int(word, where, what):
    if not re.fullmatch(r"\d+", word):
        raise SarcoError(f"{where}: {what} must be a whole number, found {word!r}")
    return int(word)


def _track(word, where):
    """Track K as an int, or a track name and its step as (name, step), such as ta+1."""
    if re.fullmatch(r"\d+", word):
        return int(word)
    m = re.fullmatch(r"([a-z][a-z0-9_]*)([+-]\d+)?", word)
    if m and re.fullmatch(r"t\d+", m.group(1)):
        raise SarcoError(f"{where}: track name {m.group(1)!r} reads as a track number at a wire's end; choose another")
    if m and m.group(1) not in ENDS:
        return (m.group(1), int(m.group(2) or 0))
    raise SarcoError(f"{where}: track {word!r} is neither a number nor a track name (ta, ta+1)")


def _end(word, where):
    if word in ENDS:
        return word
    m = re.fullmatch(r"t(\d+)", word)
    if m:
        return ("t", int(m.group(1)))
    if re.fullmatch(r"[a-z][a-z0-9_]*([+-]\d+)?", word):
        return ("t", _track(word, where))
    raise SarcoError(f"{where}: wire end {word!r} is none of n p pc vgnd vpwr h, tK or a track name")


def parse(path):
    """Parse a stick file; every error names file:line."""
    path = Path(path)
    if not path.exists():
        raise SarcoError(f"{path}: stick file missing")
    st = Stick(path)
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("#")[0].strip()
        if not text:
            continue
        w = text.split()
        where = f"{path}:{n}"
        op = w[0]
        if op == "cell" and len(w) == 2 and re.fullmatch(NAME, w[1]):
            st.cell = w[1]
        elif op == "row" and len(w) >= 3 and w[1] in ("p", "n"):
            if w[1] in st.rows:
                raise SarcoError(f"{where}: row {w[1]} given twice")
            tokens = []
            for col, word in enumerate(w[2:]):
                if word == ".":
                    tokens.append(Token(col, "empty", ""))
                elif word.startswith("~") and re.fullmatch(NAME, word[1:]):
                    tokens.append(Token(col, "sd~", word[1:]))
                elif re.fullmatch(NAME, word):
                    tokens.append(Token(col, "name", word))
                else:
                    raise SarcoError(f"{where}: row token {word!r} is not a net, ~net, device or '.'")
            st.rows[w[1]] = tokens
            st.row_lines[w[1]] = n
        elif op == "contact" and len(w) in (5, 6, 7) and w[2] == "poly" and w[3] == "col":
            row = None
            if len(w) == 6:
                if w[5] != "auto":
                    raise SarcoError(f"{where}: expected 'row R' or 'auto' after the column")
                row = "auto"
            if len(w) == 7:
                if w[5] != "row":
                    raise SarcoError(f"{where}: expected 'row R' after the column")
                row = _int(w[6], where, "poly contact row")
            st.contacts.append((w[1], _int(w[4], where, "column"), row, n))
        elif op == "wire" and w[2:3] and w[2] in LAYERS and w[3:4] == ["col"] and len(w) in (7, 8):
            if len(w) == 8 and w[7] != "centred":
                raise SarcoError(f"{where}: a vertical wire may end in 'centred', not {w[7]!r}")
            st.wires.append(Wire(w[1], w[2], n, col=_int(w[4], where, "column"), ends=(_end(w[5], where), _end(w[6], where)),
                                 centred=len(w) == 8))
        elif op == "wire" and len(w) in (6, 8) and w[2] in LAYERS and w[3] == "cols":
            c1, c2 = _int(w[4], where, "column"), _int(w[5], where, "column")
            if c2 <= c1:
                raise SarcoError(f"{where}: a horizontal wire runs from a lower column to a higher one")
            track, row = None, None
            if len(w) == 8 and w[2] == "poly":
                if w[6] != "row":
                    raise SarcoError(f"{where}: a horizontal poly wire takes 'row R', not {w[6]!r}")
                row = _int(w[7], where, "poly contact row")
            elif len(w) == 8:
                if w[6] != "track":
                    raise SarcoError(f"{where}: expected 'track K'")
                track = _track(w[7], where)
            st.wires.append(Wire(w[1], w[2], n, cols=(c1, c2), track=track, row=row))
        elif op == "via" and len(w) == 7 and w[2] == "mcon" and w[3] == "col" and w[5] == "track":
            st.vias.append((w[1], _int(w[4], where, "column"), _track(w[6], where), n))
        elif op == "pin" and len(w) == 5 and w[2] in LAYERS and w[3] == "col":
            st.pins.append((w[1], w[2], _int(w[4], where, "column"), n))
        elif op == "split" and len(w) == 3 and w[1] == "col":
            c = _int(w[2], where, "column")
            if c in st.splits:
                raise SarcoError(f"{where}: column {c} is split twice (line {st.splits[c]})")
            st.splits[c] = n
        elif op == "tapcell" and len(w) == 1:
            st.tapcell = True
        elif op == "fill" and len(w) == 2:
            st.fill = _int(w[1], where, "fill width in sites")
            if st.fill < 1:
                raise SarcoError(f"{where}: a fill cell is at least one site wide")
        elif op == "mirror" and len(w) == 5 and w[3] == "axis":
            m = re.fullmatch(r"(\d+)(\.5)?", w[4])
            if not m:
                raise SarcoError(f"{where}: mirror axis must be a column or a half column, found {w[4]!r}")
            st.mirror = (w[1], w[2], 2 * int(m.group(1)) + (1 if m.group(2) else 0), n)
        elif op == "balance" and len(w) == 3:
            a, b = _track(w[1], where), _track(w[2], where)
            if not (isinstance(a, tuple) and isinstance(b, tuple) and a[1] == 0 and b[1] == 0):
                raise SarcoError(f"{where}: balance takes two track names")
            st.balance.append((a[0], b[0], n))
        elif op == "crossover" and len(w) == 2 and re.fullmatch(r"\d+\.\.\d+", w[1]):
            c1, c2 = (int(x) for x in w[1].split(".."))
            if c2 < c1:
                raise SarcoError(f"{where}: crossover window runs backwards")
            st.crossover = (c1, c2, n)
        else:
            raise SarcoError(f"{where}: cannot read the statement {text!r}")
    if st.cell is None:
        raise SarcoError(f"{path}: no 'cell NAME' statement")
    if st.fill and (st.tapcell or st.rows):
        raise SarcoError(f"{path}: a fill cell has no diffusion rows and is not a tap cell")
    if not st.tapcell and not st.fill and not st.rows:
        raise SarcoError(f"{path}: no diffusion rows and not a tap or fill cell")
    return st
