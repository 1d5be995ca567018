# ==============================================================================
# layout_pd_1665.toml
# PD width at which the area is just past 14 um2
# ==============================================================================

kit = "sky130A"

[pd]
w = 1.665
l = 0.15

[pu]
w = 0.42
l = 0.15

[ax]
w = 0.42
l = 0.15
