include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["vco_core", "pfd", "cp"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "vco_core"
layout = "build/layout/vco_core.gds"

[[bench]]
name = "bank"
deck = "tests/cases/datasheet_bank.sp"

[[bench]]
name = "pfd_cp"
deck = "tests/cases/datasheet_pfd_cp.sp"

[[bench]]
name = "flow"
command = "python3 flow/run.py"
no_corners = "its own corners"

[[spec]]
name = "amplitude_reach"
figure = "bank.amp_min_code_for_1v"
max = 15
about = "least amp code whose differential peak reaches 1.0 V"

[[spec]]
name = "spe_tight"
figure = "pfd_cp.spe_ps"
max = 20
unit = "ps"
stretch = true
about = "stretch: static phase error before trim"

[[spec]]
name = "setup_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
about = "worst setup slack at the slow standard-cell corner"
