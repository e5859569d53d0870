# a test input: template A with its poly contact row at 1.24 um, where inv_1's VGND strap stands li.3 below the contact's pad
[a]
library            = "sarco_a"
height_um          = 2.72            # the kit's unithd row (sky130_fd_sc_hd cells are 2.72 um tall)
track_pitch_um     = 0.34            # met1 pitch of the flow's make_tracks for sky130hd
tracks             = 8               # met1 tracks across the row, 2.72 / 0.34
site               = "unithd"        # the kit's site, so that kit cells abut
site_width_um      = 0.46            # unithd is 0.46 x 2.72
site_lef           = ""              # the kit's site comes with the kit's technology LEF
rail_met1_width_um = 0.48            # as sky130_fd_sc_hd__inv_1's VPWR and VGND
rail_li1_width_um  = 0.17            # li.1, as the kit's cells' li1 rails
rail_mcon_pitch_um = 0.46            # one mcon a site, centred in the site, as the kit's cells
pin_layer          = "li1"           # the kit's cells have their signal pins on li1
pin_grid_x_um      = [0.17, 0.34]    # offset and pitch of make_tracks' met1 x tracks, where an mcon lands
pin_grid_y_um      = [0.17, 0.34]    # offset and pitch of make_tracks' met1 y tracks
nband_um           = [0.235, 0.885]  # N diffusion band, sky130_fd_sc_hd__inv_1's ndiff
pband_um           = [1.56, 2.485]
pc_rows_um         = [1.24]
npc_um             = [1.055, 1.425]
nwell_um           = [1.305, 2.91]   # the kit's nwell edges, 0.19 past the row edge so that facing rows merge
nwell_side_um      = 0.19            # nwell past each side, so that a one-site cell meets nwell.1 (0.84)
nsdm_um            = [-0.19, 1.015]  # the kit's nsdm edges
psdm_um            = [1.355, 2.91]   # the kit's psdm edges
hvtp_um            = [1.25, 2.72]    # the kit's hvtp band over the P row
lvtn_um            = [0.19, 2.34]    # lvtn.2 (0.38) to a facing row's lvtn at VGND, lvtn.9 (0.38) to its hvtp at VPWR
tap                = "sky130_fd_sc_hd__tapvpwrvgnd_1"  # the kit's tap, since an own 2.72 um tap would copy it
tap_distance_um    = 15              # latch-up, every diffusion within 15 um of a tap (signoff's tap_distance_um)
flip_abut          = true            # rows flip about their rails and abut, as the kit's
