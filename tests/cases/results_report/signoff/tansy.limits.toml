# corners and rows of a small tansy configuration for the results table's tests

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = { vdda = 3.3 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vdda = 3.0 }

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vdda = 3.6 }

[[spec]]
name = "function_tt"
figure = "convert.err_lsb"
max = 1.0
unit = "LSB"
corners = ["tt"]
reason = "the typical-corner proof that the whole circuit converts"

[[spec]]
name = "full_scale"
figure = "convert.fs_ma"
min = 3.92
max = 4.08
unit = "mA"

[[spec]]
name = "dnl"
figure = "dnl.dnl_lsb"
max = 0.3
unit = "LSB"
samples = 2
corners = ["tt", "ss_hot", "ff_cold"]

[[spec]]
name = "sfdr_nyquist"
figure = "model.sfdr_nyq_dbc"
min = 50
unit = "dBc"
samples = 2
corners = ["tt", "ss_hot", "ff_cold"]

[[spec]]
name = "glitch"
figure = "glitch.glitch_pvs"
max = 3
unit = "pV*s"

[[spec]]
name = "power"
figure = "sfdr.power_mw"
max = 35
unit = "mW"
corners = ["tt"]
reason = "the specification gives power at the typical corner"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 2
unit = "ns"
stretch = true
corners = ["ss_hot"]
reason = "the specification asks for settling at the slow corner, hot"

[[spec]]
name = "full_scale_2ma"
figure = "convert.fs_ma"
min = 1.96
max = 2.04
unit = "mA"
corners = ["tt", "ss_hot"]
at = { ibias = "125.5u" }
