# ==============================================================================
# bounds_infeasible.toml
# Bounds inside which no sizing reads
# ==============================================================================

# The pull-down is held at the kit's least size and the access devices are
# four times as wide, so every sizing inside reads far below the read SNM limit.
kit     = "sky130A"
grid_um = 0.005

[pd]
w_um = [0.42, 0.43]
l_um = [0.15, 0.16]

[pu]
w_um = [0.42, 0.43]
l_um = [0.15, 0.16]

[ax]
w_um = [1.90, 2.00]
l_um = [0.15, 0.16]
