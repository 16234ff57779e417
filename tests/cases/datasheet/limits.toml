# Test input for tests/test_datasheet.py: three corners and four rows.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0, cwire = 0.15e-15 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.2, cscale = 1.2, cwire = 0.15e-15 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = { rscale = 0.8, cscale = 0.8, cwire = 0.15e-15 }

[[spec]]
name = "band_ceiling"
figure = "vco.high_ghz"
min = 7.0
unit = "GHz"
about = "highest frequency of the 8 bands"

[[spec]]
name = "lock_phase"
figure = "loop.phase_pp_ps"
max = 5
unit = "ps"
about = "phase error peak to peak"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]

[[spec]]
name = "fractional_spur"
figure = "model.frac_spur_dbc"
max = -35
unit = "dBc"
stretch = true
