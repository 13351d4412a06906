# Current path block bench

Schematic figures of `benches/blk_current.sp`: bias, src_array, 15 steer_msb and 15 steer_lsb
cells and term, with the switch gates driven from bench sources between VDDA and an ideal
VDDA - 0.8 V through 50 ohm. Run on 2026-12-22 with
`signoff sim benches/blocks.toml blk_current --corner tt,ss_hot,ss_cold,ff_cold --samples 0`
(then under a development copy of the same configuration). No mismatch.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| full scale, fs_ma (mA) | 4.0027 | 4.0016 | 4.0017 | 4.0038 |
| LSB unit / D15 reference (uA) | 15.697 / 251.11 | 15.693 / 251.06 | 15.693 / 251.07 | 15.701 / 251.16 |
| MSB/16 against LSB, worst (%) | 0.0005 | 0.0003 | 0.0008 | 0.0009 |
| DREF / VBC / VBN (V) | 1.103 / 2.075 / 1.281 | 1.199 / 2.253 / 1.372 | 1.131 / 2.191 / 1.326 | 1.016 / 1.908 / 1.198 |
| COM, MSB / LSB cell (V) | 1.996 / 2.027 | 1.640 / 1.658 | 1.670 / 1.716 | 2.356 / 2.409 |
| least cascode V_DS (V) | 0.870 | 0.426 | 0.528 | 1.308 |
| DREF - V_ov,src - 0.2 V (V) | 0.176 | 0.158 | 0.268 | 0.188 |
| cascode V_DS - V_ov,cas - 0.2 V (V) | 0.523 | 0.041 | 0.189 | 0.997 |
| VLO / VDDA - VLO (V) | 2.499 / 0.801 | 2.114 / 0.886 | 2.132 / 0.868 | 2.880 / 0.720 |
| bias and VLO power, IBIAS included (mW) | 1.86 | 1.68 | 1.68 | 2.05 |
| MSB cell output impedance, DC (Mohm) | 772 | 575 | 769 | 686 |
| MSB cell at 104 MHz (kohm) | 214 | 211 | 215 | 214 |
| output current with EN low / with VDD absent (nA) | 0.026 / 0.026 | 0.89 / 0.89 | 0.0004 / 0.0004 | 0.0005 / 0.0005 |
| VLO ripple / rise under 1.2 pC a period (mV) | 22.1 / 58 | 20.7 / 68 | 20.2 / 53 | 23.9 / 49 |

The ss_hot corner has VDDA at 3.0 V, so its column is the headroom case.

## MOS by resistor crossings

The DC part of the same bench was run as plain ngspice operating points at every MOS corner
against rppd bcs and wcs (R11). The least margins were 0.031 V for the DREF floor (ss, 85 C, rppd
bcs) and 0.041 V for the cascode floor (ss, 85 C, rppd wcs, VDDA 3.0 V). VDDA - VLO stayed between
0.715 and 0.887 V at every crossing.

## Start-up

`benches/blk_bias_start.sp` (EN rises at code 255) put the output within 0.5 LSB at 469 ns (tt),
529 ns (ss_hot), 435 ns (ss_cold) and 418 ns (ff_cold). The ss_hot figure misses the 500 ns budget
of the plan and meets the 1 us row. VBN drives about 42 pF of unit gates.

## Not run

- Mismatch through signoff; two hand runs at tt gave a spread of the 15 LSB units of 0.37 % and
  0.41 % (seeds 1 and 2).
- A VDDA ramp with VDD at 0 (R12): only the static case with VDD absent was run.
- Noise.
