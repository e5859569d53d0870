# ==============================================================================
# vt.drc
# lvtn.9 on the facing-row arrays
# ==============================================================================
# sky130A_mr.drc has no rule between lvtn and hvtp. These lines follow the kit's sky130A.lydrc,
# whose front-end group is switched off in that file.
source($input, $top_cell)
report("lvtn to hvtp", $report)
deep

hvtp = polygons(78, 44)
lvtn = polygons(125, 44)
lvtn.separation(hvtp, 0.38, euclidian).output("lvtn.9", "lvtn.9 : min. lvtn spacing hvtp : 0.38um")
lvtn.and(hvtp).output("lvtn.9_overlap", "lvtn.9 : lvtn overlaps hvtp")
