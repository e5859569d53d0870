# a test input: rules/sky130.toml with poly.4 at 0.115 um, 5 nm past the gap under a poly wire on template A's row
# ==============================================================================
# sky130.toml
# SKY130 layout rules of the compactor, by rule name
# ==============================================================================
# Values in um, from the kit's periphery rules as the KLayout deck sky130A_mr.drc and Magic's
# sky130A.tech drc section state them. Where the two decks differ, the larger value is taken.
# Every value must be a whole number of 5 nm grid steps, because the compactor never rounds.

grid_um        = 0.005   # the kit's manufacturing grid (x.1)

# ------------------------------------------------------------------------------
# Widths
# ------------------------------------------------------------------------------
[width]
diff           = 0.15    # difftap.1
tap            = 0.15    # difftap.1_c
poly           = 0.15    # poly.1a
licon          = 0.17    # licon.1 (exact size of a contact)
li1            = 0.17    # li.1
mcon           = 0.17    # ct.1 (exact size)
met1           = 0.14    # m1.1
nwell          = 0.84    # nwell.1
hvtp           = 0.38    # hvtp.1
lvtn           = 0.38    # lvtn.1a
npc            = 0.27    # npc.1
nsdm           = 0.38    # nsdm.2 (periphery)
psdm           = 0.38    # psdm.2 (periphery)
gate_lvt_l     = 0.35    # poly.1b, lvt gate length

# ------------------------------------------------------------------------------
# Spacings
# ------------------------------------------------------------------------------
[space]
difftap        = 0.27    # difftap.3
poly           = 0.21    # poly.2
poly_diff      = 0.115   # poly.4 raised 5 nm past the gap under a poly wire on template A's row
poly_tap       = 0.055   # poly.5, poly to tap
licon          = 0.17    # licon.2
licon_gate     = 0.055   # licon.11, diffusion contact to gate
pc_diff        = 0.19    # licon.14, poly contact to diffusion
pc_pdiff       = 0.235   # licon.9 + psdm.5a, poly contact to P diffusion
licon_npc      = 0.09    # licon.4, diffusion contact to npc
npc_gate       = 0.09    # npc.4
li1            = 0.17    # li.3
mcon           = 0.19    # ct.2
met1           = 0.14    # m1.2
nwell          = 1.27    # nwell.2a
ndiff_nwell    = 0.34    # difftap.9, n+ diffusion to nwell
ptap_nwell     = 0.13    # difftap.11, p+ tap to nwell
hvtp           = 0.38    # hvtp.2
lvtn           = 0.38    # lvtn.2
npc            = 0.27    # npc.2
nsdm           = 0.38    # nsdm.1
psdm           = 0.38    # psdm.1
hvtp_pgate     = 0.18    # hvtp.4, hvtp to a pfet gate it does not cover
lvtn_gate      = 0.18    # lvtn.3a (KLayout), lvtn to a gate it does not cover
lvtn_pdiff     = 0.235   # lvtn.3b (KLayout, projection), lvtn to a pfet's source/drain it does not cover
lvtn_hvtp      = 0.38    # lvtn.9 (KLayout), lvtn to hvtp
lvt_fet        = 0.415   # lvtn.3a and lvtn.3b (Magic), an lvt FET to any other FET, 0.415 in the S/D direction
lvt_hvt_fet    = 0.74    # lvtn.9 (Magic), an lvt FET to an hvt pfet

# ------------------------------------------------------------------------------
# Enclosures
# ------------------------------------------------------------------------------
[enclosure]
diff_licon     = 0.04    # licon.5a, diffusion around a diffusion contact
diff_licon_end = 0.06    # licon.5c, the same in one direction
tap_licon_end  = 0.12    # licon.7, tap around a tap contact in one direction
poly_licon     = 0.05    # licon.8, poly around a poly contact
poly_licon_end = 0.08    # licon.8a, the same in one direction
npc_pc         = 0.10    # licon.15 as the kit's cells draw it (licon.6 asks 0.045 in areaid:core)
li1_licon_end  = 0.08    # li.5, li1 around a contact in one direction
li1_mcon       = 0.0     # ct.4, mcon covered by li1
met1_mcon      = 0.03    # m1.4
met1_mcon_end  = 0.06    # m1.5
nwell_pdiff    = 0.18    # difftap.8
nwell_ntap     = 0.18    # difftap.10
implant_diff   = 0.125   # n/psdm.5a, n/psdm.5b
hvtp_pgate     = 0.18    # hvtp.3
lvtn_gate      = 0.18    # lvtn.4b

# ------------------------------------------------------------------------------
# Extensions
# ------------------------------------------------------------------------------
[extension]
diff_gate      = 0.25    # poly.7, diffusion past a gate
poly_endcap    = 0.13    # poly.8, poly past a gate

# ------------------------------------------------------------------------------
# Areas in um2
# ------------------------------------------------------------------------------
[area]
li1_um2        = 0.0561  # li.6
met1_um2       = 0.083   # m1.6
hvtp_um2       = 0.265   # hvtp.5
lvtn_um2       = 0.265   # lvtn.13

# ------------------------------------------------------------------------------
# Device models
# ------------------------------------------------------------------------------
# The least w and l of each model, the least wmin and lmin over the bins of the kit's combined
# continuous models (libs.tech/combined/continuous/models_fet.spice). A finger narrower than
# w_min has no model in ngspice ('could not find a valid modelname').
[device.nfet_01v8]
w_min          = 0.42    # model bins
l_min          = 0.15
[device.pfet_01v8_hvt]
w_min          = 0.42    # model bins
l_min          = 0.15
[device.pfet_01v8]
w_min          = 0.42    # model bins
l_min          = 0.15
[device.nfet_01v8_lvt]
w_min          = 0.42    # model bins
l_min          = 0.15
[device.pfet_01v8_lvt]
w_min          = 0.42    # model bins
l_min          = 0.35    # model bins and poly.1b
