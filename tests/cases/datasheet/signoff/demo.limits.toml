kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "range_low"
figure = "vco.fmin_ghz"
max = 5.85
unit = "GHz"
about = "lowest VCO frequency over all band codes (transistors)"

[[spec]]
name = "divider_lock"
figure = "ilfd.locked_bands"
min = 16
about = "bands in which the divide-by-3 holds lock"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 1.5
unit = "ps"
about = "integrated random jitter of the 2.0 GHz clock (model estimate)"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 1.1
unit = "ps"
stretch = true
about = "integrated random jitter, stretch goal (model estimate)"

[[spec]]
name = "phase_error_mismatch"
figure = "pump.phase_error_ps"
max = 40
unit = "ps"
samples = 3
about = "magnitude of the static phase error in lock under mismatch"

[[spec]]
name = "duty"
figure = "dcc.duty_pct"
min = 48.5
max = 51.5
unit = "%"
samples = 2
corners = ["typical", "slow", "fast"]
about = "duty cycle of the 2.0 GHz clock after trim, under mismatch"

[[spec]]
name = "lock_typical"
figure = "loop.locked"
min = 1
corners = ["typical"]
reason = "the first closed loop is judged at typical on its own"
about = "closed loop on transistors reaches and holds lock"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["typical"]
reason = "the logic bench simulates no corner"
about = "failed checks of the self-checking logic bench"
