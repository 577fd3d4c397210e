# ============================================================================
# limits_tt.toml  one typical corner for the stand-in loops
# ============================================================================
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27
