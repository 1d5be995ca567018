# ==============================================================================
# views_nokit.toml
# Sizing of the views on a kit that does not exist
# ==============================================================================

kit = "nokit"

[pd]
w = 1.235
l = 0.18

[pu]
w = 0.555
l = 0.16

[ax]
w = 0.685
l = 0.17
