# Current path block bench

## Bias over the full-scale range

You set the full scale with the IBIAS pin current: 125.5 uA gives 2 mA and 251 uA gives 4 mA.
The bias holds its two voltage drops nearly constant over that range, because each is the V_SG of
a PMOS diode in its own well rather than a resistor carrying a copy of IBIAS.

The cascode gate VBC sits one V_SG above VBN. The IBIAS current flows from VBC through XMPC
(400 um, L 0.9 um, gm/ID 8 to 11 at 251 uA) into the reference cascode and the 16 units of
D15. DREF is then VBN + V_SG - V_GS,cas. The headroom rule needs DREF above V_ov,src + 0.2 V,
and V_TH,unit + V_SG - V_GS,cas - 0.2 V is that margin, so V_ov,src cancels. Halving IBIAS
lowers V_SG by 60 to 80 mV and V_GS,cas by about 40 mV, so the DREF margin changes by less than
40 mV. With the former 3.18 kohm drop it lost 0.40 V. The cascode's own margin grows at half
current, because the switches' COM rises as their V_GS falls.

VLO sits one V_SG below VDDA. XMPL (112 um, L 1.5 um) carries the 31.4 uA of the VLO branch,
the diode XMP0 below it and the follower XMP2 cancel, and VDDA - VLO reads 0.80 to 0.81 V at
tt, ss_hot and ff_cold and 0.91 V at ss_cold. At 125.5 uA it reads 0.73 to 0.76 V, against
0.40 V with the former 25.5 kohm drop. The follower's current still follows IBIAS, so its shift
under the drivers' charge grows at half current (see the tables).

While EN is low or VDD is absent, XMCB clamps VBC to VSS next to the VBN clamp. XMPS, a PMOS
switch with its gate on the clamps' gate, cuts the VLO drop from VDDA, and XMCV pulls the
follower's gate to VSS with no current, so VLO falls toward VSS (see "Standby" for the power).
VBC carries 9.6 pF. While VDDA ramps with VDD absent, the clamps' gate is below their threshold
for the first 150 ns, so the IBIAS pin charges VBC alone, and the cascodes charge the array's
drains from the outputs at the rate VBC rises. With 2 pF that peak was 8.2 to 10.0 uA against the
7.8 uA of vdda_first_off, and with 9.6 pF it was 3.8 to 4.7 uA. With the drop switch and the start
boost, both off while the clamps' gate follows VDDA, it reads as follows (`signoff sim
signoff/tansy.toml blk_vdda_ramp --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` and the
same bench through `benches/blocks.toml`, 2026-12-24, bias of commit f538959, schematic).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vdda_first_off, signoff/tansy.toml (uA) | 4.03 | 4.06 | 4.49 | 3.69 |
| the same, 11:48 UTC, before the drop switch (uA) | 4.20 | 4.16 | 4.74 | 3.75 |
| ramp_out_max_ua, benches/blocks.toml (uA) | 3.03 | 2.46 | 3.70 | 3.65 |
| highest VBN, blocks.toml (mV) | 21.8 | 22.0 | 29.5 | 22.2 |
| VLO at the end of the ramp, blocks.toml (V) | 2.14 | 2.33 | 2.83 | 1.84 |

VLO never rises above VDDA. The capacitor on VBC delays the start from EN, which the start boost
makes up (see "Start-up").

## Operating points

Schematic figures of `benches/blk_current.sp`: bias, src_array, 15 steer_msb and 15 steer_lsb
cells and term, with the switch gates driven from bench sources between VDDA and an ideal
VDDA - 0.8 V through 50 ohm, and the charge of the latch drivers into VLO given by a current
pulse (see "VLO rail" below). No mismatch. The runs of 2026-12-24 were

`signoff sim benches/blocks.toml blk_current --corner C --samples 0 [--at ibias=125.5u]`

one or two corners a call, with the bias before its VBC capacitor grew from 2 to 9.6 pF and
before XMCB was added. Neither changes an operating point; the switching figures were not rerun. The crossing corners ss_hot_rbcs (ss,
rppd bcs) and ff_cold_rwcs (ff, rppd wcs) are those of "Crossings".

The off switch's margin, off_switch_margin_v, is V_TH - V_GS of the off switch with its gate at
the bias's VLO and its source at the on cell's COM, the lower of the MSB and LSB cells. V_TH is
read from a probe of the switch's size at that V_SB, at 0.1 uA x W/L. The bench drives the gates
from an ideal low level, so a leakage reading would not see the bias's VLO, and at the hot corners
the drain junctions' leakage would hide the channel's. The margin must be above 0 V, as the two
R11 margins must.

IBIAS 251 uA (4 mA):

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_rbcs | ff_cold_rwcs |
|---|---|---|---|---|---|---|
| full scale, fs_ma (mA) | 4.0027 | 4.0017 | 4.0017 | 4.0038 | 4.0017 | 4.0024 |
| LSB unit / D15 reference (uA) | 15.698 / 251.11 | 15.694 / 251.07 | 15.695 / 251.06 | 15.703 / 251.15 | 15.694 / 251.07 | 15.698 / 251.09 |
| DREF / VBC / VBN (V) | 1.106 / 2.097 / 1.281 | 1.139 / 2.190 / 1.372 | 1.158 / 2.248 / 1.326 | 1.075 / 2.006 / 1.198 | 1.139 / 2.190 / 1.372 | 1.075 / 2.006 / 1.198 |
| COM, MSB / LSB cell (V) | 1.996 / 2.027 | 1.640 / 1.657 | 1.670 / 1.716 | 2.356 / 2.409 | 1.641 / 1.659 | 1.816 / 1.866 |
| least cascode V_DS (V) | 0.865 | 0.490 | 0.499 | 1.243 | 0.491 | 0.717 |
| DREF - V_ov,src - 0.2 V, dref_margin_v (V) | 0.180 | 0.098 | 0.295 | 0.247 | 0.098 | 0.247 |
| cascode V_DS - V_ov,cas - 0.2 V, cascode_margin_v (V) | 0.501 | 0.095 | 0.136 | 0.907 | 0.096 | 0.368 |
| off switch V_TH - V_GS, off_switch_margin_v (V) | 0.431 | 0.364 | 0.572 | 0.485 | 0.365 | 0.481 |
| VLO / VDDA - VLO (V) | 2.490 / 0.810 | 2.196 / 0.804 | 2.086 / 0.914 | 2.791 / 0.809 | 2.196 / 0.804 | 2.193 / 0.807 |
| bias and VLO power, IBIAS included (mW) | 1.95 | 1.77 | 1.77 | 2.14 | 1.79 | 1.75 |
| MSB cell output impedance, DC (Mohm) / at 104 MHz (kohm) | 783 / 212 | 569 / 210 | 778 / 213 | 731 / 212 | 580 / 211 | 725 / 210 |
| output current with EN low (nA) | 0.008 | 0.20 | 0.0004 | 0.0005 | 0.20 | 0.0004 |
| VLO ripple, vlo_ripple_mv (mV) | 9.4 | 8.7 | 8.6 | 10.3 | 8.7 | 10.3 |
| VLO shift from idle to full activity, vlo_shift_mv (mV) | 22.0 | 26.2 | 18.8 | 18.2 | 26.2 | 18.2 |
| least cascode V_DS while switching (V) | 0.716 | 0.357 | 0.344 | 1.079 | 0.357 | 0.557 |

IBIAS 125.5 uA (2 mA):

| figure | tt | ss_hot_rbcs | ff_cold_rwcs |
|---|---|---|---|
| full scale, fs_ma (mA) | 2.0029 | 2.0022 | 2.0025 |
| LSB unit / D15 reference (uA) | 7.855 / 125.64 | 7.852 / 125.61 | 7.854 / 125.62 |
| DREF / VBC / VBN (V) | 0.927 / 1.835 / 1.085 | 0.928 / 1.883 / 1.142 | 0.924 / 1.783 / 1.031 |
| COM, MSB / LSB cell (V) | 2.096 / 2.124 | 1.754 / 1.773 | 1.903 / 1.946 |
| least cascode V_DS (V) | 1.141 | 0.809 | 0.952 |
| DREF - V_ov,src - 0.2 V, dref_margin_v (V) | 0.197 | 0.117 | 0.263 |
| cascode V_DS - V_ov,cas - 0.2 V, cascode_margin_v (V) | 0.836 | 0.483 | 0.656 |
| off switch V_TH - V_GS, off_switch_margin_v (V) | 0.483 | 0.424 | 0.527 |
| VLO / VDDA - VLO (V) | 2.550 / 0.750 | 2.267 / 0.733 | 2.244 / 0.756 |
| bias and VLO power, IBIAS included (mW) | 1.00 | 0.92 | 0.89 |
| output current with EN low (nA) | 0.008 | 0.18 | 0.0004 |
| VLO ripple, vlo_ripple_mv (mV) | 9.8 | 9.1 | 10.6 |
| VLO shift from idle to full activity, vlo_shift_mv (mV) | 35.3 | 42.7 | 28.4 |
| least cascode V_DS while switching (V) | 1.017 | 0.694 | 0.824 |

Every margin holds at both ends of the range. The least is at ss_hot with VDDA 3.0 V and
251 uA, where the DREF and cascode margins are balanced at 0.095 to 0.098 V (0.158 and 0.041 V
with the former bias). The crossing corners read like their plain corners, because no drop now
depends on rppd. The power row is held to 2 mW at tt; ff_cold (VDDA 3.6 V) reads higher because
every branch runs from VDDA.

With the drop switch, the VLO lift and the start boost (bias of commit f538959), `blk_current`
was run again on 2026-12-24 at ss_hot and ff_cold at both currents, with the VBC capacitor and
clamp in place (`signoff sim benches/blocks.toml blk_current --corner C --samples 0
[--at ibias=125.5u]`, schematic):

| figure | ss_hot, 251 uA | ss_hot, 125.5 uA | ff_cold, 251 uA | ff_cold, 125.5 uA |
|---|---|---|---|---|
| fs_ma (mA) | 4.0017 | 2.0021 | 4.0038 | 2.0037 |
| DREF / VBC / VBN (V) | 1.139 / 2.190 / 1.372 | 0.928 / 1.883 / 1.142 | 1.075 / 2.006 / 1.198 | 0.925 / 1.783 / 1.032 |
| dref_margin_v (V) | 0.098 | 0.117 | 0.247 | 0.263 |
| cascode_margin_v (V) | 0.095 | 0.482 | 0.907 | 1.195 |
| off_switch_margin_v (V) | 0.370 | 0.427 | 0.488 | 0.532 |
| VDDA - VLO (V) | 0.810 | 0.737 | 0.812 | 0.760 |
| bias and VLO power, IBIAS included (mW) | 1.78 | 0.91 | 2.15 | 1.11 |
| output current with EN low (nA) | 0.14 | 0.14 | 0.0003 | 0.0003 |
| vlo_ripple_mv (mV) | 8.8 | 9.1 | 10.3 | 10.6 |
| vlo_shift_mv (mV) | 26.2 | 42.7 | 18.2 | 28.3 |
| least cascode V_DS while switching (V) | 0.349 | 0.689 | 1.068 | 1.341 |

Every margin stays positive. XMPS adds 5 to 6 mV to VDDA - VLO at 251 uA, and the detector's
pull-up adds 1.3 to 3.3 uA to the bias's supply. The switching figures at ss_hot and 251 uA
(least cascode V_DS while switching 0.349 V) were not run before the VBC capacitor went in.

## VLO rail

VLO is the low level of the 30 latch drivers' outputs. It is set by a PMOS diode (XMP0) below the
PMOS diode XMPL from VDDA and copied by a PMOS source follower (XMP2, 3000 um at 298 uA,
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
which ran at gm/ID 14 with 251 uA, and a slow recovery of the follower's gate. That node saw
about 28 kohm in the first cut (the drop resistor and the diode), and the operating point of the whole DAC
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

From EN the IBIAS pin alone would charge VBC (9.6 pF) and the units' gates (about 33 pF) from
VSS, which took 1045 ns at 125.5 uA at ss_hot in the block bench. A start boost now does most of
that charge. While VBN is below the trip point of XMDT (8 um at the units' 8 um length, against a
0.5/20 um PMOS pull-up of 1.3 to 3.3 uA), an inverter turns on XMBS, which feeds about 1 mA
(ss_hot) to 2.3 mA (ff_cold) from VDDA into VBC through XMBE. XMBE's gate is the clamps' gate, so
the boost is off while EN is low, while VDD is absent and while VDDA rises first. The detector
trips at 0.16 to 0.41 uA/um, below the units' 1.45 uA/um at 125.5 uA. The charge left on VBC,
which sits one boosted V_SG above VBN, carries VBN on after the trip, and the loop settles the rest
with a time constant of about 100 ns at 125.5 uA (ss_hot). Note that the boost is strongest at
ff_cold, where VBN passes its level: in a copy of the block bench with the nodes written out, the
output at 125.5 uA reached 4.4 mA 30 ns after EN rose and then settled from above. The logic holds
code 0 through this, so that current flows in OUTN.

VLO starts near VSS, because XMPS cuts the drop while EN is low. XMLU, an NMOS follower from VDDA
with its gate on the drop's top, lifts VLO to about one V_TH below its level, and the 38x mirror
does the rest once VBN is up. The clamps' 250 kohm pull-up is unchanged, so the turn-off after EN
falls is as before (output below 1 uA 100 ns after EN falls).

`benches/blk_bias_start.sp` starts the current path from EN at code 255 (EN rises at 100 ns)
and then restarts it after 100 ns of EN low. The whole-DAC figure is the startup bench (row
enable_start, 1000 ns). Runs of 2026-12-24, bias of commit f538959, schematic bias, with the
extracted array and switching core in the whole DAC:

`signoff sim benches/blocks.toml blk_bias_start --corner C --samples 0 [--at ibias=125.5u]`

`signoff sim signoff/tansy.toml startup --corner C --samples 0 [--at ibias=125.5u]`

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| whole DAC start_ns, 251 uA (ns) | 323.0 | 455.5 | 347.2 | 232.4 |
| whole DAC start_ns, 125.5 uA (ns) | 464.6 | 439.5 | not run | not run |
| block start_ns, 251 / 125.5 uA (ns) | 365 / 549 | 521 / 508 | 389 / 395 | 285 / 530 |
| block restart_ns, 251 / 125.5 uA (ns) | 362 / 547 | 515 / 503 | 383 / 393 | 285 / 529 |
| block VLO within 30 mV, 251 / 125.5 uA (ns) | 450 / 721 | 535 / 846 | 463 / 673 | 375 / 602 |
| block output 100 ns after EN falls, 251 / 125.5 uA (uA) | 0.53 / 0.52 | 0.69 / 0.64 | 0.80 / 0.73 | 0.41 / 0.41 |

Before the boost, with 9.6 pF on VBC, the same benches read 697 / 1045 ns (block) and 591.5 ns /
no value (whole DAC) at ss_hot at 251 / 125.5 uA. The startup record holds code 200 for 640 ns
after EN, so a start later than that gives no value. Each whole-DAC startup run took 11 to 14 min
of wall time on this machine with one other simulation running.

## Whole DAC at both currents

Runs of 2026-12-24 with `signoff sim signoff/tansy.toml BENCH --corner C --samples 0
[--at ibias=125.5u]`, schematic bias with the extracted array and switching core. The columns
"2 pF" were made with 2 pF on VBC and no VBC clamp, the others with the bias of commit f538959.

| figure | ss_hot, 251 uA | tt, 125.5 uA | ss_hot, 125.5 uA | 2 pF: tt, 251 uA | 2 pF: ss_hot, 251 uA | 2 pF: tt / ss_hot, 125.5 uA |
|---|---|---|---|---|---|---|
| convert err_lsb (LSB) | 0.0314 | 0.0292 | 0.0629 | 0.0184 | 0.0339 | 0.0400 / 0.0673 |
| convert fs_ma (mA) | 4.0012 | 2.0036 | 2.0016 | 4.0035 | 4.0011 | 2.0038 / 2.0016 |
| glitch_pvs (pV*s) | 0.494 | not run | not run | not run | 0.478 | not run |
| settle_ns (ns) | 2.044 | not run | not run | not run | 2.032 | not run |
| settle bench vlo_ripple_mv (mV) | 35.2 | not run | not run | not run | 35.1 | not run |

The rows function_2ma and full_scale_2ma are met at tt and ss_hot. settle_ns stays above the 2 ns
of the stretch row settling, as it was (2.029 ns in the clean-clone run). Each convert run took
about 2.3 min, the glitch run 2.6 min and the settle run 2.5 min of wall time, with one other
simulation running.

## Not run

- The whole-DAC start at 125.5 uA at ss_cold and ff_cold, the start and the VDDA ramp at the
  crossing corners, and blk_current at tt and ss_cold at 125.5 uA.
- The EN cycle (`blk_en_cycle`) with the bias as now.
- The output's peak during the start is read only from a copy of the block bench (4.4 mA at
  ff_cold, 125.5 uA); no bench measures it.
- Mismatch through signoff; two hand runs at tt of the first cut gave a spread of the 15 LSB
  units of 0.37 % and 0.41 % (seeds 1 and 2).
- Noise.
