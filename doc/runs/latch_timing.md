# Latch timing: setup, hold and switch path of latch_drv behind clk_drv

Run 2026-12-24 with `python3 benches/latch_timing.py --config benches/blocks.toml --cases ss_hot:ss_hot,ff_cold:ff_cold,r10:ss_cold:vdda=3.6 --steps 3 --out doc/runs/latch_timing.md` (bench blk_latch through `signoff sim benches/blocks.toml blk_latch --corner C --samples 0`, the r10 case with `--at vdda=3.6`; latch_drv_msb extracted (C only), latch_drv_lsb extracted (C only), the rest schematic; a section search with four setup and four hold probes a run: one run that checks both ends, then 3 runs that each split the bracket into five).

Times are from the CLK fall at the clk_drv pin to the mid-point of the data edge at its source, 50 ohm ahead of the latch_drv D pin. clk_drv drives 30 latches (15 MSB and 15 LSB switch pairs, 5 fF of estimated wire on each gate line) through the clock straps of the latches and 10 fF of estimated feed a line. A point passes when the probe latch's GP/GN cross within 50 ps of a reference latch that switches on the same edge and then hold more than half the swing until the next CLK fall. Setup is searched with rising and with falling data, hold with falling and with rising data, and the worse of each pair is the figure.

Setup is the latest data arrival before the CLK fall that still gives the right output. Hold is the earliest change after the fall that leaves the output undisturbed. The margins are what the architecture's data timing leaves: data arrives at the latest 1200 ps before the fall and changes at the earliest 2300 ps after it. The limits are setup margin >= 300 ps and hold margin >= 500 ps, and the logic must deliver TM/TL by setup + 300 ps before the CLK fall.

| case | setup (ps before fall) | hold (ps after fall) | setup margin (ps) | hold margin (ps) | TM/TL due (ps before fall) | runs | verdict |
|---|---|---|---|---|---|---|---|
| ss_hot (ss_hot) | 562 (falling data; fails at 556) | 919 (rising data; fails at 913) | 638 | 1381 | 862 | 4 | pass |
| ff_cold (ff_cold) | 114 (falling data; fails at 109) | 379 (rising data; fails at 373) | 1086 | 1921 | 414 | 4 | pass |
| r10 (ss_cold, vdda 3.6) | 545 (falling data; fails at 540) | 620 (rising data; fails at 614) | 655 | 1680 | 845 | 4 | pass |

A negative hold means the data may change that long before the CLK fall. Each edge direction separately (pass / fail, ps):

| case | setup, rising data | setup, falling data | hold, falling data | hold, rising data |
|---|---|---|---|---|
| ss_hot | 428 / 422 | 562 / 556 | 743 / 737 | 919 / 913 |
| ff_cold | 61 / 56 | 114 / 109 | 285 / 279 | 379 / 373 |
| r10 | 411 / 406 | 545 / 540 | 496 / 490 | 620 / 614 |

## Switch path

From the first run of each case. The delay runs from the CLK fall at the pin to the GP/GN crossing of MSB latch 1, the worse of both data directions. The crossing is the level at which GP and GN meet, as a fraction of the swing from VLO to VDDA, the lower of both directions. Driver skew is LSB latch 16 against MSB latch 1. Clock tree skew is the largest of CK against CKB at both edges and the first against the last MSB latch.

| case | CLK fall to crossing (ps) | MSB crossing (% of swing) | LSB crossing (% of swing) | MSB against LSB driver skew (ps) | clock tree skew (ps) |
|---|---|---|---|---|---|
| ss_hot | 1351.5 (FAIL) | 89.1 | 88.7 | 26.4 (FAIL) | 6.6 |
| ff_cold | 593.2 | 80.4 | 87.8 | 8.7 | 13.2 |
| r10 | 979.4 | 82.9 | 88.1 | 7.0 | 2.8 |
| limit | <= 1200 at ss_hot | >= 80 | >= 80 | <= 25 | <= 15 |
