# Current path block bench

Schematic figures of `benches/blk_current.sp`: bias, src_array, 15 steer_msb and 15 steer_lsb
cells and term, with the switch gates driven from bench sources between VDDA and an ideal
VDDA - 0.8 V through 50 ohm, and the charge of the latch drivers into VLO given by a current
pulse (see "VLO rail" below). Run on 2026-12-23 with
`signoff sim benches/blocks.toml blk_current --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 1`
(the same call also ran the crossing corners of "Crossings"). No mismatch.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| full scale, fs_ma (mA) | 4.0027 | 4.0016 | 4.0017 | 4.0038 |
| LSB unit / D15 reference (uA) | 15.697 / 251.11 | 15.693 / 251.06 | 15.693 / 251.07 | 15.701 / 251.16 |
| MSB/16 against LSB, worst (%) | 0.0005 | 0.0003 | 0.0008 | 0.0009 |
| DREF / VBC / VBN (V) | 1.103 / 2.075 / 1.281 | 1.199 / 2.253 / 1.372 | 1.131 / 2.191 / 1.326 | 1.016 / 1.908 / 1.198 |
| COM, MSB / LSB cell (V) | 1.996 / 2.027 | 1.640 / 1.658 | 1.670 / 1.716 | 2.356 / 2.409 |
| least cascode V_DS (V) | 0.870 | 0.426 | 0.528 | 1.308 |
| DREF - V_ov,src - 0.2 V, dref_margin_v (V) | 0.176 | 0.158 | 0.268 | 0.188 |
| cascode V_DS - V_ov,cas - 0.2 V, cascode_margin_v (V) | 0.523 | 0.041 | 0.189 | 0.997 |
| VLO / VDDA - VLO (V) | 2.496 / 0.804 | 2.111 / 0.889 | 2.130 / 0.870 | 2.878 / 0.722 |
| bias and VLO power, IBIAS included (mW) | 1.95 | 1.78 | 1.76 | 2.13 |
| MSB cell output impedance, DC (Mohm) | 772 | 575 | 769 | 686 |
| MSB cell at 104 MHz (kohm) | 214 | 211 | 215 | 214 |
| output current with EN low / with VDD absent (nA) | 0.008 / 0.008 | 0.20 / 0.20 | 0.0004 / 0.0004 | 0.0004 / 0.0004 |
| VLO ripple, vlo_ripple_mv (mV) | 9.5 | 8.7 | 8.6 | 10.5 |
| VLO shift from idle to full activity, vlo_shift_mv (mV) | 25.9 | 29.9 | 22.3 | 21.8 |
| least cascode V_DS while switching (V) | 0.720 | 0.294 | 0.374 | 1.145 |

The ss_hot corner has VDDA at 3.0 V, so its column is the headroom case. The power row is held
to 2 mW at tt; ff_cold (VDDA 3.6 V) reads higher because every branch runs from VDDA.

## VLO rail

VLO is the low level of the 30 latch drivers' outputs. It is set by a PMOS diode (XMP0) below a
25.5 kohm rppd drop from VDDA and copied by a PMOS source follower (XMP2, 3000 um at 298 uA,
gm/ID 17 to 24 over the corners) that sinks into VSS. A 38x PMOS mirror feeds the follower
from VDDA, 48 pF of MIM decouples VLO to VDDA, and 9.6 pF decouples the follower's gate.

Every switching edge dumps the charge of the falling switch gates into VLO. In the whole DAC
with 0 and 255 every period, the current into VLO is 0.40 pC a period at ss_hot, peaking at
0.69 mA about 0.5 ns after the gates start to move and lasting about 0.6 ns. That was measured
with a 0 V meter between the bias block's VLO and the 30 latches in a development copy of the
settle bench (2026-12-23, ss_hot, schematic). The latch bench reads 15.3 fC an MSB edge and
0.5 fC an LSB edge at ss_hot (`signoff sim benches/blocks.toml blk_latch --corner ss_hot
--samples 0`, 2026-12-23), 0.24 pC a period, because its switches are 10 um and 0.625 um with
their sources on a sink, not the final cells. The block bench therefore loads VLO with a pulse
of 0.6 pC (1.5 times the whole-DAC figure) and 1 mA peak from each gate edge, instead of the
1.2 pC that it used before.

The 42.7 mV of the settle bench at ss_hot (first cut) had three parts. The per-period ripple
was only 6 to 8 mV. The rest was the rise of the mean: the activity shift of the follower,
which ran at gm/ID 14 with 251 uA, and a slow recovery of the follower's gate. That node sees
about 28 kohm (the drop resistor and the diode), and the operating point of the whole DAC
starts with the latches undefined and 1.8 mA of crowbar current in VLO, so VLO fell 270 mV
after the first CLK edge and pulled the gate about 80 mV down through the follower's C_GS. The
gate then came back over about 100 ns, through the toggling window. The wider follower, its
higher gm/ID and the larger gate capacitor cut the figure as follows (settle bench,
vlo_ripple_mv at ss_hot, whole DAC, schematic except where the configuration gives the array
its layout).

| bias | latch_drv | run | vlo_ripple_mv |
|---|---|---|---|
| first cut | first cut (46 devices) | results table of the README | 42.7 |
| first cut | reworked (26 devices) | copy of the configuration, 06:10 UTC | 31.9 |
| as now | reworked (26 devices) | copy of the configuration, 06:10 UTC, and `signoff/tansy.toml`, 06:36 UTC | 24.5 |
| follower as now, first-cut shut-down clamp | not recorded | `signoff/tansy.toml`, 05:31 UTC | 21.6 |

The runs are `signoff sim CONFIG settle --corner ss_hot --samples 0` of 2026-12-23. The copy of
`signoff/tansy.toml` differed only in taking its cells from a snapshot of `cells/` (with the
first-cut bias, then with the bias as it is now), because latch_drv was being reworked at the
same time; the 05:31 run was made while that rework was landing, and its latch_drv version was
not kept. The settle bench itself changed over the day: it now takes its operating point from
a transient, so the start-up kick described above is smaller than in the 42.7 mV run. The
reworked driver (26 devices, final switch sizes in the latch bench) reads 27.2 fC an MSB edge
and 5.8 fC an LSB edge at ss_hot (`signoff sim benches/blocks.toml blk_latch --corner ss_hot
--samples 0`, 2026-12-23, 06:36 UTC), 0.50 pC a period, so the 0.6 pC stand-in holds only 1.2
times that.

In the block bench at ss_hot the first cut read 20.7 mV of ripple and a 68 mV shift under the
1.2 pC stand-in; the bias now reads 8.7 mV and 29.9 mV under the 0.6 pC stand-in. With the real
charge instead of the 1.5 times stand-in, the shift at ss_hot is about 20 mV by the gm/ID table.
The shift is set by the follower's V_SG at its quiescent current plus the drivers' mean current,
so it grows with the charge: a latch driver must keep its charge into VLO at or below 0.6 pC a
period, 0 and 255 every period.

## Start-up

`benches/blk_bias_start.sp` starts the current path from EN at code 255 (EN rises at 100 ns)
and then restarts it after 100 ns of EN low. Run on 2026-12-23 with
`signoff sim benches/blocks.toml blk_bias_start --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 1`.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| start from EN to the output within 0.5 LSB, start_ns (ns) | 472 | 534 | 438 | 420 |
| restart after 100 ns of EN low, restart_ns (ns) | 472 | 535 | 437 | 420 |
| VLO within 30 mV of its level, vlo_start_ns (ns) | 1026 | 952 | 885 | 1025 |

The ss_hot start misses the plan's 500 ns and meets the 1 us row; VBN drives about 42 pF of
unit gates. The crossings, the whole-DAC EN cycle and the VDDA ramp are in "Crossings".

## Not run

- Mismatch through signoff; two hand runs at tt of the first cut gave a spread of the 15 LSB
  units of 0.37 % and 0.41 % (seeds 1 and 2).
- Noise.
