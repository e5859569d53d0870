# ==============================================================================
# cells.py
# A cell as characterisation sees it
# ==============================================================================
import hashlib
import itertools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from sim import spice

from .plan import LIBS, ROOT, CharError

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


@dataclass
class Cell:
    name: str                    # full name, sarco_b__inv_1
    base: str                    # inv_1
    kind: str                    # logic, latch, flop, tie or physical
    pins: dict                   # cell.toml [pins]
    ports: list = field(default_factory=list)
    netlist: Path = None
    netlist_sha256: str = ""
    area_um2: float = 0.0
    time_scale: float = 1.0      # cell.toml [latch] time_scale: a slower latch's windows, against rng_eqlatch_1's
    q_eq: int = 1                # cell.toml [latch] q_with_eq_high: Q's level while EQ is high
    ff: dict = field(default_factory=dict)   # cell.toml [ff]: a flop's state, clock, next state and clear

    @property
    def inputs(self):
        return [p for p in self.ports if self.pins.get(p, {}).get("direction") == "input"]

    @property
    def outputs(self):
        return [p for p in self.ports if self.pins.get(p, {}).get("direction") == "output"]


def lef_area(path):
    """SIZE w BY h of the LEF's macro, in um2."""
    try:
        m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(path).read_text(), re.M)
    except OSError:
        raise CharError(f"no LEF {path}") from None
    if not m:
        raise CharError(f"{path}: no SIZE")
    return float(m.group(1)) * float(m.group(2))


def load(full, tname, root=ROOT, need_netlist=True):
    """The Cell for a full name; a missing cell.toml, LEF or extracted netlist fails."""
    lib = LIBS[tname]
    if not full.startswith(lib + "__"):
        raise CharError(f"{full} is not a cell of {lib}")
    base = full.split("__", 1)[1]
    spec = root / "cells" / base / "cell.toml"
    try:
        data = tomllib.loads(spec.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CharError(f"{spec}: {e}") from None
    pins = data.get("pins", {})
    time_scale = data.get("latch", {}).get("time_scale", 1.0)
    if not isinstance(time_scale, (int, float)) or not 1.0 <= time_scale <= 10.0:
        raise CharError(f"{spec}: [latch] time_scale {time_scale!r} is not a number from 1 to 10")
    q_eq = data.get("latch", {}).get("q_with_eq_high", 1)
    if q_eq not in (0, 1) or isinstance(q_eq, bool):
        raise CharError(f"{spec}: [latch] q_with_eq_high {q_eq!r} is not 0 or 1")
    outs = [p for p, v in pins.items() if v.get("direction") == "output"]
    ins = [p for p, v in pins.items() if v.get("direction") == "input"]
    if not pins:
        kind = "physical"
    elif outs and not ins and "ff" not in data:
        kind = "tie"
        for p in outs:
            if "function" not in pins[p]:
                raise CharError(f"{spec}: output {p} of a cell without inputs needs a constant function")
            evaluate(pins[p]["function"], {})
    elif "ff" in data:
        kind = "flop"
    elif all("function" in pins[p] for p in outs) and outs:
        kind = "logic"
    elif any("random_after_fall_of" in pins[p] for p in outs):
        kind = "latch"
    else:
        raise CharError(f"{spec}: outputs need a function or random_after_fall_of")
    ff = data.get("ff", {})
    if kind == "flop":
        keys = ("state", "state_n", "clocked_on", "next_state", "clear")
        if sorted(ff) != sorted(keys) or not all(isinstance(ff[k], str) and ff[k] for k in keys):
            raise CharError(f"{spec}: [ff] must give exactly {', '.join(keys)}, each a name or expression")
        if [p for p in outs if pins[p].get("function") != ff["state"]]:
            raise CharError(f"{spec}: a flop's output must have function {ff['state']!r}, its [ff] state")
    cell = Cell(full, base, kind, pins, area_um2=lef_area(root / "build" / tname / "lef" / f"{full}.lef"),
                time_scale=float(time_scale), q_eq=q_eq, ff=ff)
    if kind == "physical" or not need_netlist:
        return cell
    path = root / "build" / "extracted" / f"{full}.spice"
    if not path.is_file():
        raise CharError(f"{full}: no extracted netlist {path.relative_to(root) if path.is_relative_to(root) else path} "
                        f"(run signoff extract signoff/{lib}.toml {full})")
    gds = root / "build" / tname / "gds" / f"{full}.gds"
    if gds.is_file() and gds.stat().st_mtime > path.stat().st_mtime:
        # signoff extracts the layout afresh, so a netlist older than its layout is not the one it simulates
        raise CharError(f"{full}: the extracted netlist is older than {gds.relative_to(root) if gds.is_relative_to(root) else gds} "
                        f"(run signoff extract signoff/{lib}.toml {full})")
    try:
        sub = spice.read_subckt(path, full)
    except spice.SimError as e:
        raise CharError(f"{full}: {e}") from None
    cell.ports, cell.netlist = sub[1], path
    cell.netlist_sha256 = hashlib.sha256(path.read_bytes()).hexdigest()
    signals = [p for p in cell.ports if p not in SUPPLIES]
    if set(signals) != set(pins) or not set(SUPPLIES) <= set(cell.ports):
        raise CharError(f"{full}: netlist ports {' '.join(cell.ports)} against cell.toml pins "
                        f"{' '.join(pins)} and {' '.join(SUPPLIES)}")
    return cell


# Logic: a Liberty-style function (!, &, |, ^, parentheses, 0 and 1) of the input pins.

TOKENS = re.compile(r"\s*([A-Za-z_]\w*|[01](?!\w)|[!&|^()*+'])")


def evaluate(function, levels):
    """The function's value (0 or 1) for {pin: 0 or 1}; an unknown pin or a garbled text fails."""
    toks, pos = [], 0
    text = function.strip()
    while pos < len(text):
        m = TOKENS.match(text, pos)
        if not m:
            raise CharError(f"function {function!r}: can't read it at {text[pos:]!r}")
        toks.append(m.group(1))
        pos = m.end()
    at = 0

    def peek():
        return toks[at] if at < len(toks) else None

    def take():
        nonlocal at
        at += 1
        return toks[at - 1]

    def primary():
        t = take() if peek() else None
        if t == "!":
            return 1 - primary()
        if t == "(":
            v = expr()
            if take() != ")":
                raise CharError(f"function {function!r}: unbalanced parentheses")
            return v
        if t in ("0", "1"):
            return int(t)
        if t is None or not re.fullmatch(r"[A-Za-z_]\w*", t):
            raise CharError(f"function {function!r}: expected a pin at {t!r}")
        if t not in levels:
            raise CharError(f"function {function!r}: {t} is not an input")
        return levels[t]

    def term():
        v = primary()
        while peek() in ("&", "*"):
            take()
            v &= primary()
        return v

    def xor():
        v = term()
        while peek() == "^":
            take()
            v ^= term()
        return v

    def expr():
        v = xor()
        while peek() in ("|", "+"):
            take()
            v |= xor()
        return v

    value = expr()
    if at != len(toks):
        raise CharError(f"function {function!r}: left over {' '.join(toks[at:])}")
    return value


def arcs(cell):
    """[(output, input, sense, [side states])]: a side state is {other input: level} with which the
    input moves the output; sense is positive_unate, negative_unate or non_unate."""
    found = []
    for out in cell.outputs:
        function = cell.pins[out]["function"]
        for pin in cell.inputs:
            others = [p for p in cell.inputs if p != pin]
            sides, ways = [], set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = (evaluate(function, side | {pin: v}) for v in (0, 1))
                if low != high:
                    sides.append(side)
                    ways.add(high > low)
            if not sides:
                continue
            sense = "non_unate" if len(ways) == 2 else ("positive_unate" if ways == {True} else "negative_unate")
            found.append((out, pin, sense, sides))
    return found


def when(levels):
    """A side state as a Liberty when string ('A&!B'), '' for none."""
    return "&".join(p if v else "!" + p for p, v in levels.items())


def slowest(values, what):
    """The side state (key) whose value is largest, with that value; a missing value fails.

    values: {state: seconds}. Liberty's delay of an arc with no when is the slowest side state's."""
    if not values:
        raise CharError(f"{what}: no side state measured")
    for state, v in values.items():
        if v is None or not isinstance(v, (int, float)) or math.isnan(v):
            raise CharError(f"{what}: no value for side state {state or '(none)'}")
    state = max(values, key=lambda s: values[s])
    return state, values[state]
