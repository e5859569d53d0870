# ==============================================================================
# netlist.py
# Hdl21 netlist of template B's tap, no devices
# ==============================================================================

import sys
from pathlib import Path

import hdl21 as h


def tap() -> h.Module:
    # The taps tie VPB to VPWR and VNB to VGND, which the schematic can't show. A tie would be an
    # ideal element, which signoff's LVS refuses, and the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 has
    # no devices either. signoff judges a tap's ties in the routed block, where each transistor's
    # body is compared. VPB and VNB stay ports, as in the kit's Verilog of that tap, so that the
    # LEF carries the same four pins in the same order.
    @h.module
    class tap:
        VPWR, VGND, VPB, VNB = h.Inputs(4)

    return tap


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from sarco import cdl

    cdl.main(tap, __file__)
