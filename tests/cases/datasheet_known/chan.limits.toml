# ==============================================================================
# chan.limits.toml  corners and rows of a known channel table
# ==============================================================================

kind = "models"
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
name    = "full_scale"
figure  = "chan.fs_v"
min     = 1.53
max     = 1.87
unit    = "V"
corners = ["tt"]
reason  = "the main function at the typical corner alone"

[[spec]]
name    = "linearity"
figure  = "chan.lin_pct"
max     = 0.1
unit    = "% FS"

[[spec]]
name    = "net_dc_current"
figure  = "netdc.idc_na"
max     = 10
unit    = "nA"
samples = 3
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name      = "offset"
figure    = "offset.vos_mv"
min       = -1.2
max       = 1.2
unit      = "mV"
samples   = 30
statistic = "3sigma"

[[spec]]
name    = "noise_stretch"
figure  = "noise.vn_nv"
max     = 15
unit    = "nV/rtHz"
stretch = true

[[spec]]
name    = "model_nonlinearity"
figure  = "model.inl_pct"
max     = 0.05
unit    = "% FS"

[[spec]]
name    = "sequencer_bench"
figure  = "seq.failures"
max     = 0
unit    = ""
corners = ["tt"]
reason  = "logic simulation has no analog corner"

[[spec]]
name    = "flow_setup_slack"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
reason  = "the routed database has no corner"
