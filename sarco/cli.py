# ==============================================================================
# cli.py
# Command line of the compactor
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

from . import compact, gds, lef, netlist, stick
from .errors import SarcoError
from .rules import Rules
from .template import Template


def compact_cell(stick_path, cdl_dir, templates, rules_path, tname, out, conflicts=compact.CONFLICTS,
                 wire_conflicts=compact.WIRE_CONFLICTS, cell=None):
    """Compact one cell, write OUT/T/gds, lef and compact/, and return its report."""
    t = Template(templates, tname)
    rules = Rules(rules_path)
    st = stick.parse(stick_path)
    # One stick lands every variant of its cell under the variant's own name
    if cell:
        st.cell = cell
    name = f"{t.library}__{st.cell}"
    nl = None
    if not (st.tapcell or st.fill):
        nl = netlist.read(Path(cdl_dir) / f"{name}.cdl", name)
    # The layout is made before the first file is written, so a bad input leaves nothing behind.
    layout = compact.compact(st, nl, t, rules, conflicts, wire_conflicts)
    out = Path(out)
    gds.write(layout, name, out / tname / "gds" / f"{name}.gds")
    lef.write(layout, name, t, nl, out / tname / "lef" / f"{name}.lef")
    rep = dict(layout.report, cell=name, warnings=layout.warnings)

    # Net-labelled shapes for the symmetry test
    shapes = {"cell": name, "unit_um": 0.005, "mirror": layout.mirror,
              "rects": [[r.layer, r.net, r.x0, r.y0, r.x1, r.y1] for r in layout.rects if r.net and not r.net.startswith("~")]}
    spath = out / tname / "compact" / f"{name}.shapes.json"
    spath.parent.mkdir(parents=True, exist_ok=True)
    spath.write_text(json.dumps(shapes) + "\n")

    # Compactor report
    path = out / tname / "compact" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rep, indent=1) + "\n")
    return rep


HEAD = "| cell | sites | width_um | wire_um | gap | conflicts | time_s | wire stage |\n|---|---|---|---|---|---|---|---|\n"


def row(r):
    return (f"| {r['cell']} | {r['sites']} | {r['width_um']:.2f} | {r['wire_um']} | {r['gap']} | {r['conflicts']} | "
            f"{r['time_s']} | {r['wire_stage']} |")


def report(out, tname, cells):
    """Print the table of built cells and write it to OUT/T/compact.md; a missing report fails."""
    lib = {"a": "sarco_a", "b": "sarco_b"}[tname]
    lines = [HEAD]
    for cell in cells:
        path = out / tname / "compact" / f"{lib}__{cell}.json"
        if not path.exists():
            print(f"sarco: {path}: no compactor report (compact the cell first)", file=sys.stderr)
            return 1
        lines.append(row(json.loads(path.read_text())) + "\n")
    text = "".join(lines)
    print(text, end="")
    (out / tname / "compact.md").write_text(text)
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="sarco")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("compact", help="compact cells onto a template")
    c.add_argument("-T", "--template", required=True, choices=["a", "b"])
    c.add_argument("--conflicts", type=int, default=compact.CONFLICTS, help="CP-SAT conflict limit, sites stage")
    c.add_argument("--wire-conflicts", type=int, default=compact.WIRE_CONFLICTS, help="CP-SAT conflict limit, wire stage")
    c.add_argument("--root", default=".")
    c.add_argument("--out", default="build")
    c.add_argument("--stick", help="one stick for every cell named, in place of cells/CELL/CELL.stk")
    c.add_argument("--cdl", default="build/cdl", help="folder of the cells' CDL")
    c.add_argument("cells", nargs="+")
    s = sub.add_parser("site", help="write a template's SITE LEF")
    s.add_argument("-T", "--template", required=True, choices=["a", "b"])
    s.add_argument("--root", default=".")
    rp = sub.add_parser("report", help="print the compactor's table for built cells")
    rp.add_argument("-T", "--template", required=True, choices=["a", "b"])
    rp.add_argument("--out", default="build")
    rp.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    if a.cmd == "report":
        return report(Path(a.out), a.template, a.cells)
    root = Path(a.root)
    if a.cmd == "site":
        try:
            t = Template(root / "templates/templates.toml", a.template)
            if not t.site_lef:
                raise SarcoError(f"template {a.template} uses the kit's site {t.site}, which this command does not write")
            lef.write_site(t, root / t.site_lef)
        except SarcoError as e:
            print(f"sarco: {e}", file=sys.stderr)
            return 1
        return 0
    status = 0
    print(HEAD, end="")
    for cell in a.cells:
        try:
            path = Path(a.stick) if a.stick else root / "cells" / cell / f"{cell}.stk"
            r = compact_cell(path, root / a.cdl, root / "templates/templates.toml", root / "rules/sky130.toml",
                             a.template, a.out, a.conflicts, a.wire_conflicts, cell=cell if a.stick else None)
        except SarcoError as e:
            print(f"sarco: {e}", file=sys.stderr)
            status = 1
            continue
        print(row(r))
        for w in r["warnings"]:
            print(f"sarco: warning: {r['cell']}: {w}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
