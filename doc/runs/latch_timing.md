# Latch timing: setup and hold of latch_drv behind clk_drv

Run 2026-12-23 with `python3 benches/latch_timing.py` on a development configuration that listed latch_drv, clk_drv and the blk_latch bench as `benches/blocks.toml` now does (`make latch-timing` reruns it; bench blk_latch through `signoff sim CONFIG blk_latch --corner C --samples 0`, schematic; a section search with four setup and four hold probes a run: one run that checks both ends, then 3 runs that each split the bracket into five).

Times are from the CLK fall at the clk_drv pin to the mid-point of the data edge at its source, 50 ohm ahead of the latch_drv D pin; clk_drv drives 30 latches (15 MSB, 15 LSB switch pairs) and 30 fF of estimated wire a line. A point passes when the probe latch's GP/GN cross within 50 ps of a reference latch that switches on the same edge and then hold more than half the swing until the next CLK fall. Setup is searched with rising and with falling data, hold with falling and with rising data; the worse of each pair is the figure.

Setup is the latest data arrival before the CLK fall that still gives the right output; hold is the earliest change after the fall that leaves the output undisturbed. The margins are what the architecture's data timing leaves: data arrives at the latest 1200 ps before the fall and changes at the earliest 2300 ps after it; the limits are setup margin >= 300 ps and hold margin >= 500 ps.

| corner | setup (ps before fall) | hold (ps after fall) | setup margin (ps) | hold margin (ps) | CLK fall to GP/GN crossing (ps) | runs | verdict |
|---|---|---|---|---|---|---|---|
| ss_hot | 396 (falling data; fails at 390) | -103 (rising data; fails at -108) | 804 | 2403 | 1384 | 4 | pass |
| ff_cold | 167 (falling data; fails at 162) | -73 (rising data; fails at -79) | 1033 | 2373 | 603 | 4 | pass |

A negative hold means the data may change that long before the CLK fall. Each edge direction separately (pass / fail, ps):

| corner | setup, rising data | setup, falling data | hold, falling data | hold, rising data |
|---|---|---|---|---|
| ss_hot | 289 / 284 | 396 / 390 | -185 / -191 | -103 / -108 |
| ff_cold | 130 / 124 | 167 / 162 | -97 / -103 | -73 / -79 |
