# The crossings of the specification's ranges (slow and cold is the locked corner ss_cold):
# fast and hot at low supply, and passives against transistors. Not a sign-off configuration:
# `make crossings` runs each block's shortest bench here once, outside CI, with signoff sim.
include = "signoff/abotemp.toml"

[[corner]]
name = "ff_hot_lowv"
process = "ff"
vdd = 1.62
temp = 125
res = "low"
cap = "low"
params = {vddd = 1.62}

[[corner]]
name = "ss_cold_rclow"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
params = {vddd = 1.62}

[[corner]]
name = "ff_hot_rchigh"
process = "ff"
vdd = 1.98
temp = 125
res = "high"
cap = "high"
params = {vddd = 1.98}

# the drawn core's own bench (its row lives in signoff/abotemp_core.toml)
[[bench]]
name = "core_dc"
deck = "benches/core_dc.sp"
post = "python3 tools/nonlin.py core_dc.txt"
