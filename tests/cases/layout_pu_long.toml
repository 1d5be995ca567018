# ==============================================================================
# layout_pu_long.toml
# PU gate longer than PD
# ==============================================================================

kit = "sky130A"

[pd]
w = 1.00
l = 0.15

[pu]
w = 0.42
l = 0.30

[ax]
w = 0.42
l = 0.15
