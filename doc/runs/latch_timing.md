# Latch timing: setup, hold and switch path of latch_drv behind clk_drv

Run 2026-12-23 with `python3 benches/latch_timing.py --config benches/blocks.toml --cases ss_hot:ss_hot,ff_cold:ff_cold,r10:ss_cold:vdda=3.6 --steps 2 --out doc/runs/latch_timing.md` (bench blk_latch through `signoff sim benches/blocks.toml blk_latch --corner C --samples 0`, the r10 case with `--at vdda=3.6`; schematic; a section search with four setup and four hold probes a run: one run that checks both ends, then 2 runs that each split the bracket into five).

Times are from the CLK fall at the clk_drv pin to the mid-point of the data edge at its source, 50 ohm ahead of the latch_drv D pin. clk_drv drives 30 latches (15 MSB and 15 LSB switch pairs, 5 fF of estimated wire on each gate line) and 120 fF of estimated wire a line. A point passes when the probe latch's GP/GN cross within 50 ps of a reference latch that switches on the same edge and then hold more than half the swing until the next CLK fall. Setup is searched with rising and with falling data, hold with falling and with rising data, and the worse of each pair is the figure.

Setup is the latest data arrival before the CLK fall that still gives the right output. Hold is the earliest change after the fall that leaves the output undisturbed. The margins are what the architecture's data timing leaves: data arrives at the latest 1200 ps before the fall and changes at the earliest 2300 ps after it. The limits are setup margin >= 300 ps and hold margin >= 500 ps, and the logic must deliver TM/TL by setup + 300 ps before the CLK fall.

| case | setup (ps before fall) | hold (ps after fall) | setup margin (ps) | hold margin (ps) | TM/TL due (ps before fall) | runs | verdict |
|---|---|---|---|---|---|---|---|
| ss_hot (ss_hot) | 460 (falling data; fails at 433) | 936 (rising data; fails at 907) | 740 | 1364 | 760 | 3 | pass |
| ff_cold (ff_cold) | 87 (falling data; fails at 61) | 408 (rising data; fails at 379) | 1113 | 1892 | 387 | 3 | pass |
| r10 (ss_cold, vdda 3.6) | 327 (falling data; fails at 300) | 672 (rising data; fails at 643) | 873 | 1628 | 627 | 3 | pass |

A negative hold means the data may change that long before the CLK fall. Each edge direction separately (pass / fail, ps):

| case | setup, rising data | setup, falling data | hold, falling data | hold, rising data |
|---|---|---|---|---|
| ss_hot | 380 / 353 | 460 / 433 | 789 / 760 | 936 / 907 |
| ff_cold | 61 / 34 | 87 / 61 | 320 / 291 | 408 / 379 |
| r10 | 247 / 220 | 327 / 300 | 585 / 555 | 672 / 643 |

## Switch path

From the first run of each case. The delay runs from the CLK fall at the pin to the GP/GN crossing of MSB latch 1, the worse of both data directions. The crossing is the level at which GP and GN meet, as a fraction of the swing from VLO to VDDA, the lower of both directions. Driver skew is LSB latch 16 against MSB latch 1. Clock tree skew is the largest of CK against CKB at both edges and the first against the last MSB latch.

| case | CLK fall to crossing (ps) | MSB crossing (% of swing) | LSB crossing (% of swing) | MSB against LSB driver skew (ps) | clock tree skew (ps) |
|---|---|---|---|---|---|
| ss_hot | 1325.3 (FAIL) | 95.5 | 91.2 | 93.0 (FAIL) | 0.7 |
| ff_cold | 584.3 | 93.5 | 89.8 | 17.0 | 11.1 |
| r10 | 962.2 | 93.7 | 89.4 | 51.0 (FAIL) | 4.2 |
| limit | <= 1200 at ss_hot | >= 80 | >= 80 | <= 25 | <= 15 |
