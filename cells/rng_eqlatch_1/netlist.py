# ==============================================================================
# netlist.py
# Hdl21 netlist of the entropy latch rng_eqlatch_1
# ==============================================================================

import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky

# Sizes after "Design Space Exploration of TRNG Latches for Improved Entropy and Efficiency",
# sections III and IV.

# Core at the lvt w_min on both sides, for the least G_m and so the most input-referred noise. At
# pfet_01v8_lvt's l_min of 0.35 um the loop gain beats the equaliser at ss_100C_1v60, and a
# resolved latch stays split by 14.6 mV after 1 ns with EQ high (schematic, 2 fF on each node). At
# 0.5 um the split is 40 uV. The bench's eq_residual_uv and eq_min_ns give the drawn cell's.
W_CORE_UM = 0.42
L_CORE_UM = 0.5
ALPHA = 1.0                 # PMOS:NMOS width ratio of the core

# Device flavours of the core and equaliser. The study sweeps both; the library's latches are "core".
FLAVOURS = {
    "core":  (sky.primitives.NMOS_1p8V_LOW, sky.primitives.PMOS_1p8V_LOW),
    "logic": (sky.primitives.NMOS_1p8V_STD, sky.primitives.PMOS_1p8V_HIGH),
}

# Equaliser at the least length for the most drive per gate area. 0.5 um is the widest single
# finger that template A's lvt band holds, and a folded equaliser would need its inner source
# and drain wired across the axis.
W_EQ_UM, L_EQ_UM = 0.5, 0.15

# Q = V1 through two inverters, and the same two on V2. With one inverter Q's load moved the trip by
# about 1 mV a fF (first drawn cell), so a flop on Q would have biased the bits. Second stages as
# small as the logic models allow (the pfet as the kit's buf_2 input stage) fit the lower P band of
# an lvt cell without folding an nfet under w_min.
W_BUF_N_UM, W_BUF_P_UM, L_BUF_UM = 0.42, 0.64, 0.15

# Skewed first stages, with their switching point well away from the core's V_S, so that with EQ
# high their output stands near a rail at a small gain and the Miller multiplication of their
# gate-drain capacitance onto V1 and V2 vanishes. An unskewed stage has a gain of -19 at V_S, which
# made V1's capacitance 17 fF and EQ's erasing slow. (nfet W, L), (pfet W, L) in um:
#   core   a 0.64 um nfet against a weak 0.55 x 0.5 um hvt pfet switches at 0.68 V (tt) and 0.62 V
#          (ss), under the core's V_S (0.81, 0.74 V at alpha 1), so Q stands at VPWR with EQ high
#   logic  the logic core's V_S (0.70, 0.65 V at alpha 2) is too near any switching point that a
#          nfet_01v8 can set below it (0.68, 0.62 V above). A weak 0.42 x 1.0 um nfet against a
#          0.64 um hvt pfet switches above it instead, at 0.84 V (tt) and 0.755 V (ss), so Q stands
#          at VGND with EQ high. The low skew left the erase of the last bit at 12 to 31 ns.
FIRST_STAGE = {
    "core":  ((0.64, 0.15), (0.55, 0.5)),
    "logic": ((0.42, 1.0), (0.64, 0.15)),
}


def rng_eqlatch_1(alpha=ALPHA, flavour="core") -> h.Module:
    """The latch core, equaliser, output inverter and dummy load."""
    alpha = float(alpha)
    if flavour not in FLAVOURS:
        raise ValueError(f"flavour {flavour!r}: one of {', '.join(FLAVOURS)}")
    if not 1.0 <= alpha <= 24.0:
        raise ValueError(f"alpha {alpha}: the study's range is 1 to 24")
    nmos, pmos = FLAVOURS[flavour]
    n_core = nmos(sky.MosParams(w=W_CORE_UM, l=L_CORE_UM))
    p_core = pmos(sky.MosParams(w=round(W_CORE_UM * alpha, 3), l=L_CORE_UM))
    eq = nmos(sky.MosParams(w=W_EQ_UM, l=L_EQ_UM))
    n_buf = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=W_BUF_N_UM, l=L_BUF_UM))
    p_buf = sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=W_BUF_P_UM, l=L_BUF_UM))
    (w_n, l_n), (w_p, l_p) = FIRST_STAGE[flavour]
    n_skew = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=w_n, l=l_n))
    p_skew = sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=w_p, l=l_p))

    @h.module
    class rng_eqlatch_1:
        EQ = h.Input()
        Q = h.Output()
        VPWR, VGND, VPB, VNB = h.Inputs(4)
        V1, V2, N1, N2, QD = h.Signals(5)

        # Core, inverter 1 (V2 to V1) and inverter 2 (V1 to V2), and the equaliser
        mn1 = n_core(d=V1, g=V2, s=VGND, b=VNB)
        mp1 = p_core(d=V1, g=V2, s=VPWR, b=VPB)
        mn2 = n_core(d=V2, g=V1, s=VGND, b=VNB)
        mp2 = p_core(d=V2, g=V1, s=VPWR, b=VPB)
        meq = eq(d=V1, g=EQ, s=V2, b=VNB)
        # Q = V1 through two inverters, and the same two on V2
        mnb = n_skew(d=N1, g=V1, s=VGND, b=VNB)
        mpb = p_skew(d=N1, g=V1, s=VPWR, b=VPB)
        mnb2 = n_buf(d=Q, g=N1, s=VGND, b=VNB)
        mpb2 = p_buf(d=Q, g=N1, s=VPWR, b=VPB)
        mnd = n_skew(d=N2, g=V2, s=VGND, b=VNB)
        mpd = p_skew(d=N2, g=V2, s=VPWR, b=VPB)
        mnd2 = n_buf(d=QD, g=N2, s=VGND, b=VNB)
        mpd2 = p_buf(d=QD, g=N2, s=VPWR, b=VPB)

    return rng_eqlatch_1


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from sarco import cdl

    cdl.main(rng_eqlatch_1, __file__)
