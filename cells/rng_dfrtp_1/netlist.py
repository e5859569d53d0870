# ==============================================================================
# netlist.py
# Hdl21 netlist of the capture flop rng_dfrtp_1
# ==============================================================================

import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky

L_UM = 0.15


def nfet(w):
    return sky.primitives.NMOS_1p8V_STD(sky.MosParams(w=w, l=L_UM))


def pfet(w):
    return sky.primitives.PMOS_1p8V_HIGH(sky.MosParams(w=w, l=L_UM))


def rng_dfrtp_1() -> h.Module:
    @h.module
    class rng_dfrtp_1:
        CLK, D, RESET_B = h.Inputs(3)
        Q = h.Output()
        VPWR, VGND, VPB, VNB = h.Inputs(4)
        CLKN, CLKP = h.Signals(2)
        M, MB, MN, MFP, MFN = h.Signals(5)
        S, SB, SIP, SIN, SN, SFP, SFN = h.Signals(7)

        # Clock phases
        # Both phases are buffered, so that the switches of both latches see sharp edges whatever
        # CLK's slew.
        mnck1 = nfet(0.42)(d=CLKN, g=CLK, s=VGND, b=VNB)
        mpck1 = pfet(0.64)(d=CLKN, g=CLK, s=VPWR, b=VPB)
        mnck2 = nfet(0.42)(d=CLKP, g=CLKN, s=VGND, b=VNB)
        mpck2 = pfet(0.64)(d=CLKP, g=CLKN, s=VPWR, b=VPB)

        # Master input, open while CLK is low
        mntg = nfet(0.42)(d=M, g=CLKN, s=D, b=VNB)
        mptg = pfet(0.42)(d=M, g=CLKP, s=D, b=VPB)

        # Master loop: NAND from M to MB, feedback from MB to M while CLK is high
        # The loop is sized for a short regeneration tau, because the flop samples an entropy latch
        # whose bits can arrive late. Both inverting pairs take template A's widest single fingers.
        # The clocked pair beside M stays at w_min, because its drains only load M, and so do the
        # input gate, mpmr and the slave's input pair on M and MB. Of 216 sizings, each released
        # from its metastable point, this one regenerated fastest at both corners (tau 36.5 ps at
        # tt_025C_1v80 and 74.2 ps at ss_100C_1v60, against 38.4 and 85.5 ps with mnfd at w_min).
        # benches/dfrtp.py gives 35.1 and 72.7 ps from CLK-to-Q, and 33.9 and 71.0 ps as C / G_m.
        mnm = nfet(0.65)(d=MB, g=M, s=MN, b=VNB)
        mnmr = nfet(0.65)(d=MN, g=RESET_B, s=VGND, b=VNB)
        mpm = pfet(1.0)(d=MB, g=M, s=VPWR, b=VPB)
        mpmr = pfet(0.42)(d=MB, g=RESET_B, s=VPWR, b=VPB)
        mnfd = nfet(0.65)(d=MFN, g=MB, s=VGND, b=VNB)
        mnfc = nfet(0.42)(d=M, g=CLKP, s=MFN, b=VNB)
        mpfd = pfet(1.0)(d=MFP, g=MB, s=VPWR, b=VPB)
        mpfc = pfet(0.42)(d=M, g=CLKN, s=MFP, b=VPB)

        # Slave input, a clocked inverter open while CLK is high
        # A transmission gate from MB would hang S and its gates on MB while the master regenerates,
        # and benches/dfrtp.py then gives tau 38.4 ps at tt_025C_1v80 and 74.0 ps at ss_100C_1v60.
        mnsd = nfet(0.42)(d=SIN, g=MB, s=VGND, b=VNB)
        mnsc = nfet(0.42)(d=S, g=CLKP, s=SIN, b=VNB)
        mpsd = pfet(0.42)(d=SIP, g=MB, s=VPWR, b=VPB)
        mpsc = pfet(0.42)(d=S, g=CLKN, s=SIP, b=VPB)

        # Slave loop: NAND from S to SB, feedback from SB to S while CLK is low
        # The slave only holds what the master has resolved, so its loop stays at w_min. The NAND
        # is wider because it drives Q's inverter.
        mns = nfet(0.65)(d=SB, g=S, s=SN, b=VNB)
        mnsr = nfet(0.65)(d=SN, g=RESET_B, s=VGND, b=VNB)
        mps = pfet(0.64)(d=SB, g=S, s=VPWR, b=VPB)
        mpsr = pfet(0.42)(d=SB, g=RESET_B, s=VPWR, b=VPB)
        mnbd = nfet(0.42)(d=SFN, g=SB, s=VGND, b=VNB)
        mnbc = nfet(0.42)(d=S, g=CLKN, s=SFN, b=VNB)
        mpbd = pfet(0.42)(d=SFP, g=SB, s=VPWR, b=VPB)
        mpbc = pfet(0.42)(d=S, g=CLKP, s=SFP, b=VPB)

        # Output
        mnq = nfet(0.65)(d=Q, g=SB, s=VGND, b=VNB)
        mpq = pfet(1.0)(d=Q, g=SB, s=VPWR, b=VPB)

    return rng_dfrtp_1


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from sarco import cdl

    cdl.main(rng_dfrtp_1, __file__)
