# ==============================================================================
# layout_pd_wide.toml
# PD wider than AX
# ==============================================================================

kit = "sky130A"

[pd]
w = 2.00
l = 0.15

[pu]
w = 0.42
l = 0.15

[ax]
w = 0.42
l = 0.15
