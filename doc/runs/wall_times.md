# Wall times

The cost of a whole-DAC bench is the number of time points ngspice takes and the time each point
costs. Both were measured on a 30 ns slice of every whole-DAC deck, from the instant its record
starts to move (the first measured switching, or the EN edge for startup), with `make cost`
(`benches/cost.py`, ngspice's own counts at both ends of the slice). The clean-clone run of
`.ci/run` below gives the wall time of every run and their sum.

## Slices at tt

Both tables were measured on 2026-12-23 on this 8-core machine while other simulations shared it
(5 to 8 runs on 8 cores), so their milliseconds a point read high by up to about 1.5 times.

First cut (46-device latch), with the first cut's settings (gear, 50 ps largest step, `xtrtol`
7; dnl without KLU), `python3 benches/cost.py --root OLD --label old -j 3` on a checkout of the
first cut:

| deck | points/ns | ms/point | slice CPU (s) |
|---|---|---|---|
| convert | 36.7 | 47.7 | 52.6 |
| dnl | 40.0 | 61.7 | 74.0 |
| sfdr | 41.0 | 47.9 | 59.0 |
| glitch | 37.1 | 58.2 | 64.7 |
| settle | 36.7 | 57.2 | 63.0 |
| startup | 36.8 | 46.8 | 51.7 |

Now (26-device latch, extracted array, new bias), `python3 benches/cost.py --label new -j 2`.
The dynamic decks (sfdr, glitch, settle) ran with the settings they keep; the static decks
(convert, dnl, startup) ran with the coarse settings that were tried and then dropped (trap,
250 ps largest step, `xtrtol` 20):

| deck | points/ns | ms/point | slice CPU (s) |
|---|---|---|---|
| convert (coarse) | 20.4 | 140.0 | 85.8 |
| dnl (coarse) | 17.5 | 85.0 | 44.5 |
| sfdr | 43.5 | 57.7 | 75.2 |
| glitch | 40.1 | 50.4 | 60.6 |
| settle | 41.7 | 47.2 | 59.1 |
| startup (coarse) | 13.1 | 33.8 | 13.3 |

The 26-device latch did not lower the cost of a time point measurably on the dynamic decks: the
30 latches are 780 of about 1,400 PSP devices now, and the loaded machine hides a change of less
than about 20 %.

## The drawn switching core on a dnl slice

Before the core was closed, the dnl deck was timed on its 30 ns slice at tt with the switching core
as schematics and with steer_msb, steer_lsb and both latch_drv variants extracted (C only) in its
place, `python3 benches/cost.py --label drawn -j 1 dnl` on the working tree and the same command
with `--root` on a copy whose tansy configuration had no layout keys for the core. The two ran side
by side, twice, on 2026-12-24 while three to five other simulations shared the machine, so their
milliseconds a point read high against an idle machine.

| dnl slice | PSP devices | capacitors | points/ns | ms/point, pair 1 | ms/point, pair 2 |
|---|---|---|---|---|---|
| switching core as schematics | 1,345 | 0 in the core | 25.1 | 50.0 | 44.8 |
| switching core extracted | 1,420 | 751 | 25.1 to 25.4 | 50.2 | 46.9 |

The extracted core adds 75 devices (the MSB cascode's four fingers and the switch pairs' second
fingers), 5.6 % of the deck, and 0.4 to 4.7 % to the cost of a point. The latches were drawn one
finger a device, so they add none. Magic's coupling capacitors cost nearly nothing.

## Settings of the static benches

The plan allowed the static benches (convert, dnl, startup) a 250 ps largest step, `xtrtol` 20,
trap and KLU if a run at tt read their figures within 0.005 LSB (start-up within 2 ns) of the
50 ps settings. The runs at tt, no mismatch, `signoff sim ... --corner tt --samples 0`:

| circuit | deck | settings | figure | wall time | agreement with 50 ps |
|---|---|---|---|---|---|
| first cut | convert (4 periods a code) | gear, 50 ps, `xtrtol` 7 | err_lsb 0.00628 | 12.1 min | reference |
| first cut | convert | trap, 250 ps, `xtrtol` 20 | err_lsb 0.00579 | 5.4 min | levels within 0.0008 LSB |
| first cut | dnl | gear, 50 ps, no KLU | dnl_lsb 0.00254 | 45.6 min | reference |
| first cut | dnl | trap, 250 ps, `xtrtol` 20, KLU | dnl_lsb 0.00220 | 18.4 min | levels within 0.0007 LSB |
| first cut | startup | gear, 50 ps / trap, 250 ps | start_ns 397.56 / 397.52 | | 0.04 ns |
| now | convert (2 periods a code) | gear, 50 ps, `xtrtol` 7 | err_lsb 0.0285 | 6.1 min | reference |
| now | convert | trap, 250 ps, `xtrtol` 20 | err_lsb 0.0286 | 8.5 min | levels within 0.0088 LSB: missed |
| now | convert | gear, 250 ps, `xtrtol` 20 | err_lsb 0.0364 | 9.8 min | levels within 0.0124 LSB: missed |
| now | convert | gear, 250 ps, `xtrtol` 7 | err_lsb 0.0381 | 8.0 min | levels within 0.0135 LSB: missed |
| now | startup | gear, 50 ps / gear, 250 ps / trap, 250 ps | start_ns 455.0 / 448.7 / 467.8 | | 6.3 and 12.8 ns: missed |

On the first cut the coarse settings agreed and ran 2.2 to 2.5 times faster. With the 26-device
latch they missed the agreement and ran slower, so every whole-DAC deck keeps the 50 ps largest
step and `xtrtol` 7. Each deck keeps KLU, which is about a third faster than SPARSE on this
circuit; its operating point falls back to a transient op where KLU's gmin stepping stops
(`doc/failures.md`). The first-cut comparison ran on a loaded machine (4 to 8 runs on 8 cores).

## Settings once the latches start held

The runs above were made while the fixture's `.nodeset` still let the operating point put every
latch at its metastable balance, so the latches resolved about 10 ns into each run at a moment
that the step size decided (`doc/failures.md`). With the latch nodes held by `.ic`, the
comparison was run again at tt with no mismatch (`signoff sim` of copies of the decks, 2026-12-23,
4 to 6 runs sharing the 8 cores, transistors with the extracted array). Times are ngspice's
transient analysis time of each run.

| deck | settings | figure | transient (s) | against gear, 50 ps, `xtrtol` 7 | taken |
|---|---|---|---|---|---|
| convert | gear, 50 ps, `xtrtol` 7 | err_lsb 0.02904 | 268 | reference | |
| convert | trap, 250 ps, `xtrtol` 20 | err_lsb 0.02852 | 86 | figure within 0.0005 LSB, levels within 0.0093 LSB | yes |
| convert | trap, 50 ps, `xtrtol` 20 | err_lsb 0.02652 | 153 | levels within 0.0043 LSB | |
| convert | gear, 250 ps, `xtrtol` 20 | err_lsb 0.06190 | 119 | missed (levels 0.037 LSB) | |
| dnl | gear, 50 ps, `xtrtol` 7 | dnl_lsb 0.00275 | 1336 | reference | |
| dnl | trap, 250 ps, `xtrtol` 20 | dnl_lsb 0.00782 | 482 | missed by 0.0001 LSB (0.0051) | |
| dnl | trap, 50 ps, `xtrtol` 20 | dnl_lsb 0.00264 | 776 | within 0.0002 LSB, levels within 0.0015 LSB | yes |
| dnl | trap, 100 ps, `xtrtol` 20 | dnl_lsb 0.00337 | 1271 | slower | |
| startup | gear, 50 ps, `xtrtol` 7 | start_ns 459.05 | 1142 | reference | kept |
| startup | trap, 250 ps, `xtrtol` 20 | start_ns 471.84 | 245 | missed (12.8 ns) | |
| startup | trap, 50 ps, `xtrtol` 20 | start_ns 456.69 | 672 | missed (2.4 ns) | |
| startup | gear, 50 ps, `xtrtol` 20 | start_ns 459.06 | 1171 | within 0.01 ns, no faster | |
| sfdr | gear, 50 ps, `xtrtol` 7 | sfdr_dbc 56.724, power 21.105 mW | 753 | reference | |
| sfdr | trap, 50 ps, `xtrtol` 7 | sfdr_dbc 56.752, power 21.111 mW | 482 | within 0.03 dB, same worst spur (bin 29) | yes |
| glitch | gear, 50 ps, `xtrtol` 7 | glitch_pvs 0.832, tail 75 ps | 142 | reference | kept |
| glitch | trap, 50 ps, `xtrtol` 7 | glitch_pvs 0.945, tail 95 ps | 95 | missed (14 %) | |

On a 120 ns slice of dnl (`v_*` decks, tt) the device evaluation took 88 % of the transient
time, at 3.7 Newton iterations a point; trap cut the points 1.3 times, `xtrtol` 20 1.33 times and
`reltol` 2e-3 1.24 times, while a 100 ps largest step raised the iterations a point and ran
slower.

## Attempts on the budget after the model and the flow

The clean-clone run of commit d31b8c5 (the model, the flow and the settings above, 2026-12-23,
8 runs at once on 8 cores) summed 300.3 core-minutes of simulation over 59 runs; startup alone
took 18.9 to 20.9 minutes a corner. It failed on the planted fault lsb_slave_load, whose switching deck
ended before the late LSB gates crossed at ss_hot (`doc/failures.md`). Further runs at tt on 2026-12-23, with
`signoff sim` on copies of the decks, 5 to 9 runs sharing the 8 cores:

| deck | settings | figure | wall time | against the reference | taken |
|---|---|---|---|---|---|
| startup | gear, 50 ps, `xtrtol` 7 (reference) | start_ns 459.046 | 27.9 min, 23,802 points | reference | |
| startup | trap, 50 ps, `xtrtol` 7 | start_ns 459.06 | 18.3 min, 18,986 points | within 0.02 ns, 1.5 times faster | yes |
| dnl | trap, 50 ps, `xtrtol` 20 (reference) | dnl_lsb 0.002639, inl_lsb 0.00333 | 15.8 min | reference | kept |
| dnl | the same with `reltol` 2e-3 | dnl_lsb 0.002642, inl_lsb 0.00309 | 14.6 min | within 0.0003 LSB, 1.08 times faster | no: within the spread of a loaded machine |
| dnl | trap, 250 ps, `xtrtol` 10 | | stopped after 19 CPU minutes | already slower than the reference | no |
| convert | operating point forced through the 2 us transient (`optran 0 0 0`) | err_lsb 0.020940 | 3.5 min | 0.000003 LSB from the direct operating point (2.5 min) | the fallback costs about a minute when taken |

Startup runs 26.5 time points a nanosecond from EN to the end, evenly: about 80 of the roughly
105 points of each 4 ns period are set by the 50 ps largest step, because the clock runs
throughout, and the start itself (459 ns at tt) is set by VBN settling with a time constant of
about 55 ns into the 42 pF of unit gates. A shorter deck needs a faster bias, which would change
the mirror that every unit hangs on, and was not attempted here. The model's switching deck grew
from 7.5 ns to 29 ns (four group steps at twice the DAC's period, `doc/failures.md`), which
costs about a minute more in each of its runs.

## Newton iterations and the model's switching deck

A time point of a whole-DAC deck costs about 3.6 Newton iterations of about 9 ms each (1,270 PSP
devices). A 30 ns slice of dnl at tt (`benches/cost.py` slices with `rusage traniter` added,
`signoff sim ... --samples 0`, 2026-12-23, 4 to 10 runs sharing the 8 cores) shows that neither
the tolerances nor the largest step lower the number of iterations a nanosecond:

| dnl slice settings | points | iterations | iterations a point | slice CPU (s) |
|---|---|---|---|---|
| trap, 50 ps, `xtrtol` 20 (the deck's) | 754 | 2746 | 3.64 | 24.4 |
| the same with `abstol` 1e-9 | 754 | 2740 | 3.63 | 23.6 |
| `abstol` 1e-9, `chgtol` 1e-13 | 715 | 2653 | 3.71 | 24.7 |
| `abstol` 1e-10 | 754 | 2743 | 3.64 | 24.8 |
| `reltol` 2e-3 | 716 | 2632 | 3.68 | 27.3 |
| `vntol` 1e-5 | 754 | 2671 | 3.54 | 21.6 |
| `reltol` 2e-3, `vntol` 1e-5 | 716 | 2559 | 3.57 | 24.7 |
| largest step 100 ps | 508 | 2892 | 5.69 | 33.4 |
| largest step 150 ps | 528 | 4533 | 8.59 | 41.4 |
| largest step 200 ps | 500 | 4644 | 9.29 | 43.4 |
| largest step 250 ps | 509 | 4790 | 9.41 | 41.9 |

The 50 ps largest step sets about 80 of the 98 points of each dnl period (the rest gather at the
two CLK edges), but a longer step only trades points for iterations. The last two rows of each
group ran at a different load from the first, so only the iteration counts compare closely.

The model's switching deck (29 ns of the whole core, run by every model and sfdr command, 20 runs
in CI) took 60 to 172 s a run with gear and a 20 ps largest step, at 6.1 iterations a point. Runs of
the deck alone at tt and ss_hot (the 0be9f74 netlists, 2026-12-23):

| deck | tt: points, iterations, CPU (s) | switching instants against gear |
|---|---|---|
| gear, 20 ps (reference) | 1631, 9925, 82.6 | reference |
| trap, 20 ps | 1542, 5191, 50.0 | within 1.9 ps at tt, 1.0 ps at ss_hot; taken |
| trap, 50 ps | 1216, 20567, 149.3 | within 2.8 ps, slower |
| gear, 50 ps | 1437, 23824, 177.2 | within 11.7 ps, slower |

With trap, the model command at the four corners (`signoff sim signoff/tansy.toml model`, both
samples) reads sfdr_nyq_dbc within 0.05 dB and lsb_skew_ps within 0.4 ps of the clean-clone run of
0be9f74, and its switching deck takes 48 to 78 s a run (ff_cold 172 s before).

A shorter deck was tried and dropped: a 6 ns period with CLK high for 2 ns as in the DAC (lines
launched after each CLK rise by the routed clock-to-line arrival, 23 ns in all, a further 1.3
times) read the LSB currents 28 to 30 ps after the MSB's at ss_hot instead of 14 to 15 ps. The sfdr
command at the four corners with that deck then put the model's circuit spur 4.1 dB (ss_hot) and
4.7 dB (ss_cold) above the transistors' (-71.8 against -76.0 dBc, -75.2 against -79.9 dBc), where
the 8 ns deck agrees within 2.0 dB, so the deck keeps CLK high for 4 ns before each fall.

## A faster bias for the start-up deck (not taken)

The start-up record runs code 200 for 640 ns after EN because VBN settles with a time constant of
about 55 ns: the reference is a diode that drives about 42 pF of unit gates. A bias that drives
VBN from an NMOS source follower, its gate on the reference cascode's drain, so that a loop holds
the reference current at IBIAS (dominant pole on the VBC decoupling, 61 to 64 degrees of phase
margin), was designed and run on 2026-12-23 (schematic, block benches of `benches/blocks.toml` at
the eight corners and crossings, `--samples 0`). It is kept on the git branch `bias-follower`.

| figure | present bias | follower bias |
|---|---|---|
| blk_bias_start start_ns, eight corners | 420 to 534 | 74 to 96 |
| whole-DAC startup start_ns at tt (`signoff sim ... startup --corner tt`) | 459 | 72.6 |
| blk_vdda_ramp ramp_out_max_ua (row 7.8 uA) | 0.70 to 0.88 | 1.61 to 2.89 |
| bias and VLO power at tt (mW) | 1.95 | 2.88 |

With it the start-up deck could end about 350 ns earlier, about 25 core-minutes less in CI. It
was not taken, for three reasons:
- The architecture's bias is a self-biased cascoded mirror with no feedback amplifier and no loop.
  A loop is an architectural change that needs its own design review and a stability bench in CI.
- The whole-DAC operating point failed with KLU at ff_cold, mismatch sample 2 (dnl deck cut to
  60 ns): Newton, gmin and source stepping stopped on a singular matrix, and the transient op
  stopped with a too-small time step. SPARSE found the point by gmin stepping.
- A transient operating point alone with a 100 ns supply ramp (`optran 0 0 0 1n 2u 100n`) ended
  at VBN 0.94 V and VBC 1.13 V, where the DC point is VBN 1.198 V and VBC 1.940 V (same sample).
  Whether that is a second stable state of the loop or a point that had not settled was not
  resolved. With Newton and stepping tried first, the same ramp left an operating point of all
  zeros and the run stopped.

## Clean-clone run of commit 94254f0 (the modes, latches held without .ic)

`.ci/run` on a fresh clone of commit 94254f0 beside ../shared, with an empty HOME, on 2026-12-25 on
this 8-core machine: exit 0 after 3323 s (55 minutes), within the 80-minute cap. One dnl run of a
hand check (ff_cold, sample 2) shared the machine for the first 20 minutes. latch_drv, src_array,
steer_lsb and steer_msb ended SIGNOFF PASS; tansy ended SIGNOFF OPEN with 24 of 24 spec items and
its three faults caught, open only on the circuit spur gap (6.34 dB at ss_hot, pending). All 8 dnl runs
gave a value; ss_cold sample 1 and ff_cold sample 2 each took their operating point once from the
transient fallback, and signoff notes it. The 88 runs summed 352.3 core-minutes, within the
450-minute cap and above the aim of 190 (pending row ci_time)
(`python3 benches/wall_times.py ../tansy-ci/build/signoff`):

| bench | core-minutes |
|---|---|
| dnl (8 runs) | 168.1 |
| startup (4) | 57.2 |
| sfdr (4) | 44.3 |
| lsb_slave_load fault (8 model runs) | 20.0 |
| convert (8: 4 mA and 2 mA) | 19.6 |
| model (8) | 15.4 |
| glitch (4) | 10.7 |
| standby (4) | 5.1 |
| crossing of latch_drv, settle, swapped_msb_outputs, flow, blk_vdda_ramp, q2_map_slip | 11.3 |
| DRC, LVS, extraction and the rest | 0.7 |
| all | 352.3 |

A second clean-clone run, of commit c0214eb (the same decks, with the results tables refilled and
doc/results.py extended), on 2026-12-25 on this machine with no other simulation on it: exit 0
after 3120 s (52 minutes), the same verdicts and the same figures, 325.5 core-minutes (dnl 144.8,
startup 51.5, sfdr 45.5, convert 20.4, lsb_slave_load fault 20.2, model 12.7). The same two dnl
runs took their operating point once from the transient fallback.

A third, of commit 0757250 (comments in the fixture and documents changed, the decks otherwise
the same), on 2026-12-25 with no other simulation on the machine: exit 0 after 3170 s (53
minutes), the same verdicts and the same value tables, 336.4 core-minutes (dnl 152.2, startup
50.2, sfdr 49.0, convert 20.7, lsb_slave_load fault 18.6, model 14.2).

The project's CI on commit 5f5822a (bb5552b with the hold resistor below its switch and the
records of that run) failed after 7027 s: dnl at ss_cold, sample 2 again repeated the transient
operating point until it stopped. The fixture's `.ic` rows were the cause at that draw
(doc/failures.md): commit 94254f0 holds each latch master through a 1 kohm that fades out over
the first nanosecond instead.

## Clean-clone run of commit bb5552b (the modes)

`.ci/run` on a fresh clone of commit bb5552b beside ../shared, with an empty HOME, on 2026-12-24 on
this 8-core machine with no other simulation on it for its first 75 minutes: exit 2 after 5765 s
(96 minutes), over the 80-minute cap. latch_drv, src_array, steer_lsb and steer_msb ended SIGNOFF
PASS. tansy ended SIGNOFF FAIL: 23 of 24 spec items passed and its three faults were caught, but
dnl gave no value on 3 of its 8 runs. At tt and ff_cold, sample 1, the operating point stopped
within a minute on a singular matrix at the bias's hold resistor XRCV. At ss_cold, sample 2,
every one of XSPICE's operating-point passes fell back to the 2 us transient op, and the run
aborted after 75 minutes, which set the wall time. The 88 runs summed 348.6 core-minutes
(`python3 benches/wall_times.py ../tansy-ci/build/signoff`):

| bench | core-minutes |
|---|---|
| dnl (8 runs, two of them stopped in a minute) | 169.9 |
| sfdr (4) | 52.2 |
| startup (4) | 44.5 |
| convert (8: 4 mA and 2 mA) | 20.2 |
| faults (lsb_slave_load's 8 model runs, swapped_msb_outputs, q2_map_slip, drain_on_next_track) | 15.9 |
| model (8) | 14.9 |
| glitch (4) | 13.8 |
| standby (4) | 6.2 |
| crossing, settle, flow, blk_vdda_ramp, DRC, LVS, extraction | 11.0 |
| all | 348.6 |

The hold resistor now sits below its switch (commit 2aee789). With it, hand runs of the two
decks that stopped converged by gmin stepping, and `signoff sim signoff/tansy.toml dnl --corner
tt --samples 2 -j 2` read 0.049 and 0.033 LSB with no transient operating point. No clean-clone
run was made of that commit.

## Clean-clone run of commit 2ca01b8 (the model's unit sigma from copies)

`.ci/run` on a fresh clone of commit 2ca01b8 beside ../shared, with an empty HOME, on 2026-12-24 on
this 8-core machine: exit 0 after 3901 s (65 minutes), within the 80-minute cap. src_array,
steer_msb, steer_lsb and latch_drv ended SIGNOFF PASS; tansy ended SIGNOFF OPEN with 20 of 20 spec
items and all four faults caught, open only on the circuit spur gap (7.96 dB at ss_hot, as in the
run of b405f93). The 80 runs summed 379.2 core-minutes, within the 450-minute cap and above the
aim of 190 (pending row ci_time):

| bench | core-minutes |
|---|---|
| dnl (8 runs) | 175.8 |
| startup (4) | 65.5 |
| sfdr (4) | 52.9 |
| lsb_slave_load fault (8 model runs) | 26.4 |
| model (8) | 15.1 |
| glitch (4) | 13.7 |
| convert (4) | 12.9 |
| crossing of latch_drv (4) | 5.3 |
| swapped_msb_outputs, settle, flow, blk_vdda_ramp | 10.1 |
| DRC, LVS, extraction and the rest | 1.1 |
| all | 379.2 |

Against the run of b405f93 only the model command changed (400 copies of the unit, about 3 s a
run), yet dnl took 21 % and startup 34 % longer with the same decks. No other simulation was
running when the run began, and the cause of the slower runs was not looked into.

## Clean-clone run of commit b405f93

`.ci/run` on a fresh clone of commit b405f93 beside ../shared, with an empty HOME, on 2026-12-24 on
this 8-core machine with no other simulations on it: exit 0 after 3178 s (53 minutes), within the
80-minute cap. src_array, steer_msb, steer_lsb and latch_drv ended SIGNOFF PASS; tansy ended
SIGNOFF OPEN with 20 of 20 spec items and all four faults caught, open only on the circuit spur
gap listed in `signoff/pending`. The 80 runs summed 314.1 core-minutes, within the 450-minute cap
and above the aim of 190 (pending row ci_time):

| bench | core-minutes |
|---|---|
| dnl (8 runs) | 145.3 |
| sfdr (4) | 49.6 |
| startup (4) | 48.8 |
| lsb_slave_load fault (8 model runs) | 20.1 |
| glitch (4) | 13.2 |
| model (8) | 13.2 |
| convert (4) | 10.4 |
| crossing of latch_drv (4) | 3.9 |
| settle, blk_vdda_ramp, flow, swapped_msb_outputs | 9.1 |
| DRC, LVS, extraction and the rest | 0.7 |
| all | 314.1 |

Against the run of fbc8935 (297.2 core-minutes, schematic switching core), the drawn core added
5.7 % in all: dnl 145.3 against 137.4, the fault's model runs 20.1 against 10.5 (eight runs of the
extracted core's switching deck), and the latch_drv configuration 4 core-minutes.

## Clean-clone run of commit b71ef55 (the drawn switching core)

`.ci/run` on a fresh clone of commit b71ef55 beside ../shared, with an empty HOME, on 2026-12-24 on
this 8-core machine: exit 1 after 3652 s (61 minutes), within the 80-minute cap. The latch timing
(two runs at once) shared the machine for its first 20 minutes and three pairs of sfdr runs for
its last 15, so its figures read high. The four block configurations (src_array, steer_msb,
steer_lsb, latch_drv) ended SIGNOFF PASS; tansy met 20 of 20 spec items and caught all four faults,
but failed the goal on the circuit spur gap (8.10 dB at ss_hot), which is now listed in
`signoff/pending`. The 80 runs summed 371.5 core-minutes, within the 450-minute cap:

| bench | core-minutes |
|---|---|
| dnl (8 runs) | 181.5 |
| startup (4) | 63.3 |
| sfdr (4) | 48.9 |
| lsb_slave_load fault (8 model runs) | 19.7 |
| model (8) | 17.4 |
| convert (4) | 14.6 |
| glitch (4) | 12.1 |
| crossing of latch_drv (4) | 4.8 |
| settle, blk_vdda_ramp, flow, swapped_msb_outputs | 8.1 |
| DRC, LVS, extraction and the rest | 1.1 |
| all | 371.5 |

Against the run of fbc8935 (297.2 core-minutes on an idle machine), dnl took 181.5 against 137.4
and startup 63.3 against 63.4. The dnl slice above put the drawn core's own cost at under 5 %, so
most of the difference is the shared machine. The run of b405f93 above was made with nothing else
on the machine.

## Clean-clone run of commit 4aa28cb (failed)

`.ci/run` on a fresh clone of commit 4aa28cb (clk_drv with 40 um level-shift pull-downs), empty
HOME, 2026-12-24: exit 2 after 2604 s. src_array ended SIGNOFF PASS; tansy failed the goal on the
circuit spur gap (5.02 dB at ss_hot against 3 dB; the circuit's spur -72.2 dBc, the model's
-77.2 dBc). The change was reverted, so the design is again that of the run of fbc8935 below.
The 59 runs summed 302.0 core-minutes (dnl 140.1, startup 70.3, sfdr 41.5, glitch 11.6, model 11.2
and its fault 10.5), as printed by `.ci/run`.

## Clean-clone run of commit fbc8935

`.ci/run` on a fresh clone of commit fbc8935 (the model's switching deck with trap), with an empty
HOME and ../shared beside it, on 2026-12-23 on this 8-core machine with no other simulations on
it: exit 0 after 2603 s (43 minutes). Both configurations ended SIGNOFF PASS, with 20 of 20 spec
items, both goals and all four planted faults. The table is what `.ci/run` printed.

| configuration | bench | run | wall time (min) |
|---|---|---|---|
| src_array | faults | drain_on_next_track | 0.0 |
| src_array | spec/array | tt_sample_1 | 0.0 |
| src_array | spec/array | tt_sample_2 | 0.0 |
| src_array | spec/placement | ff_cold | 0.0 |
| src_array | spec/placement | ss_cold | 0.0 |
| src_array | spec/placement | ss_hot | 0.0 |
| src_array | spec/placement | tt | 0.0 |
| tansy | faults/lsb_slave_load/run/spec/model | ff_cold_sample_1 | 1.4 |
| tansy | faults/lsb_slave_load/run/spec/model | ff_cold_sample_2 | 1.5 |
| tansy | faults/lsb_slave_load/run/spec/model | ss_cold_sample_1 | 1.2 |
| tansy | faults/lsb_slave_load/run/spec/model | ss_cold_sample_2 | 1.2 |
| tansy | faults/lsb_slave_load/run/spec/model | ss_hot_sample_1 | 1.2 |
| tansy | faults/lsb_slave_load/run/spec/model | ss_hot_sample_2 | 1.2 |
| tansy | faults/lsb_slave_load/run/spec/model | tt_sample_1 | 1.3 |
| tansy | faults/lsb_slave_load/run/spec/model | tt_sample_2 | 1.3 |
| tansy | faults/q2_map_slip/run/spec/logic | tt | 0.0 |
| tansy | faults/swapped_msb_outputs/run/spec/convert | tt | 1.7 |
| tansy | spec/blk_vdda_ramp | ff_cold | 0.3 |
| tansy | spec/blk_vdda_ramp | ss_cold | 0.3 |
| tansy | spec/blk_vdda_ramp | ss_hot | 0.2 |
| tansy | spec/blk_vdda_ramp | tt | 0.2 |
| tansy | spec/convert | ff_cold | 1.9 |
| tansy | spec/convert | ss_cold | 1.8 |
| tansy | spec/convert | ss_hot | 1.8 |
| tansy | spec/convert | tt | 1.7 |
| tansy | spec/dnl | ff_cold_sample_1 | 18.9 |
| tansy | spec/dnl | ff_cold_sample_2 | 19.0 |
| tansy | spec/dnl | ss_cold_sample_1 | 17.4 |
| tansy | spec/dnl | ss_cold_sample_2 | 16.9 |
| tansy | spec/dnl | ss_hot_sample_1 | 15.8 |
| tansy | spec/dnl | ss_hot_sample_2 | 16.1 |
| tansy | spec/dnl | tt_sample_1 | 16.4 |
| tansy | spec/dnl | tt_sample_2 | 16.9 |
| tansy | spec/flow | tt | 1.9 |
| tansy | spec/glitch | ff_cold | 4.0 |
| tansy | spec/glitch | ss_cold | 3.4 |
| tansy | spec/glitch | ss_hot | 2.6 |
| tansy | spec/glitch | tt | 3.0 |
| tansy | spec/logic | tt | 0.0 |
| tansy | spec/model | ff_cold_sample_1 | 1.4 |
| tansy | spec/model | ff_cold_sample_2 | 1.5 |
| tansy | spec/model | ss_cold_sample_1 | 1.3 |
| tansy | spec/model | ss_cold_sample_2 | 1.2 |
| tansy | spec/model | ss_hot_sample_1 | 1.2 |
| tansy | spec/model | ss_hot_sample_2 | 1.1 |
| tansy | spec/model | tt_sample_1 | 1.3 |
| tansy | spec/model | tt_sample_2 | 1.3 |
| tansy | spec/settle | ss_hot | 3.5 |
| tansy | spec/sfdr | ff_cold | 12.9 |
| tansy | spec/sfdr | ss_cold | 12.5 |
| tansy | spec/sfdr | ss_hot | 10.4 |
| tansy | spec/sfdr | tt | 11.2 |
| tansy | spec/startup | ff_cold | 16.5 |
| tansy | spec/startup | ss_cold | 18.0 |
| tansy | spec/startup | ss_hot | 13.1 |
| tansy | spec/startup | tt | 15.8 |
| src_array | drc |  | 0.1 |
| src_array | lvs |  | 0.1 |
| src_array | pex |  | 0.1 |
| all | | 59 runs | 297.2 core-minutes |

The 16 model runs took 20.6 core-minutes against 28 in the run of 290fb81, as the faster switching
deck predicts. The same dnl and startup decks took 137.4 and 63.4 core-minutes against 117 and 52
there, 17 and 22 % more, on the same machine with the same number of runs at once. That is how
much the wall time of one deck varied between two runs here; the cause was not found. The sum,
297.2 core-minutes, is above the 269.7 of the run of 290fb81, which stays the best figure in
`signoff/pending`.

The two dnl runs at tt, run one after the other (`signoff sim signoff/tansy.toml dnl --corner tt
-j 1`, 2026-12-24, the fbc8935 netlists, one to three short block runs beside them), took 29.0
minutes together, 14.5 minutes each, against 16.4 and 16.9 minutes with 8 runs at once in the run
above, so a sum taken with 8 simulations at once reads about 1.15 times what the same runs need
one at a time. Both read the same figures as the clean-clone run (dnl_lsb 0.0323 and 0.0228).

## Clean-clone run of commit 290fb81

`.ci/run` on a fresh clone of commit 290fb81, with an empty HOME and ../shared beside it, on
2026-12-23 on this 8-core machine, with no other simulations on it: exit 0 after 2448 s
(41 minutes). Both configurations ended SIGNOFF PASS. The table is what `.ci/run` printed.

| configuration | bench | run | wall time (min) |
|---|---|---|---|
| src_array | faults | drain_on_next_track | 0.0 |
| src_array | spec/array | tt_sample_1 | 0.0 |
| src_array | spec/array | tt_sample_2 | 0.0 |
| src_array | spec/placement | ff_cold | 0.0 |
| src_array | spec/placement | ss_cold | 0.0 |
| src_array | spec/placement | ss_hot | 0.0 |
| src_array | spec/placement | tt | 0.0 |
| tansy | faults/lsb_slave_load/run/spec/model | ff_cold_sample_1 | 2.5 |
| tansy | faults/lsb_slave_load/run/spec/model | ff_cold_sample_2 | 2.6 |
| tansy | faults/lsb_slave_load/run/spec/model | ss_cold_sample_1 | 1.6 |
| tansy | faults/lsb_slave_load/run/spec/model | ss_cold_sample_2 | 1.6 |
| tansy | faults/lsb_slave_load/run/spec/model | ss_hot_sample_1 | 1.4 |
| tansy | faults/lsb_slave_load/run/spec/model | ss_hot_sample_2 | 1.3 |
| tansy | faults/lsb_slave_load/run/spec/model | tt_sample_1 | 1.6 |
| tansy | faults/lsb_slave_load/run/spec/model | tt_sample_2 | 1.7 |
| tansy | faults/q2_map_slip/run/spec/logic | tt | 0.0 |
| tansy | faults/swapped_msb_outputs/run/spec/convert | tt | 1.7 |
| tansy | spec/blk_vdda_ramp | ff_cold | 0.2 |
| tansy | spec/blk_vdda_ramp | ss_cold | 0.2 |
| tansy | spec/blk_vdda_ramp | ss_hot | 0.2 |
| tansy | spec/blk_vdda_ramp | tt | 0.2 |
| tansy | spec/convert | ff_cold | 1.7 |
| tansy | spec/convert | ss_cold | 1.7 |
| tansy | spec/convert | ss_hot | 1.5 |
| tansy | spec/convert | tt | 1.6 |
| tansy | spec/dnl | ff_cold_sample_1 | 17.2 |
| tansy | spec/dnl | ff_cold_sample_2 | 17.4 |
| tansy | spec/dnl | ss_cold_sample_1 | 14.4 |
| tansy | spec/dnl | ss_cold_sample_2 | 14.8 |
| tansy | spec/dnl | ss_hot_sample_1 | 12.8 |
| tansy | spec/dnl | ss_hot_sample_2 | 13.2 |
| tansy | spec/dnl | tt_sample_1 | 13.4 |
| tansy | spec/dnl | tt_sample_2 | 13.7 |
| tansy | spec/flow | tt | 1.8 |
| tansy | spec/glitch | ff_cold | 4.0 |
| tansy | spec/glitch | ss_cold | 3.4 |
| tansy | spec/glitch | ss_hot | 2.8 |
| tansy | spec/glitch | tt | 3.1 |
| tansy | spec/logic | tt | 0.0 |
| tansy | spec/model | ff_cold_sample_1 | 2.5 |
| tansy | spec/model | ff_cold_sample_2 | 2.5 |
| tansy | spec/model | ss_cold_sample_1 | 1.6 |
| tansy | spec/model | ss_cold_sample_2 | 1.6 |
| tansy | spec/model | ss_hot_sample_1 | 1.2 |
| tansy | spec/model | ss_hot_sample_2 | 1.2 |
| tansy | spec/model | tt_sample_1 | 1.5 |
| tansy | spec/model | tt_sample_2 | 1.5 |
| tansy | spec/settle | ss_hot | 3.7 |
| tansy | spec/sfdr | ff_cold | 13.5 |
| tansy | spec/sfdr | ss_cold | 11.6 |
| tansy | spec/sfdr | ss_hot | 9.5 |
| tansy | spec/sfdr | tt | 10.5 |
| tansy | spec/startup | ff_cold | 13.5 |
| tansy | spec/startup | ss_cold | 14.4 |
| tansy | spec/startup | ss_hot | 11.0 |
| tansy | spec/startup | tt | 13.0 |
| src_array | drc |  | 0.1 |
| src_array | lvs |  | 0.0 |
| src_array | pex |  | 0.0 |
| all | | 59 runs | 269.7 core-minutes |

The simulations needed 269.7 core-minutes against the plan's 190: the eight dnl runs 117, the four
startup runs 52 and the four sfdr runs 45. The two earlier runs below (353.2 and 351.2
core-minutes) shared the machine with other simulations. On a 2-core machine the whole `.ci/run`
would take about 2.3 hours, beyond CI's 120 minutes, so the budget stays open in `signoff/pending`
(`ci_time`).

## Clean-clone run of commit 0be9f74

`.ci/run` on a fresh clone of commit 0be9f74, with an empty HOME and ../shared beside it, on
2026-12-23 on this 8-core machine (signoff running up to 8 simulations at once): exit 0 after
3150 s (53 minutes). Both configurations ended SIGNOFF PASS; the settling stretch row was missed
(2.014 ns at ss_hot) and stands in `signoff/pending`. The table is what `.ci/run` printed.

| configuration | bench | run | wall time (min) |
|---|---|---|---|
| src_array | faults | drain_on_next_track | 0.1 |
| src_array | spec/array | tt_sample_1 | 0.0 |
| src_array | spec/array | tt_sample_2 | 0.0 |
| src_array | spec/placement | ff_cold | 0.0 |
| src_array | spec/placement | ss_cold | 0.0 |
| src_array | spec/placement | ss_hot | 0.0 |
| src_array | spec/placement | tt | 0.0 |
| tansy | faults/lsb_slave_load/run/spec/model | ff_cold_sample_1 | 2.5 |
| tansy | faults/lsb_slave_load/run/spec/model | ff_cold_sample_2 | 2.5 |
| tansy | faults/lsb_slave_load/run/spec/model | ss_cold_sample_1 | 1.8 |
| tansy | faults/lsb_slave_load/run/spec/model | ss_cold_sample_2 | 2.0 |
| tansy | faults/lsb_slave_load/run/spec/model | ss_hot_sample_1 | 1.7 |
| tansy | faults/lsb_slave_load/run/spec/model | ss_hot_sample_2 | 1.6 |
| tansy | faults/lsb_slave_load/run/spec/model | tt_sample_1 | 1.8 |
| tansy | faults/lsb_slave_load/run/spec/model | tt_sample_2 | 1.8 |
| tansy | faults/q2_map_slip/run/spec/logic | tt | 0.0 |
| tansy | faults/swapped_msb_outputs/run/spec/convert | tt | 1.9 |
| tansy | spec/blk_vdda_ramp | ff_cold | 0.2 |
| tansy | spec/blk_vdda_ramp | ss_cold | 0.2 |
| tansy | spec/blk_vdda_ramp | ss_hot | 0.2 |
| tansy | spec/blk_vdda_ramp | tt | 0.3 |
| tansy | spec/convert | ff_cold | 2.7 |
| tansy | spec/convert | ss_cold | 2.4 |
| tansy | spec/convert | ss_hot | 2.5 |
| tansy | spec/convert | tt | 2.6 |
| tansy | spec/dnl | ff_cold_sample_1 | 22.1 |
| tansy | spec/dnl | ff_cold_sample_2 | 22.0 |
| tansy | spec/dnl | ss_cold_sample_1 | 19.8 |
| tansy | spec/dnl | ss_cold_sample_2 | 20.3 |
| tansy | spec/dnl | ss_hot_sample_1 | 18.1 |
| tansy | spec/dnl | ss_hot_sample_2 | 17.4 |
| tansy | spec/dnl | tt_sample_1 | 17.8 |
| tansy | spec/dnl | tt_sample_2 | 19.1 |
| tansy | spec/flow | tt | 2.1 |
| tansy | spec/glitch | ff_cold | 4.4 |
| tansy | spec/glitch | ss_cold | 3.6 |
| tansy | spec/glitch | ss_hot | 2.7 |
| tansy | spec/glitch | tt | 3.3 |
| tansy | spec/logic | tt | 0.0 |
| tansy | spec/model | ff_cold_sample_1 | 3.6 |
| tansy | spec/model | ff_cold_sample_2 | 3.7 |
| tansy | spec/model | ss_cold_sample_1 | 2.4 |
| tansy | spec/model | ss_cold_sample_2 | 2.4 |
| tansy | spec/model | ss_hot_sample_1 | 1.8 |
| tansy | spec/model | ss_hot_sample_2 | 1.8 |
| tansy | spec/model | tt_sample_1 | 2.2 |
| tansy | spec/model | tt_sample_2 | 2.5 |
| tansy | spec/settle | ss_hot | 4.0 |
| tansy | spec/sfdr | ff_cold | 15.9 |
| tansy | spec/sfdr | ss_cold | 13.6 |
| tansy | spec/sfdr | ss_hot | 12.2 |
| tansy | spec/sfdr | tt | 13.2 |
| tansy | spec/startup | ff_cold | 18.9 |
| tansy | spec/startup | ss_cold | 20.1 |
| tansy | spec/startup | ss_hot | 14.9 |
| tansy | spec/startup | tt | 18.3 |
| src_array | drc |  | 0.2 |
| src_array | lvs |  | 0.1 |
| src_array | pex |  | 0.1 |
| all | | 59 runs | 353.2 core-minutes |

The simulations needed 353.2 core-minutes against the plan's 190: the eight dnl runs 157, the four
startup runs 72 and the four sfdr runs 55. Each run's wall time counts the loading of 8 runs on 8
cores, which the slices above put at 1.2 to 1.5 times an idle run. On a 2-core machine the whole
`.ci/run` would take about three hours, beyond CI's 120 minutes, so the budget stays open in
`signoff/pending` (`ci_time`).

## Clean-clone run of commit 2676fae

`.ci/run` on a fresh clone of commit 2676fae, with an empty HOME and ../shared beside it, on
2026-12-23 on this 8-core machine (signoff running up to 8 simulations at once): exit 0 after
3724 s (62 minutes) of wall time. signoff/src_array.toml ended SIGNOFF PASS, signoff/tansy.toml
SIGNOFF OPEN with every failing item on the pending list. The build, the 151 unit tests and the
571 checks of the logic smoke test took under 2 minutes. The table is what `.ci/run` printed
(`benches/wall_times.py`, from each run folder's first and last file); the fault's own folder and
the convert run inside it are the same run, so that sum counts 4.6 minutes twice (the script
now counts a run folder inside another once).

| configuration | bench | run | wall time (min) |
|---|---|---|---|
| src_array | faults | drain_on_next_track | 0.0 |
| src_array | spec/array | tt_sample_1 | 0.0 |
| src_array | spec/array | tt_sample_2 | 0.0 |
| src_array | spec/placement | ff_cold | 0.0 |
| src_array | spec/placement | ss_cold | 0.0 |
| src_array | spec/placement | ss_hot | 0.0 |
| src_array | spec/placement | tt | 0.0 |
| tansy | faults | swapped_msb_outputs | 4.6 |
| tansy | faults/swapped_msb_outputs/run/spec/convert | tt | 4.5 |
| tansy | spec/blk_vdda_ramp | ff_cold | 0.2 |
| tansy | spec/blk_vdda_ramp | ss_cold | 0.2 |
| tansy | spec/blk_vdda_ramp | ss_hot | 0.2 |
| tansy | spec/blk_vdda_ramp | tt | 0.2 |
| tansy | spec/convert | ff_cold | 4.3 |
| tansy | spec/convert | ss_cold | 5.2 |
| tansy | spec/convert | ss_hot | 4.6 |
| tansy | spec/convert | tt | 5.2 |
| tansy | spec/dnl | ff_cold_sample_1 | 33.6 |
| tansy | spec/dnl | ff_cold_sample_2 | 30.7 |
| tansy | spec/dnl | ss_cold_sample_1 | 26.4 |
| tansy | spec/dnl | ss_cold_sample_2 | 26.4 |
| tansy | spec/dnl | ss_hot_sample_1 | 20.7 |
| tansy | spec/dnl | ss_hot_sample_2 | 20.8 |
| tansy | spec/dnl | tt_sample_1 | 24.3 |
| tansy | spec/dnl | tt_sample_2 | 24.3 |
| tansy | spec/glitch | ff_cold | 2.3 |
| tansy | spec/glitch | ss_cold | 2.8 |
| tansy | spec/glitch | ss_hot | 2.3 |
| tansy | spec/glitch | tt | 2.7 |
| tansy | spec/settle | ss_hot | 3.0 |
| tansy | spec/sfdr | ff_cold | 11.5 |
| tansy | spec/sfdr | ss_cold | 15.0 |
| tansy | spec/sfdr | ss_hot | 12.2 |
| tansy | spec/sfdr | tt | 14.0 |
| tansy | spec/startup | ff_cold | 27.5 |
| tansy | spec/startup | ss_cold | 11.8 |
| tansy | spec/startup | ss_hot | 10.9 |
| tansy | spec/startup | tt | 11.2 |
| src_array | drc |  | 0.1 |
| src_array | lvs |  | 0.0 |
| src_array | pex |  | 0.0 |

The simulations need about 360 core-minutes against the plan's 190: the eight dnl runs take 207
of them, and startup at ff_cold alone 27.5. On a 2-core machine the whole `.ci/run` would take
about three hours, beyond CI's 120 minutes, so the budget stays open in `signoff/pending`
(`ci_time`).
