"""tap: template B's well and substrate tie, with no devices.

Its diffusion taps tie VPB to VPWR and VNB to VGND. The schematic can't show that: a tie
would be an ideal element, which signoff's LVS refuses, and the kit's own tap,
sky130_fd_sc_hd__tapvpwrvgnd_1, has no devices either. signoff notes that a tap's ties are
judged in the routed block, where each transistor's body is compared. VPB and VNB stay
ports, as in the kit's Verilog of that tap, so that the cell's LEF can carry the same four
pins in the same order.
"""

import sys
from pathlib import Path

import hdl21 as h


def tap() -> h.Module:
    """Four supply ports and nothing between them."""

    @h.module
    class tap:
        VPWR, VGND, VPB, VNB = h.Inputs(4)

    return tap


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from sarco import cdl

    cdl.main(tap, __file__)
