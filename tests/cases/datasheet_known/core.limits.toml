# ==============================================================================
# core.limits.toml  corners and row of a known core table
# ==============================================================================

kind = "analog"
kit  = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 3.0
temp    = 0

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 3.6
temp    = 70

[[spec]]
name    = "noise_extracted"
figure  = "noise.vn_nv"
max     = 25
unit    = "nV/rtHz"
