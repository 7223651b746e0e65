# synthetic configuration for tests/test_datasheet.py
include = "limits.toml"

[[cell]]
name = "quad"
layout = "build/layout/quad.gds"

[[cell]]
name = "bias_dac"

[[spec]]
name = "core_optimum"
figure = "core.optimum_code"
min = 3
max = 28
unit = "code"
about = "code of the largest 6f0 over 32 codes"

[[spec]]
name = "core_optimum_power"
figure = "core.optimum_code"
min = 3
max = 28
unit = "code"
about = "the same at -6 and +6 dBm input"
at = {pin = [-6, 6]}
corners = ["tt"]

[[spec]]
name = "chain_pair_current_lo_off"
figure = "chain.ic_emitter_max_ma"
max = 3.5
unit = "mA"
about = "pair unit current with the LO off"
at = {lo = 0}

[[spec]]
name = "dac_steps"
figure = "dac.step_ratio"
max = 1.5
about = "largest over smallest step"
