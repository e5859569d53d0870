"""Command line: `python -m sarco compact -T b CELL ...` writes GDS, LEF and a report line per cell."""
import argparse
import json
import sys
from pathlib import Path

from . import compact, gds, lef, netlist, stick
from .errors import SarcoError
from .rules import Rules
from .template import Template


def compact_cell(root, tname, cell, conflicts, out):
    """Compact one cell onto template `tname`; write build/T/gds and build/T/lef; return the report."""
    t = Template(root / "templates/templates.toml", tname)
    rules = Rules(root / "rules/sky130.toml")
    st = stick.parse(root / "cells" / cell / f"{cell}.stk")
    name = f"{t.library}__{cell}"
    nl = None
    if not st.tapcell:
        nl = netlist.read(root / "build/cdl" / f"{name}.cdl", name)
    layout = compact.compact(st, nl, t, rules, conflicts)
    gds.write(layout, name, out / tname / "gds" / f"{name}.gds")
    lef.write(layout, name, t, nl, out / tname / "lef" / f"{name}.lef")
    rep = dict(layout.report, cell=name, warnings=layout.warnings)
    path = out / tname / "compact" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rep, indent=1) + "\n")
    return rep


def main(argv=None):
    ap = argparse.ArgumentParser(prog="sarco")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("compact", help="compact cells onto a template")
    c.add_argument("-T", "--template", required=True, choices=["a", "b"])
    c.add_argument("--conflicts", type=int, default=compact.CONFLICTS, help="CP-SAT conflict limit per stage")
    c.add_argument("--root", default=".")
    c.add_argument("--out", default="build")
    c.add_argument("cells", nargs="+")
    s = sub.add_parser("site", help="write a template's SITE LEF")
    s.add_argument("-T", "--template", required=True, choices=["a", "b"])
    s.add_argument("--root", default=".")
    a = ap.parse_args(argv)
    root = Path(a.root)
    if a.cmd == "site":
        try:
            t = Template(root / "templates/templates.toml", a.template)
            lef.write_site(t, root / t.site_lef)
        except SarcoError as e:
            print(f"sarco: {e}", file=sys.stderr)
            return 1
        return 0
    status = 0
    print("| cell | sites | width_um | wire_um | gap | conflicts | time_s | wire stage |")
    print("|---|---|---|---|---|---|---|---|")
    for cell in a.cells:
        try:
            r = compact_cell(root, a.template, cell, a.conflicts, Path(a.out))
        except SarcoError as e:
            print(f"sarco: {e}", file=sys.stderr)
            status = 1
            continue
        print(f"| {r['cell']} | {r['sites']} | {r['width_um']:.2f} | {r['wire_um']} | {r['gap']} | {r['conflicts']} | "
              f"{r['time_s']} | {r['wire_stage']} |")
        for w in r["warnings"]:
            print(f"sarco: warning: {r['cell']}: {w}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
