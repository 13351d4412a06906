# tansy-steer datasheet

tansy-steer converts an 8-bit offset-binary code at 250 MS/s into a differential current of
4 mA full scale, sunk from two on-chip 50 ohm terminations returned to the analog supply. Every
figure is intrinsic: the design has no trim and no calibration. The figures come from simulation
of transistor schematics of the IHP SG13G2 kit with the drawn unit array extracted (capacitance
only) and estimated wire loads between the blocks, from the real-number model where a record is
too long for transistors, and from the routed layout of the logic. Each figure names the run that
made it and which of these it comes from.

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
the code.

## Operating conditions

| corner | process | VDD | VDDA | temperature | rppd |
|---|---|---|---|---|---|
| tt | typical | 1.2 V | 3.3 V | 25 C | typical |
| ss_hot | slow | 1.08 V | 3.0 V | 85 C | wcs |
| ss_cold | slow | 1.08 V | 3.0 V | -40 C | wcs |
| ff_cold | fast | 1.32 V | 3.6 V | -40 C | bcs |

## Using the DAC

Figures from the older run come from the clean-clone run of `.ci/run` on 2026-12-23 at commit
2676fae, transistors with the extracted array. Other figures name their own runs.

### Supplies

VDD feeds the logic, the pin buffers and the low side of the level shifters. VDDA feeds the
sources, the switches, the latches and the bias, and VTERM must be tied to it. The benches feed
both supplies from ideal sources, because the differential output rejects common-mode ripple on
VDDA, so no supply rejection is given.

You can bring VDDA up before VDD. With VDD absent or EN low the bias clamp holds the sources off:
while VDDA rises to 3.6 V with VDD absent, the largest current of the 30 sources is at most
2.11 uA at every corner against the limit of 7.8 uA, half an LSB (older run, row
vdda_first_off). Keep EN low until both supplies are within their ranges.

### Bias current

Drive IBIAS with 251 uA into the pin from a source referred to VDDA. The benches use an ideal
current source from VDDA with 10 Mohm and 1 pF across it. The sixteenth MSB source, 16 units, is
the reference of the bias mirror, so one unit carries IBIAS / 16 and the full scale is 255 / 16 of
IBIAS (4.0 mA at 251 uA). An error in IBIAS moves the full scale by the same fraction. With EN
low, IBIAS is held below VDDA.

### Enable and start-up

Raise EN with CLK running. EN low turns the bias off and resets the logic at once. The logic
leaves reset on the second CLK rise after EN rises, and until then it holds code 0, which steers
the whole current into OUTN. The bias starts when EN rises. In the older run the output was
within 0.5 LSB of its code (200) and stayed there 411 to 500 ns after EN rose, against the limit
of 1000 ns (row enable_start).

### Clock and data timing

CLK, D and EN are CMOS inputs at VDD levels. The code on D0 to D7 is sampled on the CLK rise. The
logic is timed for D and EN that change at the CLK fall, so each has half a period (2 ns) before
and after the sampling rise, and for a 50 % clock. The benches drive D, CLK and EN with 100 ps
edges through 50 ohm.

The registers pass the code to the switch latches, which take it on the CLK fall after the next
CLK rise. The latency is therefore 1.5 clock periods (6 ns at 250 MS/s) from the sampling rise to
the CLK fall that moves the switches. The switch gates cross 584 ps (ff_cold) to 1325 ps (ss_hot)
after that fall (latch timing record of 2026-12-23, schematic). In the older run the output
settled to within 0.5 LSB 2.008 ns after the fall at ss_hot, just outside the 2 ns stretch row
(settling).

### Output network

OUTP and OUTN sink the current from two on-chip 50 ohm rppd terminations returned to VTERM. At
full scale one side carries 4 mA, so it sits 200 mV below VDDA (4 mA times 50 ohm), and
v(OUTN) - v(OUTP) runs from about -200 mV at code 0 to +200 mV at code 255 (convert record at
tt, see the transfer curve). The rppd corners move the voltage but not the current.

Every figure assumes 2 pF from each output to VSS, which stands for the pad and whatever you
connect. The benches load each output with exactly that. The output pole is 50 ohm times the
load plus the switch drains and wire, so a heavier load slows the settling, which no figure here
covers. An external load with a DC path must return to VDDA. A path to VSS draws the outputs
down and takes headroom from the switches and cascodes, whose least V_DS was 0.41 V at ss_hot in
the older run (glitch bench).

## Results

The table gives every row of the specification at every corner with its limit, its margin and
the source of its figure (model, transistors with the extracted array, schematic or layout). It
is generated from the signoff reports of one clean-clone run, which it names, and is not edited
by hand.

<!-- results: begin (generated by doc/results.py) -->
**Older run, not generated.** This table comes from the clean-clone run of `.ci/run` on
2026-12-23 at commit 2676fae, which predates the model and logic rows. It will be replaced by the
table of the next clean-clone run. Its figures are transistors with the extracted array.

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

Power is judged at tt alone; the other corners are printed. The INL of the dnl record (not a
row; the INL row stands on the model) is 0.03 to 0.04 LSB at tt and ss_cold, 0.15 to 0.17 LSB at
ss_hot, and 0.036 and 1.25 LSB for the two samples at ff_cold. The ss_hot figures (function
0.194 LSB, INL 0.15 to 0.17 LSB) and the first ff_cold sample come from a bench fault, since
mended: the fixture let the operating point put the latches at their balance, and VBN took about
200 ns to recover from their later flip. With the latches held by `.ic`, convert reads
0.050 LSB at ss_hot (`signoff sim`, 2026-12-23, transistors with the extracted array).
<!-- results: end -->

The SFDR near fs/10 is read from the continuous differential output over 128 clock periods, with
spurs from DC to fs/2 and the zero-order hold's droop included. The record is a 13-cycle tone at
the phase whose ideal record is the worst over all phases (0.466 rad, 56.90 dBc ideal); over all
phases the ideal record gives 56.9 to 63.1 dBc near fs/10 and 54.8 to 60.2 dBc near fs/2.4. A
tone at another phase reads up to about 6 dB better. The block benches' figures (current path,
crossings, latch timing, the array) are kept with the runs that made them.

## Power by supply

The power row reads 21.1 mW at tt in the older run, VDDA and VDD together, over the full-scale
tone near fs/10 (sfdr bench, transistors with the extracted array, limit 35 mW). The sfdr bench
now also gives each supply's own power over the same window (power_vdda_mw and power_vdd_mw).
The split comes from those figures in the next clean-clone run.

| part | power at tt | source and run |
|---|---|---|
| VDDA and VDD, transistors | 21.1 mW | power row, sfdr bench, older run (commit 2676fae) |
| VDDA | next run | sfdr bench, power_vdda_mw |
| VDD, transistors | next run | sfdr bench, power_vdd_mw |
| routed logic on VDD | 0.92 mW | OpenROAD estimate from the routed layout, flow run of 2026-12-23 |

The VDD figure of the sfdr bench covers the pin buffers, the line drivers behind the logic and the
level shifters. The logic draws no simulated current in d_cosim, so its power is the flow's estimate
at the typical Liberty corner with the activity of the k = 13 tone (row logic_power, limit 2 mW).
The goal total_power_mw adds the power row and the logic's power, at most 35 mW. Of the VDDA power,
the bias and the VLO follower take 1.95 mW at tt with IBIAS included (current path block bench,
schematic, 2026-12-23).

## Typical curves

The plotting script of the datasheet draws these curves from the run folders of one signoff run
(`make plots`), and each curve names in its title the run, the corner and the netlist it comes from.
The curves below were drawn from runs of 2026-12-23 and will be redrawn from the next clean-clone
run. The layouts are drawn from the unit array's GDS (`make layout-plot`) and from the routed logic
of the flow run of 2026-12-23 (`make flow-plot`).

| curve | record | corner |
|---|---|---|
| transfer with DNL and INL (sample 1), or with the end-point error | dnl, or convert | tt |
| spectrum of the k = 13 tone near fs/10 | sfdr, transistors | tt |
| spectrum of the k = 53 tone near fs/2.4, sample 1's own draw | model | tt |
| glitch, 127 to 128 and back, from the CLK fall | glitch | tt |
| full-scale steps 0 to 255 and back, settling to 0.5 LSB | settle | ss_hot |
| start-up at code 200 from the EN rise | startup | tt |
| layouts of the unit array and the routed logic | GDS and routed block | |

The transfer curve below is the convert record's end-point error, because no DNL plot and no
model spectrum have been drawn yet.

![Transfer of the convert record at tt](plots/convert_tt.png)

![Spectrum of the k = 13 tone at tt](plots/sfdr_tt.png)

![Glitch of the 127 to 128 step and back at tt](plots/glitch_tt.png)

![Full-scale steps at ss_hot](plots/settle_ss_hot.png)

![Start-up at code 200 at tt](plots/startup_tt.png)

![Unit array layout](plots/src_array_layout.png)

![Routed logic](plots/tansy_logic_layout.png)

## Output noise

The output noise is an estimate from a `.noise` analysis of the current path around the
operating point at code 128 (`make noise`, recorded in "Output noise at code 128"). The bias, the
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
  gradients at every angle and a quadratic bowl ("Q2 switching order of the MSB sources").
