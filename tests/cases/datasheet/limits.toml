# synthetic limits for tests/test_datasheet.py: two corners and six rows

kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27
params = {vddl = 1.2}

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 2.375
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddl = 1.14}

[[spec]]
name = "pout6"
figure = "chain.pout6_dbm"
min = -4
unit = "dBm"
about = "6f0 output power after the search"

[[spec]]
name = "rejection"
figure = "chain.rej_worst_dbc"
min = 20
unit = "dBc"
about = "worst harmonic after the search"

[[spec]]
name = "rejection_imbalance"
figure = "chain.rej_worst_dbc"
min = 17
unit = "dBc"
about = "the same with imbalance and mismatch"
at = {bal_db = 0.5, bal_deg = 1.1}
corners = ["tt"]
samples = 2

[[spec]]
name = "pout6_band"
figure = "chain.pout6_dbm"
min = -7
unit = "dBm"
about = "6f0 output at 22 and 26 GHz"
at = {fin = [3.666667e9, 4.333333e9]}

[[spec]]
name = "search"
figure = "model.code_error"
max = 1
unit = "codes"
about = "search against the model's optimum"

[[spec]]
name = "pout6_stretch"
figure = "chain.pout6_dbm"
min = 0
unit = "dBm"
about = "stretch: 6f0 output at typical"
corners = ["tt"]
stretch = true
