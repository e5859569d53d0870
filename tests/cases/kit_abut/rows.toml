# ==============================================================================
# rows.toml
# lvt cells among kit cells in facing rows
# ==============================================================================
# Names are sky130_fd_sc_hd's cells (inv_1, tap), rng_eqlatch_1 of sarco_a, or the vt test cell
# mixed (tests/cases/vt), whose lvt inverter stands at its right side. "/my" mirrors a cell about
# its own y axis. Each array holds three rows: the middle one upright with `pad` on both sides of
# `cells`, and a flipped row facing it across VPWR and another across VGND, each holding `cells`
# moved by one step of sites. One array is made for every step in `steps`, ends included. The
# pads reach past the facing rows at every step, so that no two rows end at the same x.
cells = ["inv_1", "rng_eqlatch_1", "tap", "rng_eqlatch_1", "rng_eqlatch_1/my", "mixed", "inv_1",
         "mixed/my", "tap"]
pad   = ["tap", "inv_1", "tap", "inv_1", "tap", "inv_1", "tap", "inv_1", "tap", "inv_1"]
steps = [-16, 16]   # rng_eqlatch_1 is 16 sites wide
