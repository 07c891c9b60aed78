# ==============================================================================
# chan.toml  known channel configuration for the table tests
# ==============================================================================

include = "tests/cases/datasheet_known/chan.limits.toml"

[[spec]]
name   = "return_loop"
figure = "retloop.ret_pm_deg"
min    = 45
unit   = "deg"
