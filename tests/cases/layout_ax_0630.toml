# ==============================================================================
# layout_ax_0630.toml
# AX width that holds two contacts without a widened end
# ==============================================================================

kit = "sky130A"

[pd]
w = 1.00
l = 0.15

[pu]
w = 0.42
l = 0.15

[ax]
w = 0.63
l = 0.15
