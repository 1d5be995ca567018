# ==============================================================================
# bounds_nokit.toml
# Sizing bounds on a kit that does not exist
# ==============================================================================

kit     = "nokit"
grid_um = 0.005

[pd]
w_um = [0.42, 2.00]
l_um = [0.15, 0.50]

[pu]
w_um = [0.42, 1.00]
l_um = [0.15, 0.50]

[ax]
w_um = [0.42, 2.00]
l_um = [0.15, 0.50]
