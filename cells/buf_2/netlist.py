# ==============================================================================
# netlist.py
# Hdl21 netlist of buf_2, sized as the kit's buf_2
# ==============================================================================

import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky


def buf_2() -> h.Module:
    @h.module
    class buf_2:
        A = h.Input()
        X = h.Output()
        VPWR, VGND, VPB, VNB = h.Inputs(4)
        Ab = h.Signal()

        # Small first stage, so that A loads its driver little
        mn1 = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=0.42, l=0.15))(d=Ab, g=A, s=VGND, b=VNB)
        mp1 = sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=0.64, l=0.15))(d=Ab, g=A, s=VPWR, b=VPB)
        # Output stage at twice inv_1's drive. LVS multiplies by m = 2, and the compactor folds
        # each side into two fingers (nfet 2 x 0.65 um, pfet 2 x 1.0 um).
        mn2 = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=0.65, l=0.15, m=2))(d=X, g=Ab, s=VGND, b=VNB)
        mp2 = sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=1.0, l=0.15, m=2))(d=X, g=Ab, s=VPWR, b=VPB)

    return buf_2


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from sarco import cdl

    cdl.main(buf_2, __file__)
