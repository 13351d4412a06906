# tansy-steer datasheet

tansy-steer converts an 8-bit offset-binary code at 250 MS/s into a differential current of
4 mA full scale, sunk from two on-chip 50 ohm terminations returned to the analog supply. Every
figure is intrinsic: the design has no trim and no calibration. Figures below come from
simulation of transistor schematics of the IHP SG13G2 kit with the drawn unit array extracted
(capacitance only) and estimated wire loads between the blocks. Each table names the run that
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
| function_tt, function | at most 1 LSB | 0.029 | 0.194 | 0.053 | 0.043 |
| full_scale | 3.92 to 4.08 mA | 4.0041 | 3.9946 | 4.0034 | 4.0047 |
| enable_start | at most 1000 ns | 459 | 500 | 435 | 411 |
| dnl, 2 mismatch samples | at most 0.3 LSB | 0.032 / 0.023 | 0.024 / 0.016 | 0.037 / 0.025 | 0.118 / 0.026 |
| sfdr near fs/10 | at least 54 dBc | 56.76 | 56.75 | 56.80 | 56.79 |
| glitch, 127 to 128 and back | at most 3 pV*s | 0.83 | 1.00 | 0.78 | 0.67 |
| power, full-scale tone | at most 35 mW | 21.1 | 18.5 | 18.4 | 24.0 |
| settling, stretch | at most 2 ns | | 2.008, missed | | |
| output current while VDDA rises with VDD absent | at most 7.8 uA | 1.91 | 2.11 | 2.10 | 1.72 |
| switch common-source dip (glitch bench) | plan: 100 mV | 18.7 | 17.0 | 19.3 | 19.9 |
| least cascode V_DS (glitch bench) | plan: V_ov + 0.2 V | 0.85 | 0.41 | 0.51 | 1.29 |
| VLO ripple, 0 and 255 every period (settle bench) | plan: 30 mV | | 24.4 | | |

Every figure comes from the clean-clone run of `.ci/run` on this machine on 2026-12-23 (commit
2676fae). Power is judged at tt alone; the other corners are printed. The INL of the dnl record
(not a row; the INL row stands on the model) is 0.03 to 0.04 LSB at tt and ss_cold, 0.15 to 0.17
LSB at ss_hot, and 0.036 and 1.25 LSB for the two samples at ff_cold. The ss_hot figures (function 0.194 LSB, INL 0.15 to 0.17 LSB) and the first ff_cold sample come from a bench fault, since mended: the fixture let the operating point put the latches at their balance, and VBN took about 200 ns to recover from their later flip. With the latches held by `.ic`, convert reads 0.050 LSB at ss_hot (`signoff sim`, 2026-12-23, transistors with the extracted array). The table must be refilled from the next whole clean-clone run.

The routed logic's power is estimated by the flow at 0.92 mW (typical Liberty, k = 13 tone activity, `doc/runs/flow.md`), because in d_cosim it draws no simulated current. The block benches' figures (current path, crossings, latch timing, the array) are in
`doc/runs/`.

![Transfer of the convert record at tt](plots/convert_tt.png)

The SFDR near fs/10 is read from the continuous differential output over 128 clock periods, with
spurs from DC to fs/2 and the zero-order hold's droop included. The record is a 13-cycle tone at
the phase whose ideal record is the worst over all phases (0.466 rad, 56.90 dBc ideal); over all
phases the ideal record gives 56.9 to 63.1 dBc near fs/10 and 54.8 to 60.2 dBc near fs/2.4. A
tone at another phase reads up to about 6 dB better. The differential output rejects common-mode
ripple on VDDA, so the benches feed VDDA from an ideal supply.

## Output noise

The output noise is an estimate from a `.noise` analysis of the current path around the
operating point at code 128 (`make noise`, recorded in `doc/runs/noise.md`). The bias, the
extracted array, the steering cells, the latch drivers holding their switch gates at VDDA and
VLO, the terminations and the 2 pF loads are all in it. ngspice has no periodic noise analysis and
its devices are silent in transient, so the switching itself (clock feedthrough, the sampling of
source noise, clock jitter) is not in these figures. dBFS is referred to the power of a full-scale
sine at the output.

| corner | density at 25.4 MHz | density at 25.4 MHz | noise from 1 MHz to 125 MHz | noise from 1 MHz to 125 MHz |
|---|---|---|---|---|
| tt | 1.44 nV/sqrt(Hz) | -159.9 dBFS/Hz | 16.0 uV rms | -78.9 dBFS |
| ss_hot | 1.65 nV/sqrt(Hz) | -159.5 dBFS/Hz | 18.4 uV rms | -78.5 dBFS |

The density is flat within 0.1 dB from 1 MHz to 100 MHz. The two terminations give 79 % of the
noise power and the unit sources 20 %. Cascodes, switches, latch drivers and bias together give
less than 0.25 %, because each cascode isolates its switch and the bias noise, common to every
source, nearly cancels in the differential output at mid-code. Note that the bias noise does not
cancel away from mid-code, and that no other code has been run. Against the 8-bit quantization
noise (about -50 dBFS over the Nyquist band) the circuit noise is about 29 dB lower, so it sets no
limit on the converter.

Figures: `make noise` on 2026-12-23, corners tt and ss_hot, transistor schematics with src_array
extracted (C only). The kit's rppd was checked to read 4kT/R in `.noise` (ratio 1.0000 at both
corners), and no generator of either run read negative or nan noise.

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
