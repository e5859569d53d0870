"""rng_eqlatch_1: the metastable entropy latch at alpha = 1 (PMOS:NMOS width ratio).

Two cross-coupled inverters on the low-vt devices hold nodes V1 and V2; while EQ is high the
equalising nfet shorts them, so both sit near the inverters' switching voltage V_S; when EQ
falls, noise decides which way they resolve. Two inverters buffer V1 to Q (so Q = V1), and two
identical ones load V2 as they load V1; their second stages keep Q's load off the latch node: with
one inverter, Q's load moved the latch's trip by about 1 mV a fF (characterisation of the first
drawn cell), so a flop on Q would have biased the bits.

Sizes ("Design Space Exploration of TRNG Latches for Improved Entropy and Efficiency",
sections III and IV, on which the study is built): the core at the lvt models' least width,
0.42 um, on both sides (alpha = 1), for the smallest G_m and so the most input-referred noise,
and L = 0.5 um. The equaliser is at the least length for the most drive per gate area and 0.5 um
wide, the widest single finger that template A's lvt band holds (a folded equaliser would need
its inner source and drain wired across the axis). At L = 0.35 um the core's loop gain beats
that equaliser at ss_100C_1v60: a resolved latch stays split by 14.6 mV after 1 ns with EQ high
(schematic with 2 fF on each node); at L = 0.5 um the split is 40 uV after 1 ns. The latch
bench's eq_residual_uv and eq_min_ns give the drawn cell's. The output inverter is as small as
the logic models allow in the second stages (0.42 um; a 0.64 um pfet as the kit's buf_2 input
stage), which fit the lower P band of a cell with lvt devices without folding an nfet below w_min.
"""

import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky

W_CORE_UM = 0.42            # lvt w_min
L_CORE_UM = 0.5             # pfet_01v8_lvt l_min is 0.35; 0.5 lets the equaliser win at ss (docstring)
ALPHA = 1.0
W_EQ_UM, L_EQ_UM = 0.5, 0.15
W_BUF_N_UM, W_BUF_P_UM, L_BUF_UM = 0.42, 0.64, 0.15        # the second stages
# The first stages are skewed: a 0.64 um nfet against a weak 0.55 x 0.5 um hvt pfet switches at
# 0.68 V (tt) and 0.62 V (ss), well under the latch's V_S (0.81, 0.74 V), so that with EQ high
# their output stands near VGND with a gain of about -0.09: Miller's multiplication of their
# gate-drain capacitance onto V1 and V2 vanishes (at V_S an unskewed stage has a gain of -19,
# which made V1's capacitance 17 fF and EQ's erasing slow).
W_SKEW_N_UM, W_SKEW_P_UM, L_SKEW_P_UM = 0.64, 0.55, 0.5


def rng_eqlatch_1(alpha=ALPHA) -> h.Module:
    """The latch core, equaliser, output inverter and dummy load."""
    n_lvt = sky.primitives.NMOS_1p8V_LOW(sky.MosParams(w=W_CORE_UM, l=L_CORE_UM))
    p_lvt = sky.primitives.PMOS_1p8V_LOW(sky.MosParams(w=round(W_CORE_UM * alpha, 3), l=L_CORE_UM))
    eq = sky.primitives.NMOS_1p8V_LOW(sky.MosParams(w=W_EQ_UM, l=L_EQ_UM))
    n_buf = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=W_BUF_N_UM, l=L_BUF_UM))
    p_buf = sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=W_BUF_P_UM, l=L_BUF_UM))
    n_skew = sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=W_SKEW_N_UM, l=L_BUF_UM))
    p_skew = sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=W_SKEW_P_UM, l=L_SKEW_P_UM))

    @h.module
    class rng_eqlatch_1:
        EQ = h.Input()
        Q = h.Output()
        VPWR, VGND, VPB, VNB = h.Inputs(4)
        V1, V2, N1, N2, QD = h.Signals(5)

        # inverter 1: V2 -> V1; inverter 2: V1 -> V2
        mn1 = n_lvt(d=V1, g=V2, s=VGND, b=VNB)
        mp1 = p_lvt(d=V1, g=V2, s=VPWR, b=VPB)
        mn2 = n_lvt(d=V2, g=V1, s=VGND, b=VNB)
        mp2 = p_lvt(d=V2, g=V1, s=VPWR, b=VPB)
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
