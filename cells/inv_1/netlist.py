# ==============================================================================
# netlist.py
# Hdl21 netlist of inv_1, the smallest inverter
# ==============================================================================

import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky


def inv_1() -> h.Module:
    @h.module
    class inv_1:
        A = h.Input()
        Y = h.Output()
        VPWR, VGND, VPB, VNB = h.Inputs(4)

        # Sizes of sky130_fd_sc_hd__inv_1. The pfet is hvt, as in the kit's logic, for a lower
        # leakage than pfet_01v8.
        mn = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=0.65, l=0.15))(d=Y, g=A, s=VGND, b=VNB)
        mp = sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=1.0, l=0.15))(d=Y, g=A, s=VPWR, b=VPB)

    return inv_1


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from sarco import cdl

    cdl.main(inv_1, __file__)
