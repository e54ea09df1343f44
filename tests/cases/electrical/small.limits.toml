# ------------------------------------------------------------------------------
# small.limits.toml  locked rows of the electrical table case
# ------------------------------------------------------------------------------
kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = 0

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 70

[[spec]]
name   = "function"
figure = "channel.gain_100n"
min    = 0.80
max    = 1.20
about  = "gain at 100 nA"

[[spec]]
name    = "supply_current"
figure  = "linearity.idd_1u_ua"
max     = 120.0
unit    = "uA"
corners = ["tt"]
reason  = "stated at 1.8 V and 27 C"
about   = "supply current at 1 uA"

[[spec]]
name      = "copy_mismatch"
figure    = "mismatch.updown_pct"
min       = -3.0
max       = 3.0
unit      = "%"
samples   = 30
statistic = "3sigma"
about     = "copy mismatch at 3 sigma"

[[spec]]
name    = "model_20p_stretch"
figure  = "model.error_20p_pct"
min     = -10.0
max     = 10.0
unit    = "%"
stretch = true
corners = ["tt"]
reason  = "from the model at 27 C"
about   = "model error at 20 pA"
