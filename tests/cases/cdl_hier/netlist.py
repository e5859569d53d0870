"""A two-level cell, a buffer of two inverters, with m=2 on the second inverter's devices."""

import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky


def cdl_hier() -> h.Module:
    @h.module
    class half:
        A = h.Input()
        Y = h.Output()
        VPWR, VGND, VPB, VNB = h.Inputs(4)

        mn = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=0.65, l=0.15, m=2))(d=Y, g=A, s=VGND, b=VNB)
        mp = sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=1.0, l=0.15, m=2))(d=Y, g=A, s=VPWR, b=VPB)

    @h.module
    class cdl_hier:
        X = h.Output()
        A = h.Input()
        VPWR, VGND, VPB, VNB = h.Inputs(4)
        mid = h.Signal()

        x1 = half(A=A, Y=mid, VPWR=VPWR, VGND=VGND, VPB=VPB, VNB=VNB)
        x2 = half(A=mid, Y=X, VPWR=VPWR, VGND=VGND, VPB=VPB, VNB=VNB)

    return cdl_hier


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
    from sarco import cdl

    cdl.main(cdl_hier, __file__)
