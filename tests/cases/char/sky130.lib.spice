* a model library with one section, for the missing-corner test
.lib tt
.param mc_mm_switch=0
.endl tt
