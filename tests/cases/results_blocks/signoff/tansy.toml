include = "signoff/tansy.limits.toml"

# the array and the switching core drawn, each extracted in every bench
[library]
cells = ["src_array", "steer_msb", "steer_lsb", "latch_drv_msb", "latch_drv_lsb", "clk_drv", "bias", "term"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "src_array"
layout = "build/gds/src_array.gds"

[[cell]]
name = "steer_msb"
layout = "build/gds/steer_msb.gds"

[[cell]]
name = "steer_lsb"
layout = "build/gds/steer_lsb.gds"

[[cell]]
name = "latch_drv_msb"
layout = "build/gds/latch_drv_msb.gds"

[[cell]]
name = "latch_drv_lsb"
layout = "build/gds/latch_drv_lsb.gds"

[[spec]]
name = "logic_power"
figure = "flow.logic_power_mw"
max = 2
unit = "mW"
corners = ["tt"]
reason = "the flow estimates the routed logic's power once"

[[goal]]
figure = "total_power_mw"
value = "spec.power + spec.logic_power"
max = 35

[[spec]]
name = "circuit_spur_gap"
figure = "sfdr.spur_gap_db"
max = 3
unit = "dB"
stretch = true

[[goal]]
figure = "spec.circuit_spur_gap"
max = 3
