# ============================================================================
# crossing_tt.toml  one own row at a cold crossing of the typical corner
# ============================================================================
[[spec]]
name    = "overload_cold"
figure  = "dc.slope_min_ohm"
min     = 10
unit    = "ohm"
at      = {temp = -40}
corners = ["tt"]
