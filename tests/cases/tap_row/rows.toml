# ==============================================================================
# rows.toml
# Template B's tap alone, beside gaps and beside fill cells
# ==============================================================================
# Each list is one upright row of template B, placed from x = 0. A name is a cell of sarco_b
# (tap, fill_1, fill_4, inv_1), and a number is a gap of that many sites with nothing in it.
# Rows are 5 um apart, with no facing row, so every implant piece of the tap that no neighbour
# meets stands alone.

# Clean in sky130A_mr.drc and in the implant deck
clean = [
    ["tap"],
    ["inv_1", "tap", "inv_1"],
    ["inv_1", "fill_1", "tap", "fill_1", "inv_1"],
    ["inv_1", "fill_1", "fill_1", "tap", "fill_1", "fill_1", "inv_1"],
    ["inv_1", "fill_1", "fill_1", "fill_1", "tap", "fill_1", "fill_1", "fill_1", "inv_1"],
    ["inv_1", "fill_4", "tap", "fill_4", "inv_1"],
    ["fill_1", "tap", "fill_4"],
    ["inv_1", 4, "tap", 4, "inv_1"],
]

# Gaps of one to three sites between the tap and inv_1, where the nwell of each cell stands
# 0.19 past its side and leaves 0.08, 0.54 and 1.0 um against nwell.2a (1.27). nwell.2a in
# these gaps is the only violation.
open = [
    ["inv_1", 1, "tap", 1, "inv_1"],
    ["inv_1", 2, "tap", 2, "inv_1"],
    ["inv_1", 3, "tap", 3, "inv_1"],
]
