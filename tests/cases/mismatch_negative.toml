# ==============================================================================
# mismatch_negative.toml
# Mismatch coefficients with a negative pfet coefficient
# ==============================================================================

kit     = "sky130A"
section = "tt_mm"
temp_c  = 27

[nfet]
coefficient_v_um = 3.387207e-03

[pfet]
coefficient_v_um = -5.863335e-03
