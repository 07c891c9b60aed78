# ==============================================================================
# core.toml  known core configuration for the table tests
# ==============================================================================

include = "tests/cases/datasheet_known/core.limits.toml"
