# ==============================================================================
# layout_pd_1360.toml
# PD width at which the area is just past 14 um2
# ==============================================================================

kit = "sky130A"

[pd]
w = 1.36
l = 0.15

[pu]
w = 0.42
l = 0.15

[ax]
w = 0.42
l = 0.15
