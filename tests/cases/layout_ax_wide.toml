# ==============================================================================
# layout_ax_wide.toml
# AX wider than PD
# ==============================================================================

kit = "sky130A"

[pd]
w = 0.42
l = 0.15

[pu]
w = 0.42
l = 0.15

[ax]
w = 2.00
l = 0.15
