# ==============================================================================
# netlist.py
# Hdl21 netlist of template B's fill_1, no devices
# ==============================================================================

import sys
from pathlib import Path

import hdl21 as h


def fill_1() -> h.Module:
    # The four supply ports of the kit's fill cells
    @h.module
    class fill_1:
        VPWR, VGND, VPB, VNB = h.Inputs(4)

    return fill_1


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from sarco import cdl

    cdl.main(fill_1, __file__)
