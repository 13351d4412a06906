include = "signoff/latch_drv.limits.toml"

[library]
cells = ["latch_drv_msb", "latch_drv_lsb"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.sp"
