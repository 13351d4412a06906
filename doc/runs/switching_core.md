# Switching core: the drawn steering cells and switch drivers

The 15 MSB and 15 LSB steering cells and their 30 switch drivers are drawn by
`layout/steer.py` and `layout/latch_drv.py` and simulated from their extraction (C only) in every
whole-DAC bench. This record holds the figures that set the drawn cells' sizes. Each table names
the run that made it. The locked rows of the blocks and of the whole DAC at every corner are in
the datasheet's results table, from one clean-clone run.

## Cells

| cell | size (um) | devices in the extraction | wiring (fF) | locked row |
|---|---|---|---|---|
| steer_msb | 32.42 x 6.30 | 8 MOS (cascode 4 fingers, switches 2 + 2) | 20.7 | zout_msb >= 200 kohm |
| steer_lsb | 32.42 x 4.64 | 3 MOS | 6.6 | zout_lsb >= 3200 kohm |
| latch_drv_msb | 29.51 x 30.24 | 24 MOS, 2 MIM | 54.0 | crossing >= 80 % |
| latch_drv_lsb | 29.51 x 30.24 | 24 MOS, 2 MIM | 53.1 | crossing >= 80 % |

Sizes and wiring from `signoff run signoff/latch_drv.toml` on 2026-12-24 (it checks all four
cells' DRC and LVS). Both steering cells share one width and their port positions, and both
driver variants share one footprint and their pin positions, so that each stacks in a column.

## Output impedance of the steering cells

`signoff run signoff/steer_msb.toml` and `steer_lsb.toml` on 2026-12-24, bench zout; the
clean-clone run of b405f93, with the bias's reference cascode at four fingers like the MSB cell's,
reads the same figures. The schematic column is the same deck on the schematic cell (`signoff sim --schematic`).

| corner | steer_msb extracted (kohm) | steer_msb schematic (kohm) | steer_lsb extracted (kohm) | steer_lsb schematic (kohm) |
|---|---|---|---|---|
| tt | 1458 | 760 | 38617 | 7940 |
| ss_hot | 1401 | 746 | 33547 | 7719 |
| ss_cold | 1612 | 806 | 51006 | 8398 |
| ff_cold | 1440 | 753 | 40379 | 8000 |

The extracted cells read higher than the schematic because the drawn wiring puts a little
capacitance between OUTP and COM (0.66 fF in the MSB cell, 0.13 fF in the LSB cell). It counts in
the off state only, so it partly cancels the code-dependent admittance. With that capacitor taken
out of a copy of the netlist, tt reads 894 kohm and 9.07 Mohm. In the LSB cell only the OUTP strap
runs beside COM, so the OUTN side reads lower (10.7 Mohm, printed, not a row).

## Crossing of the switch drivers

The crossing bench (`benches/crossing.sp`) drives both variants from clk_drv and loads each with
its own extracted steering cell. The first cut crossed at 89 to 96 % of the swing, where the
common source of the MSB cell rose about 124 mV while both switches conducted (ss_hot). A flat
common source needs about 87 % by square law, so the pre-drivers that turn the falling gate on
were made faster than the slave's rising node: n 2.4 um against p 0.5 um in the MSB variant, and
n 2 um against p 0.7 um in the LSB variant, whose slave node carries a lighter load.

| corner | MSB, first cut schematic (%) | LSB, first cut schematic (%) | MSB, drawn (%) | LSB, drawn (%) | CLK fall to crossing, drawn (ps) |
|---|---|---|---|---|---|
| tt | 95.8 | 89.0 | 86.8 | 86.9 | 869 |
| ss_hot | 96.3 | 89.7 | 89.9 | 86.9 | 1387 |
| ss_cold | 96.0 | 89.3 | 93.1 | 88.5 | 1058 |
| ff_cold | 95.5 | 89.1 | 82.5 | 87.0 | 594 |

Each figure is the lower of both data directions. First cut: the same bench on the first cut's
schematic; drawn: `signoff run signoff/latch_drv.toml`, 2026-12-24, extracted drivers and
steering cells.

## LSB timing against the MSB's

The LSB slave's dummy MIM delays the LSB gates so that the LSB currents move with the MSB's. It
was set again with the core extracted, in the model command's switching deck (`signoff sim
signoff/tansy.toml model --corner C --samples 0`, 2026-12-24), which prints the mean delay of the
LSB currents against the MSB's (lsb_skew_ps). The share is the LSB's MIM area on top of the MSB's
1.3 um^2.

| LSB share (um^2), LSB pre-driver | tt (ps) | ss_hot (ps) | ss_cold (ps) | ff_cold (ps) |
|---|---|---|---|---|
| 8.6 (schematic core's), n 2.4 / p 0.5 | | +73.7 | | |
| 1.0, n 2.4 / p 0.5 | | -50.7 | | |
| 3.0, n 2.4 / p 0.5 | | -15.7 | | |
| 4.0, n 2.4 / p 0.5 | -8.7 | +0.8 | -1.7 | -13.2 |
| 4.0, n 2.0 / p 0.7 | -16.3 | -13.4 | | |
| 5.0, n 2.0 / p 0.7 (taken) | -6.7 | +1.7 | -1.0 | -9.3 |

## Glitch at 127 to 128, ss_hot

`signoff sim signoff/tansy.toml glitch --corner ss_hot --samples 0`, 2026-12-24. Before: the
switching core as schematics with its estimated loads (120 fF on each clock line, 80 fF on each
output). After: the switching core extracted, the clock and output estimates cut to the wiring
outside the drawn cells (10 and 20 fF), the crossing lowered and the LSB load set again.

| case | glitch (pV*s) | tail time constant (ps) | common-source rise (mV) | common-source dip (mV) | least cascode V_DS (V) |
|---|---|---|---|---|---|
| before | 0.812 | 127 | 124.4 | 17.0 | 0.411 |
| drawn core, LSB load of the schematic core (8.6 um^2) | 2.69 | 121 | 69.0 | 28.7 | 0.411 |
| after | 0.435 | 162 | 78.5 | 21.9 | 0.418 |

The common source still rises about 78 mV at ss_hot, where the MSB gates cross at about 90 %;
this was not pursued further. The glitch halved, with the LSB and MSB currents moving within 2 ps
of each other at ss_hot.
