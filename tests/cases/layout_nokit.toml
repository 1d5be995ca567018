# ==============================================================================
# layout_nokit.toml
# Sizing on a kit that does not exist
# ==============================================================================

kit = "nokit"

[pd]
w = 1.00
l = 0.15

[pu]
w = 0.42
l = 0.15

[ax]
w = 0.42
l = 0.15
