"""A cell whose netlist raises: its nfet's gate names a port the module lacks."""

import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky


def cdl_raises() -> h.Module:
    @h.module
    class cdl_raises:
        A = h.Input()
        Y = h.Output()
        VPWR, VGND, VPB, VNB = h.Inputs(4)

        mn = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=0.65, l=0.15))(d=Y, g=B, s=VGND, b=VNB)  # noqa: F821

    return cdl_raises


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
    from sarco import cdl

    cdl.main(cdl_raises, __file__)
