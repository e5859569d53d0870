# ==============================================================================
# pc_under_limit.toml
# Template B, poly contact row 5 nm inside licon.14
# ==============================================================================
# a test input: template B with its first poly contact row 5 nm inside licon.14 from the N band
# Row templates of Sarco: A abuts sky130_fd_sc_hd on its 2.72 um row, B is the 12-track 4.08 um row.
# All values in um. Each value names the rule or the kit cell it follows. The table assumes no
# height = tracks x pitch: each template states its own track pitch and site.
# y is measured from the cell's bottom edge (the VGND rail centre); VPWR is centred on y = height.

[a]
library = "sarco_a"
height_um = 2.72                 # the kit's unithd row (sky130_fd_sc_hd cells are 2.72 um tall)
track_pitch_um = 0.34            # met1 pitch of the flow's make_tracks for sky130hd
tracks = 8                       # met1 tracks across the row: 2.72 / 0.34
site = "unithd"                  # the kit's site, so kit cells abut
site_width_um = 0.46             # unithd is 0.46 x 2.72
site_lef = ""                    # the kit's site comes with the kit's technology LEF
rail_met1_width_um = 0.48        # as sky130_fd_sc_hd__inv_1's VPWR and VGND
rail_li1_width_um = 0.17         # li.1; as the kit's cells' li1 rails
rail_mcon_pitch_um = 0.46        # one mcon a site, centred in the site, as the kit's cells
pin_layer = "li1"                # the kit's cells have their signal pins on li1
pin_grid_x_um = [0.17, 0.34]     # offset, pitch: met1 x tracks of make_tracks, where an mcon lands
pin_grid_y_um = [0.17, 0.34]     # offset, pitch: met1 y tracks of make_tracks
nband_um = [0.235, 0.885]        # N diffusion band: sky130_fd_sc_hd__inv_1's ndiff
pband_um = [1.485, 2.485]        # P diffusion band: sky130_fd_sc_hd__inv_1's pdiff
pc_rows_um = [1.16]              # poly contact centres: licon.14 to ndiff (1.16 >= 0.885 + 0.19 + 0.085) and licon.9 + psdm.5a to pdiff
npc_um = [0.975, 1.345]          # npc band: sky130_fd_sc_hd__inv_1 (npc_pc enclosure 0.1 around the poly contact)
nwell_um = [1.305, 2.91]         # the kit's nwell edges; 0.19 past the row edge so facing rows merge
nwell_side_um = 0.19             # nwell past each side, so that a one-site cell meets nwell.1 (0.84)
nsdm_um = [-0.19, 1.015]         # the kit's nsdm edges
psdm_um = [1.355, 2.91]          # the kit's psdm edges
hvtp_um = [1.25, 2.72]           # the kit's hvtp band over the P row
lvtn_um = [0.19, 2.15]           # lvtn's band: 0.19 inside VGND so a facing row's lvtn is lvtn.2 (0.38) away; lvtn.9 (0.38) below the lvt cells' hvtp bar (hvtp.1, 0.38, centred on VPWR)
tap = "sky130_fd_sc_hd__tapvpwrvgnd_1"   # the kit's tap: a 2.72 um tap of our own would be the kit's again
tap_distance_um = 15             # latch-up: every diffusion within 15 um of a tap (signoff's tap_distance_um)
flip_abut = true                 # rows flip about their rails and abut, as the kit's

[b]
library = "sarco_b"
height_um = 4.08                 # 12 tracks of 0.34 um
track_pitch_um = 0.34            # met1 pitch of the flow's make_tracks, as in A
tracks = 12
site = "sarco12t"                # own site, 0.46 x 4.08
site_width_um = 0.46             # the kit's poly pitch width; same as unithd so the widths compare
site_lef = "build/b/lef/sarco12t.lef"
rail_met1_width_um = 0.48        # as A
rail_li1_width_um = 0.17         # li.1
rail_mcon_pitch_um = 0.46        # one mcon a site, as A
pin_layer = "li1"
pin_grid_x_um = [0.17, 0.34]     # as A
pin_grid_y_um = [0.17, 0.34]     # as A
nband_um = [0.235, 1.335]        # N band 1.1 um: bottom as the kit's; top leaves the channel below
pband_um = [2.545, 3.845]        # P band 1.3 um: top 0.15 below the VPWR li1 rail (li.3 is met by the straps)
pc_rows_um = [1.605, 2.21]        # poly contact centres on the pin grid: licon.14 to ndiff (>= 1.61), licon.9 + psdm.5a to pdiff (<= 2.225)
npc_um = [1.42, 2.395]          # npc band: npc_pc 0.1 around both rows; licon.4 (0.09) to the diffusion contacts
nwell_um = [2.02, 4.27]          # difftap.9 (ndiff 1.335 + 0.34 <= 2.02) and difftap.8 (pdiff 2.545 - 0.18 >= 2.02); 0.19 past VPWR so facing rows merge
nwell_side_um = 0.19             # as A: nwell.1 for a one-site cell
nsdm_um = [-0.19, 1.52]          # n/psdm.5a: 0.125 past the N band (1.46); 0.19 past VGND so facing rows' nsdm meet without a gap
psdm_um = [2.39, 4.27]           # n/psdm.5a: 0.125 below the P band (2.42); 0.19 past VPWR as nsdm
hvtp_um = [2.02, 4.08]           # hvtp.3: over the P row, from the nwell edge to the row edge as the kit's band
lvtn_um = [0.19, 3.51]           # as A: lvtn.2 to a facing row's lvtn at VGND, lvtn.9 below the hvtp bar
tap = "sarco_b__tap"             # own tap cell
tap_distance_um = 15             # latch-up, as A
flip_abut = true                 # rows flip about their rails: nwell and implants of facing rows overlap across the shared rail

# The tap cell of B: a p+ tap under VGND and an n+ tap in the nwell under VPWR, each with its
# own licon column and li1 strap to the rail.
[b.tapcell]
width_sites = 1
tap_x_um = [0.145, 0.315]        # tap 0.17 wide; licon.7 asks 0.12 only along the strap
ptap_y_um = [0.32, 1.095]        # psdm.5b 0.125 inside the psdm band [0.19, 1.22]
ntap_y_um = [2.6, 3.765]         # difftap.10: 0.18 inside nwell (2.2); psdm.5b 0.125 inside nsdm [2.475, 3.89]
nsdm_low_um = [-0.19, 0.19]      # the neighbours' nsdm at the VGND edge, width nsdm.2 (0.38)
psdm_ptap_um = [0.19, 1.22]      # over the p+ tap
nsdm_ntap_um = [2.475, 3.89]     # over the n+ tap
psdm_high_um = [3.89, 4.27]      # the neighbours' psdm at the VPWR edge, width psdm.2 (0.38)
