# ==============================================================================
# implant.drc
# n/psdm.10a and n/psdm.10b on the tap rows
# ==============================================================================
# sky130A_mr.drc has no implant area rule. These lines follow the kit's sky130A.lydrc, whose
# front-end group is switched off in that file.
source($input, $top_cell)
report("implant area", $report)
deep

nsdm = polygons(93, 44)
psdm = polygons(94, 20)
nsdm.with_area(0..0.265).output("n/psdm.10a", "n/psdm.10a : min. nsdm area : 0.265um2")
psdm.with_area(0..0.265).output("n/psdm.10b", "n/psdm.10b : min. psdm area : 0.265um2")
