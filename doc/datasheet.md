# tansy-steer datasheet

tansy-steer converts an 8-bit offset-binary code at 250 MS/s into a differential current of
4 mA full scale, sunk from two on-chip 50 ohm terminations returned to the analog supply. Every
figure is intrinsic: the design has no trim and no calibration. Figures below come from
simulation of the schematic (transistors of the IHP SG13G2 kit, with estimated wire loads); the
array is not drawn yet, so no figure comes from an extracted layout. Each table names the run that
made it.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| D0 to D7 | in | VDD | code, offset binary, sampled on the CLK rise |
| CLK | in | VDD | 250 MHz clock |
| EN | in | VDD | high to run; low turns the bias off and holds the logic in reset |
| IBIAS | in | VDDA | 251 uA bias current into the pin (one MSB) |
| OUTP, OUTN | out | VDDA | differential output; code 255 steers the whole current into OUTP |
| VTERM | supply | VDDA | return of both terminations, tied to VDDA |
| VDD | supply | | 1.08 to 1.32 V, sg13_lv logic and input buffers |
| VDDA | supply | | 3.0 to 3.6 V, sg13_hv sources, switches, latches and bias |
| VSS | ground | | |

The output current is sunk, so OUTP is at its lowest at code 255 and v(OUTN) - v(OUTP) rises with
the code. The latency is 1.5 clock periods from the sampling edge to the switches. With VDD absent
or EN low the bias clamp holds the sources off, so the DAC stays off when VDDA rises first.

## Operating conditions

| corner | process | VDD | VDDA | temperature | rppd |
|---|---|---|---|---|---|
| tt | typical | 1.2 V | 3.3 V | 25 C | typical |
| ss_hot | slow | 1.08 V | 3.0 V | 85 C | wcs |
| ss_cold | slow | 1.08 V | 3.0 V | -40 C | wcs |
| ff_cold | fast | 1.32 V | 3.6 V | -40 C | bcs |

## Performance

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| function_tt, function | at most 1 LSB | 0.006 | 0.014 | 0.028 | 0.006 |
| full_scale | 3.92 to 4.08 mA | 4.0026 | 4.0011 | 4.0024 | 4.0036 |
| enable_start | at most 1000 ns | 398 | 444 | 372 | 357 |
| dnl, 2 mismatch samples | at most 0.3 LSB | running (d) | 0.019 / 0.021 (b) | running (d) | running (d) |
| sfdr near fs/10 | at least 54 dBc | 57.01 (b) | 57.16 (a) | 57.04 (a) | 56.94 (a) |
| glitch | at most 3 pV*s | 1.15 (c) | 1.67 (a) | 1.40 (a) | 0.74 (a) |
| power, full-scale tone | at most 35 mW | 20.2 (b) | | | |
| settling, stretch | at most 2 ns | 1.54 (c) | 2.09 (a), missed | | |
| SRC dip (glitch bench) | plan: 100 mV | | 13.6 (a) | 17.7 (a) | 14.8 (a) |
| least cascode V_DS (glitch bench) | plan: V_ov + 0.2 V | 0.86 (c) | 0.42 (a) | 0.51 (a) | 1.30 (a) |
| VLO ripple, 0 and 255 every period (settle bench) | plan: 30 mV | 22.5 (c) | 42.7 (a), missed | | |

Figures without a mark come from the clean-clone run of `.ci/run` on this machine on 2026-12-23
(commit 11efae4, the same circuits and benches as now). Marked figures come from other runs of the
same circuits: (a) `signoff sim signoff/tansy.toml BENCH --corner C --samples 0` on 2026-12-23;
(b) the first whole `signoff run` on 2026-12-22, which used the KLU solver on every bench (the DNL
samples now run without it, because its operating point failed on some mismatch samples);
(c) `signoff sim` at tt on 2026-12-22; (d) the dnl runs of the clean-clone run had not finished when this table was written (each takes about 45 minutes of one core without KLU). Every figure is from the schematic (transistors with
estimated wire loads); none is from an extracted layout.

Power from both supplies with the full-scale tone near fs/10 was 17.7 mW at ss_hot, 17.6 mW at
ss_cold and 23.0 mW at ff_cold (runs (a)); the logic's own power is not yet estimated, because it
runs in d_cosim and draws no simulated current. The block benches' figures (bias, current path and
latch timing) are in `doc/runs/`.

![Transfer of the convert record at tt](plots/convert_tt.png)

The SFDR near fs/10 is read from the continuous differential output over 128 clock periods, with
spurs from DC to fs/2 and the zero-order hold's droop included. The record is a 13-cycle tone at
the phase whose ideal record is the worst over all phases (0.466 rad, 56.90 dBc ideal); over all
phases the ideal record gives 56.9 to 63.1 dBc near fs/10 and 54.8 to 60.2 dBc near fs/2.4. A
tone at another phase reads up to about 6 dB better. The differential output rejects common-mode
ripple on VDDA, so the benches feed VDDA from an ideal supply.

Noise is not given: ngspice has no periodic noise analysis and its devices are silent in transient,
and no `.noise` estimate has been run yet.

## Changes from the published design

tansy-steer carries the Q2 random-walk array of "A 10-bit 2GHz Current-Steering CMOS D/A
Converter" (Yuan, Ni, Shi, Dai; sections II and IV) with these changes:

- 10 bits in 6+4 segmentation become 8 bits in 4+4, so the MSB sources fit one 16 by 16 array
  (with the LSB row through its centre, 16 by 17).
- 2 GS/s with a CML decoder becomes 250 MS/s with a static standard-cell decoder, because the
  outputs sit near the 3.3 V supply and need thick-oxide switches.
- 20 mA full scale becomes 4 mA.
- The Q2 placement is kept: four units of every source in each quadrant at mirrored positions.
  The switching order of the 15 MSB sources was chosen by a fixed-seed search against linear
  gradients at every angle and a quadratic bowl (`doc/runs/q2_order.txt`).
