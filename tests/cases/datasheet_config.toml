# ======================================================================
# datasheet_config.toml  Configuration of the datasheet tests
# ======================================================================

include = "tests/cases/datasheet_limits.toml"

[library]
cells     = ["core", "bias", "fbnet"]
schematic = "cells/{cell}.spice"

[[cell]]
name      = "core"
layout    = "build/gds/core.gds"
extracted = "build/extracted/core_own.spice"

[[bench]]
name = "tone"
deck = "benches/tone.sp"

# ----------------------------------------------------------------------
# Project rows
# ----------------------------------------------------------------------

[[spec]]
name   = "mode_toggle"
figure = "toggle.recovery_us"
max    = 10
unit   = "us"
at     = { mode = [0, 1] }
about  = "Recovery after MODE toggles"
