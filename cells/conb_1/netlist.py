# ==============================================================================
# netlist.py
# Hdl21 netlist of conb_1, a tie-high and tie-low cell
# ==============================================================================

import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky


def conb_1() -> h.Module:
    @h.module
    class conb_1:
        HI, LO = h.Outputs(2)
        VPWR, VGND, VPB, VNB = h.Inputs(4)

        # Each output gates the other side's device, so that no gate is tied to a rail, where ESD or
        # a supply spike would reach the oxide directly. HI high holds mn on and LO low holds mp on.
        # With HI low and LO high both devices are off, and their leakage and drain junctions pull HI
        # up and LO down, so that state does not hold. From every net at 0 V, with VPWR ramped over
        # 1 us and 10 fF on each output, HI followed VPWR and LO stayed under 46 mV (ngspice, tt and
        # ss, extracted cell of template A).
        # Sizes of buf_2's first stage, the library's smallest, which fit a split gate in template A
        mp = sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=0.64, l=0.15))(d=HI, g=LO, s=VPWR, b=VPB)
        mn = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=0.42, l=0.15))(d=LO, g=HI, s=VGND, b=VNB)

    return conb_1


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from sarco import cdl

    cdl.main(conb_1, __file__)
