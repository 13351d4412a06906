include = "signoff/steer_lsb.limits.toml"

[library]
cells = ["steer_lsb"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.sp"
