include = "signoff/steer_msb.limits.toml"

[library]
cells = ["steer_msb"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.sp"
