# ======================================================================
# datasheet_limits.toml  Corners and rows of the datasheet tests
# ======================================================================

kind = "models"
kit  = "ihp-sg13g2"

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.30
temp    = 27
params  = { vddd = 1.2 }

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 3.0
temp    = -40
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"
params  = { vddd = 1.08 }

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 3.6
temp    = 85
res     = "bcs"
cap     = "bcs"
hbt     = "wcs"
params  = { vddd = 1.32 }

# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

[[spec]]
name   = "gain"
figure = "tone.gain"
min    = 1.940
max    = 2.06
unit   = "V/V"
at     = { mode = [0, 1] }
about  = "Differential gain"

[[spec]]
name   = "bw_fast"
figure = "ac.bw_mhz"
min    = 10
unit   = "MHz"
at     = { mode = 1 }
about  = "Closed-loop bandwidth, fast mode"

[[spec]]
name   = "bw_slow"
figure = "ac.bw_mhz"
min    = 1.0
unit   = "MHz"
at     = { mode = 0 }
about  = "Closed-loop bandwidth, slow mode"

[[spec]]
name   = "hd3_fast"
figure = "tone.hd3_dbc"
max    = -60
unit   = "dBc"
at     = { mode = 1 }
about  = "HD3, fast mode"

[[spec]]
name   = "hd3_slow"
figure = "tone.hd3_dbc"
max    = -60.0
unit   = "dBc"
at     = { mode = 0 }
about  = "HD3, slow mode"

[[spec]]
name    = "voc_dc"
figure  = "dc.voc_err_mv"
max     = 1e1
unit    = "mV"
samples = 3
corners = ["tt", "ss_cold"]
at      = { mode = [0, 1] }
about   = "DC |Voc - VCM| in every sample"

[[spec]]
name      = "mc_yield"
figure    = "mc.pass"
min       = 0.95
samples   = 4
statistic = "mean"
corners   = ["ss_cold"]
at        = { mode = 0 }
about     = "Share of passing samples"

[[spec]]
name    = "idd_slow"
figure  = "idle.idd_ua"
max     = 150
unit    = "uA"
corners = ["tt"]
at      = { mode = 0 }
about   = "Supply current, slow mode"

[[spec]]
name    = "sfdr_model"
figure  = "model.sfdr_db"
min     = 70
unit    = "dB"
at      = { mode = [0, 1] }
stretch = true
about   = "SFDR of the model"
