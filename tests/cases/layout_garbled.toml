# ==============================================================================
# layout_garbled.toml
# Sizing whose PU table header is left open
# ==============================================================================

kit = "sky130A"

[pd]
w = 1.00
l = 0.15

[pu
w = 0.42
l = 0.15

[ax]
w = 0.42
l = 0.15
