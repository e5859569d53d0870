"""buf_2: a two-stage buffer, sized as a library's _2 buffer (the kit's sky130_fd_sc_hd__buf_2).

The first stage is small, so that A loads its driver little; the second drives X with two
fingers a side (nfet 2 x 0.65 um, pfet 2 x 1.0 um), twice the _1 inverter's drive.
"""

import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky


def buf_2() -> h.Module:
    """X = A through two inverters; m = 2 on the output stage, which LVS multiplies."""

    @h.module
    class buf_2:
        A = h.Input()
        X = h.Output()
        VPWR, VGND, VPB, VNB = h.Inputs(4)
        Ab = h.Signal()

        mn1 = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=0.42, l=0.15))(d=Ab, g=A, s=VGND, b=VNB)
        mp1 = sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=0.64, l=0.15))(d=Ab, g=A, s=VPWR, b=VPB)
        mn2 = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=0.65, l=0.15, m=2))(d=X, g=Ab, s=VGND, b=VNB)
        mp2 = sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=1.0, l=0.15, m=2))(d=X, g=Ab, s=VPWR, b=VPB)

    return buf_2


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from sarco import cdl

    cdl.main(buf_2, __file__)
