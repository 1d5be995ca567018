# ==============================================================================
# views_wide.toml
# Sizing with a distinct W and L per device
# ==============================================================================

kit    = "sky130A"
origin = "test case of the views, sizes chosen to be told apart"

[pd]
w = 1.235
l = 0.18

[pu]
w = 0.555
l = 0.16

[ax]
w = 0.685
l = 0.17
