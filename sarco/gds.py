# ==============================================================================
# gds.py
# GDS writer on the kit's layer numbers
# ==============================================================================

import datetime
import os
from pathlib import Path

import gdstk

UNIT_UM = 0.005        # one grid step
# Drawing layers as (GDS layer, datatype), from sky130A.lyp
DRAWING = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
           "mcon": (67, 44), "met1": (68, 20), "nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20),
           "hvtp": (78, 44), "lvtn": (125, 44), "npc": (95, 20), "areaid_sc": (81, 4), "boundary": (236, 0)}
# Label and pin purposes of the kit's cells
LABEL = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5), "pwell": (64, 59)}
PIN = {"li1": (67, 16), "met1": (68, 16), "nwell": (64, 16), "pwell": (122, 16)}


def write(layout, name, path):
    # The kit's units, 1 um and 1 nm. A KLayout merge that read a 1 nm DEF and then 5 nm cells drew
    # the DEF's own shapes five times too large.
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    um = lambda v: v * UNIT_UM
    for r in layout.rects:
        layer, dt = DRAWING[r.layer]
        cell.add(gdstk.rectangle((um(r.x0), um(r.y0)), (um(r.x1), um(r.y1)), layer=layer, datatype=dt))
    for net, rects in layout.pins.items():
        for r in rects:
            layer, dt = PIN[r.layer]
            cell.add(gdstk.rectangle((um(r.x0), um(r.y0)), (um(r.x1), um(r.y1)), layer=layer, datatype=dt))
    for layer, x, y, text in layout.labels:
        l, dt = LABEL[layer]
        cell.add(gdstk.Label(text, (um(x), um(y)), layer=l, texttype=dt))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    # A fixed time stamp, so that an equal layout gives equal bytes
    lib.write_gds(str(tmp), timestamp=datetime.datetime(2026, 1, 1))
    os.replace(tmp, path)
