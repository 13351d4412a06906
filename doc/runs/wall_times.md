# Wall times

Times of one ngspice run of the whole DAC (schematic: about 2,000 PSP devices, the logic in
d_cosim) on one core of this 8-core machine, measured on 2026-12-22 with `signoff sim` or inside
the first whole run (`signoff run signoff/tansy.toml -j 7 --out build/signoff/full1`), other runs
sharing the machine. Options: `method=gear klu rshunt=1e12` (the first whole run had no
`rshunt`), `set xtrtol=7`, `.tran 50p` with a 50 ps largest step.

| bench | simulated | corner | wall time |
|---|---|---|---|
| convert | 426 ns | tt | 9.8 min |
| glitch | 138 ns | tt | 3.0 min |
| settle | 130 ns | tt | 3.0 min |
| sfdr (command) | 554 ns | tt | 15.2 min |
| startup | 682 ns | tt, ss_hot, ss_cold, ff_cold | about 16 min each |
| dnl, with KLU | 1044 ns | tt, ss_hot | 28 to 32 min each (first whole run) |
| dnl, without KLU | 1044 ns | every corner | more than 48 min each, 8 runs side by side, 11 processes on 8 cores for 27 of those minutes (clean-clone run) |
| sfdr (command) | 554 ns | ss_hot, ss_cold, ff_cold | more than 20 min each, 11 runs on 8 cores |

One time point costs about 50 ms; the simulator takes about 30 points a nanosecond, most of them
at the clock and data edges. T, one 128-period transient (512 ns), is therefore about 14 minutes
at tt, against the plan's estimate of 5 to 15 minutes (R13).

## Whole run

The whole `signoff run` asks for about 460 core-minutes: 8 dnl runs (2 samples at 4 corners) take
more than half of it. On 8 cores that is more than 60 minutes of wall time, above the plan's limit
for adding work, so the plan must change before anything else is added: the latch driver has 46
devices and 30 copies of it are two thirds of the circuit, and the dnl bench is the largest
single cost. The clean-clone run of `.ci/run` on 2026-12-23 started at 00:42 UTC; its build and unit tests took under 2 minutes, the convert and startup runs about 16 minutes, and its eight dnl runs were still running after 48 minutes, close to the 60 minutes that commit allowed them; the bench now allows 90. Laid out on 8 cores, the whole run is expected to take about 100 minutes (convert and startup 20, dnl about 55, the tone, glitch and settle benches 20, the planted fault 10), inside CI's 120 minutes but far above the 30-minute aim.

## Options that were tried

Thirty nanoseconds of the convert deck at tt, after the operating point (about 15 s):

| options | rows | wall time |
|---|---|---|
| default `reltol`, `.tran 10p` with 20 ps largest step | 1,706 | 82 s |
| the same with KLU | 1,706 | 60 s |
| the same with `method=trap`, no KLU | 1,609 | 77 s |
| KLU, `reltol=1e-4`, 50 ps step, trtol cut to 1 by the bridges | 1,492 | 75 s |
| KLU, `reltol=1e-4`, 20 ps step, `xtrtol=7` | 1,759 | 70 s |
| KLU, `reltol=1e-4`, 50 ps step, `xtrtol=7` | 1,008 | 51 s |
| KLU, default `reltol`, 50 ps step, `xtrtol=7` | 716 | 33 s |

The settled differential output of the last four runs agreed within 2.7 uV (0.002 LSB). A 50 ps
largest step was kept over 100 and 200 ps, which read the glitch of the same circuit 11 % and
15 % higher. KLU alone failed the operating point of a mismatch sample (a singular matrix at a
switch's internal node); a 1 Tohm shunt on every node (`rshunt=1e12`, 3.3 pA at 3.3 V against a
15.7 uA unit) let it converge in 10 s.
