name = "doc_case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -20
res = "low"
cap = "low"

[[cell]]
name = "alolin_rfcore"
layout = "build/layout/alolin_rfcore.gds"
parasitics = "c"
