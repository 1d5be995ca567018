# ==============================================================================
# layout_ax_0625.toml
# AX width just under the two contacts of a widened end
# ==============================================================================

kit = "sky130A"

[pd]
w = 1.00
l = 0.15

[pu]
w = 0.42
l = 0.15

[ax]
w = 0.625
l = 0.15
