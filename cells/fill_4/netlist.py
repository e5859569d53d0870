# ==============================================================================
# netlist.py
# Hdl21 netlist of template B's fill_4, no devices
# ==============================================================================

import sys
from pathlib import Path

import hdl21 as h


def fill_4() -> h.Module:
    # The four supply ports of the kit's fill cells
    @h.module
    class fill_4:
        VPWR, VGND, VPB, VNB = h.Inputs(4)

    return fill_4


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from sarco import cdl

    cdl.main(fill_4, __file__)
