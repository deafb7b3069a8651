include = "signoff/demo.limits.toml"

[[cell]]
name = "bias"
schematic = "analog/bias.spice"

[[cell]]
name = "vco_core"
schematic = "analog/vco_core.spice"

[[cell]]
name = "ilfd_core"
schematic = "analog/ilfd_core.spice"
layout = "build/gds/ilfd_core.gds"
extracted = "build/extracted/ilfd_core.merged.spice"

[[bench]]
name = "vco"
command = "python3 bench/vco.py"
cell = ["bias", "vco_core", "ilfd_core"]

[[bench]]
name = "ilfd"
command = "python3 bench/ilfd.py"
cell = ["bias", "vco_core", "ilfd_core"]

[[bench]]
name = "pump"
deck = "bench/pump.sp"

[[bench]]
name = "dcc"
deck = "bench/dcc.sp"

[[bench]]
name = "model"
command = "python3 bench/loop.py model"
cell = ["bias", "vco_core", "ilfd_core"]

[[bench]]
name = "loop"
command = "python3 bench/loop.py loop"
cell = ["bias", "vco_core", "ilfd_core"]

[[bench]]
name = "logic"
command = "python3 bench/logic.py"
no_corners = "the logic bench simulates no transistor"

[[spec]]
name = "margin"
figure = "ilfd.margin_pct"
min = 0.5
unit = "%"
about = "largest detuning toward the nearer lock edge that the divider holds"

[[spec]]
name = "margin_cold"
figure = "ilfd.margin_pct"
min = 0.5
unit = "%"
corners = ["slow"]
at = {temp = -40}
reason = "slow transistors at the cold end"
about = "largest detuning toward the nearer lock edge that the divider holds, slow and -40 C"
