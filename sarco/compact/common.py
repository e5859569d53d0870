# ==============================================================================
# common.py
# Limits, rails and shape records of the compactor
# ==============================================================================

from dataclasses import dataclass, field

RAILS = {"n": "VGND", "p": "VPWR"}
SEED = 1
# Limits are conflict counts, never seconds, so that a run is the same on every machine.
CONFLICTS = 200_000          # sites stage
WIRE_CONFLICTS = 200_000     # wire stage
TRACK_CONFLICTS = 200_000    # track choice of the y stage


# All coordinates are whole 5 nm grid steps.
@dataclass
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""


@dataclass
class Layout:
    cell: str
    width: int
    height: int
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)       # (layer, x, y, text)
    pins: dict = field(default_factory=dict)          # net -> [Rect] on the pin layer
    mirror: dict = None                               # axis and crossover window of a matched cell
    warnings: list = field(default_factory=list)
    report: dict = field(default_factory=dict)
    lef_class: str = "CORE"


@dataclass
class Shape:
    """A rectangle whose x edges are a variable plus an offset, with y fixed before the x stage."""
    layer: str
    net: str
    xa: tuple           # (var key, offset)
    xb: tuple
    y0: int
    y1: int
    span: tuple         # expanded columns it covers, which order the constraints
    what: str           # its kind, for messages and for the shapes that may overlap
    row: str = ""
    line: int = 0       # the stick line that it comes from, for messages


@dataclass
class PolyContact:
    """A poly contact on a gate, or on one part of a split gate, with its height once the y stage chose it."""
    net: str
    x: int              # expanded column
    line: int
    part: str = ""      # "n" or "p" on a split column
    row_y: int = 0      # the template row's height, the y stage's first choice
    pinned: bool = False
    y: int = None


def half_up(v):
    return (v + 1) // 2
