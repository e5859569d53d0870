"""The latch's symmetry test (a): outside the crossover window every drawn shape of one node
mirrors one of the other exactly; inside it the two nodes have equal area and perimeter on each
layer. Reads the net-labelled shapes that the compactor wrote beside the GDS.

    python -m sarco.symmetry build/b/compact/CELL.shapes.json V1 V2
"""
import json
import math
import sys
from pathlib import Path

import gdstk

from .errors import SarcoError

TOL = 1e-6       # in half grid steps squared: the shapes are whole grid steps, so any miss is >= 1


def load(path, a, b):
    """The cell's shapes of nets a and b by layer, in half grid steps, and the mirror frame."""
    path = Path(path)
    if not path.exists():
        raise SarcoError(f"{path}: no shapes file (compact the cell first)")
    try:
        data = json.loads(path.read_text())
        frame = data["mirror"]
        rects = data["rects"]
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise SarcoError(f"{path}: cannot read the shapes file ({e})") from None
    if not frame or frame.get("axis2") is None:
        raise SarcoError(f"{path}: the cell has no mirror axis")
    if not frame.get("window2") or len(frame["window2"]) != 2:
        raise SarcoError(f"{path}: the cell has no crossover window")
    nets = {a: {}, b: {}}
    for i, r in enumerate(rects):
        if not (isinstance(r, list) and len(r) == 6 and all(isinstance(v, int) for v in r[2:])):
            raise SarcoError(f"{path}: shape {i} is not [layer, net, x0, y0, x1, y1] in grid steps: {r!r}")
        layer, net, x0, y0, x1, y1 = r
        if net in nets:
            nets[net].setdefault(layer, []).append(gdstk.rectangle((2 * x0, 2 * y0), (2 * x1, 2 * y1)))
    for net in (a, b):
        if not nets[net]:
            raise SarcoError(f"{path}: net {net} has no shapes")
    return nets, frame


def perimeter(polys):
    total = 0.0
    for p in polys:
        pts = p.points
        total += sum(math.dist(pts[i], pts[i - 1]) for i in range(len(pts)))
    return total


def area(polys):
    return sum(p.area() for p in polys)


def split(polys, lo, hi, top):
    """The union of polys cut at the window's edges: (outside, inside)."""
    merged = gdstk.boolean(polys, [], "or")
    window = gdstk.rectangle((lo, -top), (hi, top))
    inside = gdstk.boolean(merged, window, "and")
    outside = gdstk.boolean(merged, window, "not")
    return outside, inside


def check(nets, frame, a, b):
    """Rows of the report, one a layer, and whether the test passes."""
    axis = frame["axis2"]          # x mirrors to 2 * axis2 - x, in half grid steps
    lo, hi = frame["window2"]
    top = 1e9
    rows, ok = [], True
    for layer in sorted(set(nets[a]) | set(nets[b])):
        out_a, in_a = split(nets[a].get(layer, []), lo, hi, top)
        out_b, in_b = split(nets[b].get(layer, []), lo, hi, top)
        mirrored = [p.copy().mirror((axis, 0), (axis, 1)) for p in out_a]
        miss = area(gdstk.boolean(mirrored, out_b, "xor"))
        aa, ab, pa, pb = area(in_a), area(in_b), perimeter(in_a), perimeter(in_b)
        good = miss <= TOL and abs(aa - ab) <= TOL and abs(pa - pb) <= TOL
        ok &= good
        q = 0.0025      # half a grid step, in um
        rows.append((layer, miss * q * q, aa * q * q, ab * q * q, pa * q, pb * q, "equal" if good else "FAIL"))
    return rows, ok


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m sarco.symmetry SHAPES.json NET1 NET2", file=sys.stderr)
        return 2
    path, a, b = argv
    try:
        nets, frame = load(path, a, b)
        rows, ok = check(nets, frame, a, b)
    except SarcoError as e:
        print(f"sarco.symmetry: {e}", file=sys.stderr)
        return 1
    print(f"symmetry of {a} and {b} in {path}")
    print(f"| layer | outside: {a} not mirrored by {b} (um2) | inside area {a} | {b} (um2) | "
          f"inside perimeter {a} | {b} (um) | verdict |")
    print("|---|---|---|---|---|---|---|")
    for layer, miss, aa, ab, pa, pb, v in rows:
        print(f"| {layer} | {miss:.6f} | {aa:.6f} | {ab:.6f} | {pa:.4f} | {pb:.4f} | {v} |")
    if not ok:
        print(f"FAIL: {a} is not a mirror image of {b} (outside the crossover) or differs in area or perimeter inside it")
        return 1
    print(f"PASS: {a} mirrors {b} outside the crossover; equal area and perimeter inside it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
