# Crossings

The current path (bias, src_array, steer_msb, steer_lsb, term) was run once at each crossing of
the specification's ranges, outside CI, on the schematic (transistors with estimated wire loads,
no mismatch). Each case uses the block's shortest bench:

| bench | what it shows | run time at one corner |
|---|---|---|
| `benches/blk_current.sp` | operating points and headroom, full scale, switching 0 and 255 every period with the VLO load | about 2.5 min |
| `benches/blk_bias_start.sp` | start from EN, and restart after 100 ns of EN low | about 25 s |
| `benches/blk_vdda_ramp.sp` | VDDA rising from 0 to 3.6 V in 1 us with VDD absent, every switch gate at VDDA | about 15 s |
| `benches/blk_en_cycle.sp` | the whole DAC with its logic: EN low for 100 ns while CLK runs, code 200 | about 16 min (ss_hot) |

The crossing corners are `[[corner]]` entries of `benches/blocks.toml`, next to the four corners
of the specification:

| corner | process | temperature (C) | VDD (V) | VDDA (V) | rppd | case |
|---|---|---|---|---|---|---|
| ss_cold_vdda36 | ss | -40 | 1.08 | 3.6 | wcs | level shifters: slow, cold logic against the highest VDDA |
| ss_hot_rbcs | ss | 85 | 1.08 | 3.0 | bcs | bias headroom: slow MOS with low-R rppd |
| ff_cold_rwcs | ff | -40 | 1.32 | 3.0 | wcs | bias headroom: fast MOS with high-R rppd, lowest VDDA |
| ff_hot_low | ff | 85 | 1.08 | 3.0 | bcs | fast and hot at the lowest supplies |

Every run below was made on 2026-12-23 with
`signoff sim benches/blocks.toml BENCH --corner C --samples 0 -j 1 --out build/work/...`,
the blocks as they are in `cells/` now.

## Operating points and the VLO rail

| figure | tt | ss_hot | ss_cold | ff_cold | ss_cold_vdda36 | ss_hot_rbcs | ff_cold_rwcs | ff_hot_low |
|---|---|---|---|---|---|---|---|---|
| full scale, fs_ma (mA) | 4.0027 | 4.0016 | 4.0017 | 4.0038 | 4.0030 | 4.0018 | 4.0027 | 4.0024 |
| DREF / VBN (V) | 1.103 / 1.281 | 1.199 / 1.372 | 1.131 / 1.326 | 1.016 / 1.198 | 1.131 / 1.326 | 1.072 / 1.372 | 1.127 / 1.198 | 1.077 / 1.238 |
| dref_margin_v (V) | 0.176 | 0.158 | 0.268 | 0.188 | 0.269 | 0.031 | 0.300 | 0.078 |
| cascode_margin_v (V) | 0.523 | 0.041 | 0.189 | 0.997 | 0.722 | 0.180 | 0.319 | 0.319 |
| least cascode V_DS while switching (V) | 0.720 | 0.294 | 0.374 | 1.145 | 0.890 | 0.425 | 0.492 | 0.548 |
| VDDA - VLO (V) | 0.804 | 0.889 | 0.870 | 0.722 | 0.876 | 0.732 | 0.872 | 0.733 |
| vlo_ripple_mv (mV) | 9.5 | 8.7 | 8.6 | 10.5 | 8.6 | 8.7 | 10.5 | 10.6 |
| vlo_shift_mv (mV) | 25.9 | 29.9 | 22.3 | 21.8 | 22.2 | 29.8 | 22.2 | 29.6 |
| bias and VLO power (mW) | 1.95 | 1.78 | 1.76 | 2.13 | 2.13 | 1.79 | 1.76 | 1.78 |
| output current, EN low (nA) | 0.00835 | 0.203 | 0.000385 | 0.000449 | 0.000515 | 0.202 | 0.000445 | 1.18 |

All headroom figures stay positive. The least is the DREF floor at ss_hot_rbcs (31 mV): the
low-R rppd drops VBC - VBN by 10 %, so DREF sits that much closer to V_ov + 0.2 V. The VLO
shift is at its largest at the hot corners, where the follower's gm/ID is lowest.

## VDDA rising with VDD absent

The sources must stay off while VDDA comes up before VDD, whatever state the unpowered latches
leave on the switch gates. The bench drives every switch gate from VDDA through 50 ohm and
feeds IBIAS from a reference on VDDA, in proportion to VDDA and full from 3.0 V on. The figure
is the sum of the 30 source currents, which the switches would steer to the outputs.

| figure | tt | ss_hot | ss_cold | ff_cold | ss_cold_vdda36 | ss_hot_rbcs | ff_cold_rwcs | ff_hot_low |
|---|---|---|---|---|---|---|---|---|
| largest source current (uA) | 0.78 | 0.88 | 0.86 | 0.70 | 0.86 | 0.72 | 0.84 | 0.70 |
| source current at 3.6 V (uA) | 0.039 | 0.047 | 0.032 | 0.031 | 0.032 | 0.048 | 0.030 | 0.045 |
| highest VBN (V) | 0.294 | 0.310 | 0.422 | 0.273 | 0.422 | 0.297 | 0.292 | 0.187 |
| VLO at the end (V) | 0.604 | 0.596 | 0.706 | 0.607 | 0.706 | 0.634 | 0.585 | 0.497 |

The sources stay below 0.9 uA (0.06 LSB of 15.69 uA) at every corner; the ramp corners differ
only in process and temperature, since VDD is absent and VDDA is the ramp.

The first cut failed this case: 35 uA (2.2 LSB) at tt near VDDA = 1.1 V, for about 50 ns. The
shut-down clamp on VBN had a PMOS pull-up on its gate, which conducted only once VDDA passed
its threshold, while IBIAS was already lifting VBN. The clamp's gate now has a 250 kohm rhigh
pull-up and follows VDDA from 0 V, and the clamp is 48 um wide so that it holds VBN below the
units' threshold with only about 1 V of gate drive. A 1 Mohm pull-up with a 0.5 pF MIM on the gate was
tried first. It tracked the ramp, but the clamp was still off 100 ns after EN fell (the output
current stayed at 4 mA), and the whole-DAC settle bench's operating point did not converge at
ss_hot with it.

## EN low and high again

`blk_bias_start` starts the current path from EN at code 255, holds it for 1.5 us, takes EN low
for 100 ns and raises it again. The start and restart times are from each EN rise to the output
within 0.5 LSB of its level at the end of that phase, and staying there.

| figure | tt | ss_hot | ss_cold | ff_cold | ss_cold_vdda36 | ss_hot_rbcs | ff_cold_rwcs | ff_hot_low |
|---|---|---|---|---|---|---|---|---|
| start from EN, start_ns (ns) | 472 | 534 | 438 | 420 | 438 | 533 | 422 | 516 |
| output after 100 ns of EN low (uA) | 0.48 | 0.74 | 0.60 | 0.31 | 0.51 | 0.53 | 0.49 | 0.46 |
| restart, restart_ns (ns) | 472 | 535 | 437 | 420 | 438 | 534 | 422 | 516 |
| VLO within 30 mV, start / restart (ns) | 1026 / 735 | 952 / 674 | 885 / 780 | 1025 / 516 | 893 / 969 | 1036 / 559 | 883 / 637 | 1006 / 453 |
| VLO overshoot, start / restart (mV) | 99 / 1 | 63 / 1 | 57 / 1 | 136 / 4 | 41 / 3 | 94 / 0 | 88 / 1 | 144 / 15 |

The restart takes as long as the first start, because 100 ns of EN low empties VBN (the output
falls below 1 uA). Both meet the 1000 ns row at every corner; the hot corners miss the plan's
500 ns by up to 35 ns, as the first cut did (VBN drives about 42 pF of unit gates). VLO takes
up to about 1 us to come within 30 mV of its level, after overshooting by up to 144 mV while
VBN ramps; the output current does not depend on it while the code is held.

The whole DAC (`blk_en_cycle`, stimulus record en_cycle: EN falls 69 ns into the record, rises
at the CLK fall at 170 ns, code 200 throughout, then codes 0 and 255 for the LSB) was run at
ss_hot, the slowest corner for start-up.

| figure | first run (shut-down pull-up 1 Mohm rhigh, clamp 24 um) | bias as now |
|---|---|---|
| restart, restart_ns: EN rise to the output within 0.5 LSB of code 200 and staying (ns) | 463.5 | 467.5 |
| LSB of the run (mV) | 1.727 | 1.727 |
| VLO 600 ns after EN rises (V) | 2.158 | 2.067 |

Both runs meet the 1000 ns of the start-up row and the 500 ns of the plan. VLO is slower: 600 ns
after EN rises it is still 44 mV below its level in the block bench at ss_hot (2.111 V), because
the follower's gate is pulled to VSS while EN is low and charges back through the 25.5 kohm drop
into 9.6 pF. The output current does not depend on VLO while the code is held, but the switches'
low level does, so the first few hundred ns of switching after EN rises see a lower VLO. The
first run's cells were the tree of 2026-12-23 about 05:49 UTC (first-cut latch_drv and
tansy_core), the second's the tree of about 06:14 UTC (the reworked latch_drv).

## EN cycle with the clock gate

With CK and CKB stopped by EN in clk_drv, the EN cycle was run again on 2026-12-24 with
`signoff sim benches/blocks.toml blk_en_cycle --corner ss_hot --samples 0` (cells as listed in
`benches/blocks.toml`). It reads restart_ns 463.51 ns, lsb_mv 1.727 mV, vlo_restart_ns 468.5 ns
and a VLO overshoot of 1.194 mV, against the 467.5 ns restart of the bias as above. Start-up from
EN in the whole DAC, `signoff sim signoff/tansy.toml startup --corner C --samples 0` the same
day, reads 491.5 ns at ss_hot and 398.8 ns at ff_cold (row enable_start, at most 1000 ns).

With the bias's start boost, VLO drop switch and VLO lift (the bias of commit a4ef9ab), the EN
cycle was run at ss_hot and ff_cold on 2026-12-24 with `signoff sim benches/blocks.toml
blk_en_cycle --corner C --samples 0 --out build/en_cycle/C` (cells as listed in
`benches/blocks.toml`, 251 uA). EN falls 69 ns into the record and rises at 170 ns with CLK
running, at code 200.

| figure | ss_hot | ff_cold |
|---|---|---|
| restart_ns, EN rise to the output within 0.5 LSB and staying (ns) | 429.07 | 647.06 |
| vlo_restart_ns (ns) | 287.4 | 34.1 |
| VLO overshoot (mV) | 73.6 | 23.4 |
| lsb_mv (mV) | 1.727 | 1.419 |
| output at code 200 before EN falls / 30 ns after EN rises / settled (mV) | 125.25 / 0 / 125.25 | 102.86 / 122.15 / 102.86 |

Every latch came back to its code and the output settled, within the 1000 ns of the enable row at
both corners. At ff_cold the start boost carries VBN 50 mV past its level (1.248 V against
1.198 V 30 ns after EN rises), so the output overshoots by 19 % and settles from above with the
IBIAS loop's time constant of about 100 ns; that tail sets the 647 ns. At ss_hot the output
rises without overshoot. Each run took about 20 minutes of wall time with four other simulations on the machine.

## Bias stand-in of the crossing bench

The crossing bench (`benches/crossing.sp`) stands in for the bias with kit devices and ideal
buffers. Its fixed VLO of VDDA - 0.8 V and its 3.18 kohm VBC drop followed the first-cut bias,
which put VLO 0.11 V high and VBC 0.13 V low at ss_cold against the diode drops. VLO is now the
V_SG of a copy of XMPL at 31.4 uA below VDDA, and VBC sits one V_SG of a copy of XMPC at 251 uA
above VBN. Runs of 2026-12-24, `signoff sim signoff/latch_drv.toml crossing --corner C
--samples 0` (extracted latch_drv):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| crossing_pct, new stand-in (%) | 86.91 | 86.96 | 87.86 | 82.60 |
| crossing_pct, former stand-in (%) | 86.83 | 86.92 | 88.48 | 82.53 |

The former figures are those of the clean-clone run of b405f93, and ff_cold (82.53 %) was rerun
with the former deck the same day. A first version fed the copy of XMPL with 31.4 uA from the
start, and its node came down from VDDA so slowly that VLO was still 80 mV high when the latches
switched (80.84 % at ff_cold), so it now carries 200 uA for the first 2 ns.

## Cases not run here

- latch_drv and clk_drv at ss_cold_vdda36 (ss, -40 C, VDD 1.08 V, VDDA 3.6 V): the latch
  bench's own crossing, recorded with the latch timing.
- The whole-DAC EN cycle at tt and ss_cold.
- Mismatch at any crossing.
