kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "range_low"
figure = "bank.f_low_ghz"
max = 3.12
unit = "GHz"
about = "lowest frequency reached by some band"

[[spec]]
name = "static_phase_error"
figure = "pfd_cp.spe_ps"
max = 40
unit = "ps"
about = "static phase error before trim, with mismatch"
