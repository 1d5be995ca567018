# ==============================================================================
# layout_pd_1355.toml
# PD width at which the area is just within 14 um2
# ==============================================================================

kit = "sky130A"

[pd]
w = 1.355
l = 0.15

[pu]
w = 0.42
l = 0.15

[ax]
w = 0.42
l = 0.15
