# ==============================================================================
# netlist.py
# Hdl21 netlist of the high-alpha entropy latch rng_eqlatch_s
# ==============================================================================

import importlib.util
import sys
import tomllib
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

# rng_eqlatch_1's core, buffers and dummy; the core flavour at the latch study's alpha (study/choice.toml)
_spec = importlib.util.spec_from_file_location("rng_eqlatch_1_netlist", HERE.parent / "rng_eqlatch_1" / "netlist.py")
base = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(base)
CHOICE = tomllib.loads((ROOT / "study" / "choice.toml").read_text())

# Complementary equaliser. V_S rises toward VPWR with alpha, so the nfet on EQ loses its overdrive
# and pfets on EQB take over. Three pfets each side of the axis, each between V1 and V2, each at the
# widest single lvt finger that template A's P band holds under the hvtp bar. Drawn as devices of
# their own rather than folded, so that each node's wiring reaches its own diffusions without
# crossing the other side's fingers.
W_EQP_UM, L_EQP_UM = 0.48, 0.35

# EQB from EQ: an lvt inverter each side, in the core's diffusion runs, at the least sizes
W_INV_N_UM, L_INV_N_UM = 0.42, 0.15
W_INV_P_UM, L_INV_P_UM = 0.42, 0.35


def rng_eqlatch_s(alpha=None, flavour=None) -> h.Module:
    """The latch core, complementary equaliser with its EQB inverters, output buffer and dummy load."""
    alpha = float(CHOICE["alpha"] if alpha is None else alpha)
    flavour = CHOICE["flavour"] if flavour is None else flavour
    if flavour != "core":
        raise ValueError(f"flavour {flavour!r}: the complementary equaliser is drawn on the core flavour only")
    if not 1.0 <= alpha <= 24.0:
        raise ValueError(f"alpha {alpha}: the study's range is 1 to 24")
    nmos, pmos = base.FLAVOURS["core"]
    n_core = nmos(sky.MosParams(w=base.W_CORE_UM, l=base.L_CORE_UM))
    p_core = pmos(sky.MosParams(w=round(base.W_CORE_UM * alpha, 3), l=base.L_CORE_UM))
    eq_n = nmos(sky.MosParams(w=base.W_EQ_UM, l=base.L_EQ_UM))
    eq_p = pmos(sky.MosParams(w=W_EQP_UM, l=L_EQP_UM))
    n_inv = nmos(sky.MosParams(w=W_INV_N_UM, l=L_INV_N_UM))
    p_inv = pmos(sky.MosParams(w=W_INV_P_UM, l=L_INV_P_UM))
    n_buf = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=base.W_BUF_N_UM, l=base.L_BUF_UM))
    p_buf = sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=base.W_BUF_P_UM, l=base.L_BUF_UM))
    (w_n, l_n), (w_p, l_p) = base.FIRST_STAGE["core"]
    n_skew = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=w_n, l=l_n))
    p_skew = sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=w_p, l=l_p))

    @h.module
    class rng_eqlatch_s:
        EQ = h.Input()
        Q = h.Output()
        VPWR, VGND, VPB, VNB = h.Inputs(4)
        V1, V2, EQB, N1, N2, QD = h.Signals(6)

        # Core, inverter 1 (V2 to V1) and inverter 2 (V1 to V2)
        mn1 = n_core(d=V1, g=V2, s=VGND, b=VNB)
        mp1 = p_core(d=V1, g=V2, s=VPWR, b=VPB)
        mn2 = n_core(d=V2, g=V1, s=VGND, b=VNB)
        mp2 = p_core(d=V2, g=V1, s=VPWR, b=VPB)
        # Equaliser: the nfet on EQ, three pfets on EQB each side
        meq = eq_n(d=V1, g=EQ, s=V2, b=VNB)
        meqp1a = eq_p(d=V2, g=EQB, s=V1, b=VPB)
        meqp1b = eq_p(d=V1, g=EQB, s=V2, b=VPB)
        meqp1c = eq_p(d=V2, g=EQB, s=V1, b=VPB)
        meqp2a = eq_p(d=V1, g=EQB, s=V2, b=VPB)
        meqp2b = eq_p(d=V2, g=EQB, s=V1, b=VPB)
        meqp2c = eq_p(d=V1, g=EQB, s=V2, b=VPB)
        # EQB, an inverter each side
        mni1 = n_inv(d=EQB, g=EQ, s=VGND, b=VNB)
        mpi1 = p_inv(d=EQB, g=EQ, s=VPWR, b=VPB)
        mni2 = n_inv(d=EQB, g=EQ, s=VGND, b=VNB)
        mpi2 = p_inv(d=EQB, g=EQ, s=VPWR, b=VPB)
        # Q = V1 through two inverters, and the same two on V2
        mnb = n_skew(d=N1, g=V1, s=VGND, b=VNB)
        mpb = p_skew(d=N1, g=V1, s=VPWR, b=VPB)
        mnb2 = n_buf(d=Q, g=N1, s=VGND, b=VNB)
        mpb2 = p_buf(d=Q, g=N1, s=VPWR, b=VPB)
        mnd = n_skew(d=N2, g=V2, s=VGND, b=VNB)
        mpd = p_skew(d=N2, g=V2, s=VPWR, b=VPB)
        mnd2 = n_buf(d=QD, g=N2, s=VGND, b=VNB)
        mpd2 = p_buf(d=QD, g=N2, s=VPWR, b=VPB)

    return rng_eqlatch_s


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    from sarco import cdl

    cdl.main(rng_eqlatch_s, __file__)
