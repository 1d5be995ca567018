# ==============================================================================
# layout_pd_long.toml
# PD gate longer than PU
# ==============================================================================

kit = "sky130A"

[pd]
w = 1.00
l = 0.30

[pu]
w = 0.42
l = 0.15

[ax]
w = 0.42
l = 0.15
