"""A cell that asks for fingers in its netlist, which the CDL writer refuses (nf=2)."""

import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky


def cdl_folded() -> h.Module:
    @h.module
    class cdl_folded:
        A = h.Input()
        Y = h.Output()
        VPWR, VGND, VPB, VNB = h.Inputs(4)

        mn = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=1.3, l=0.15, nf=2))(d=Y, g=A, s=VGND, b=VNB)
        mp = sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=1.0, l=0.15))(d=Y, g=A, s=VPWR, b=VPB)

    return cdl_folded


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
    from sarco import cdl

    cdl.main(cdl_folded, __file__)
