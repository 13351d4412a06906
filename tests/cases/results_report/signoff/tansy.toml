include = "signoff/tansy.limits.toml"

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
