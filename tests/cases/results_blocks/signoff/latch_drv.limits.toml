# corners and row of the switch driver, as signed off, for the results table's tests

kind = "analog"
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
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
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
name = "crossing"
figure = "crossing.crossing_pct"
min = 80
unit = "%"
