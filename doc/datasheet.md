# tansy-steer datasheet

tansy-steer converts an 8-bit code (offset binary or two's complement) at 250 MS/s into a differential current of
4 mA full scale, sunk from two on-chip 50 ohm terminations returned to the analog supply. Every
figure is intrinsic: the design has no trim and no calibration. The figures come from simulation
of transistor schematics of the IHP SG13G2 kit with the drawn unit array and the drawn switching
core (the 30 steering cells and their 30 switch drivers) extracted (capacitance only) and
estimated wire loads between the blocks, from the real-number model where a record is
too long for transistors, and from the routed layout of the logic. Each figure names the run that
made it and which of these it comes from.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| D0 to D7 | in | VDD | code, sampled on the CLK rise; offset binary with FMT low, two's complement with FMT high |
| FMT | in | VDD | input format, sampled with D: low for offset binary, high for two's complement |
| CLK | in | VDD | 250 MHz clock |
| EN | in | VDD | high to run; low enters standby: the bias is off, the clocks stop and the logic is held in reset |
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

Figures in this guide come from the clean-clone run of `.ci/run` of commit 94254f0 on 2026-12-25
(transistors with the extracted array and switching core, unless a figure names another source).
Other figures name their own runs.

### Supplies

VDD feeds the logic, the pin buffers and the low side of the level shifters. VDDA feeds the
sources, the switches, the latches and the bias, and VTERM must be tied to it. The benches feed
both supplies from ideal sources. The differential output rejects common-mode ripple on VDDA,
but a change of the full-scale current does not cancel. An `.ac` estimate (transistors with the
extracted array and switching core, resistor mismatch from one fixed-seed draw, MOS nominal,
`make supply-rejection SUPPLY_CORNERS="tt ss_hot"`, 2026-12-24) gives from VDDA to the
differential output, at codes 0 and 255, 79 dB (tt) and 78 dB (ss_hot) at 1 kHz, 43 to 44 dB at
1 MHz and 33 to 36 dB at 100 MHz. At code 128 it is 90 dB or more at 1 MHz. From VDD it is 99 dB
or more at every code and frequency. Decouple VDDA well below 100 MHz. The figures are an
estimate, because the ripple on a clocked DAC's supply also mixes with the code, which `.ac`
does not see; they are in doc/runs/supply_rejection.md.

You can bring VDDA up before VDD. With VDD absent or EN low the bias clamp holds the sources off:
while VDDA rises to 3.6 V with VDD absent, the largest current of the 30 sources is at most
4.46 uA (ss_cold) against the limit of 7.8 uA, half an LSB (row vdda_first_off; 3.69 to 4.46 uA
over the four corners). Keep EN low until both supplies are within their ranges.

### Bias current and full-scale range

Drive IBIAS with 125.5 to 251 uA into the pin from a source referred to VDDA. The benches use an
ideal current source from VDDA with 10 Mohm and 1 pF across it. The sixteenth MSB source, 16
units, is the reference of the bias mirror, so one unit carries IBIAS / 16 and the full scale is
255 / 16 of IBIAS: 2.0 mA at 125.5 uA and 4.0 mA at 251 uA. An error in IBIAS moves the full scale
by the same fraction. With EN low, IBIAS is held below VDDA.

The two drops of the bias (the cascode gate above the reference and the latches' low rail VLO
below VDDA) are the V_SG of PMOS diodes, so they move by less than 0.1 V over the range where a
resistor's drop would halve. The headroom margins of the current path stay positive at both ends
of the range. The least is at ss_hot with 251 uA, 0.095 V on the cascodes and 0.098 V on the
sources, and the off switch keeps at least 0.37 V below its threshold (current path block bench,
`signoff sim benches/blocks.toml blk_current --corner C --samples 0 [--at ibias=125.5u]`,
2026-12-24, schematic bias, ss_hot and ff_cold, in doc/runs/current_path.md).

![Full scale against IBIAS at tt](plots/full_scale_tt.png)

| IBIAS (uA) | 125.5 | 150 | 175 | 200 | 225 | 251 |
|---|---|---|---|---|---|---|
| full scale (mA) | 2.0036 | 2.3939 | 2.7924 | 3.1907 | 3.5890 | 4.0033 |
| error against 255/16 x IBIAS (%) | +0.17 | +0.14 | +0.12 | +0.10 | +0.09 | +0.08 |
| worst level error (LSB) | 0.025 | 0.021 | 0.020 | 0.015 | 0.013 | 0.012 |

The table and the plot come from the convert deck at tt with no mismatch (`make
full-scale-sweep`, 2026-12-24, transistors with the extracted array and switching core,
doc/runs/full_scale_range.md). The rows function_2ma and full_scale_2ma hold the convert deck at
125.5 uA at every corner (see Results). Every other row is judged at 251 uA, so the dynamic
figures (SFDR, glitch, settling) at lower currents are not specified.

### Enable and start-up

Raise EN with CLK running. The logic leaves reset on the second CLK rise after EN rises, and
until then it holds code 0, which steers the whole current into OUTN. The bias starts when EN
rises: a start boost charges the cascode gate and the 42 pF of unit gates from VDDA until VBN
nears its level, and the IBIAS loop settles the rest. The output is within 0.5 LSB of its code
(200), and stays there, 232 ns (ff_cold) to 456 ns (ss_hot) after EN rises, against the limit of 1000 ns (row
enable_start, 251 uA). At 125.5 uA the whole DAC started in 464.6 ns at tt and 439.5 ns at ss_hot
(startup deck with `--at ibias=125.5u`, 2026-12-24, transistors with the extracted array and
switching core). The boost is strongest at ff_cold: there the output current at 125.5 uA
overshoots to about 4.4 mA some 30 ns after EN rises and then settles from above (block bench,
schematic). The logic holds code 0 until then, so that current flows in OUTN.

### Standby

Pull EN low to enter standby. The bias clamps its gate lines to VSS and switches off the VLO
reference, the clock driver stops CK low and CKB high, and the logic stops its own clocks with
kit clock gates after its EN synchroniser. Every latch keeps its last state at a rail, so nothing
toggles and no static current flows. CLK may keep running, and IBIAS may stay on: its current
then flows through the pin's 0.5 kohm into the clamp.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| VDD pin (uW) | 24.83 | 19.05 | 19.20 | 31.20 | |
| VDDA pin (uW) | 0.012 | 0.041 | 0.037 | 0.011 | |
| standby_uw, both pins (uW) | 24.84 | 19.09 | 19.24 | 31.21 | 50 |
| IBIAS pin's own dissipation, not counted (uW) | 35.3 | 39.8 | 37.6 | 31.2 | |

The standby deck runs the whole DAC with EN low, CLK at 250 MHz and codes 0 and 255 in turn on
D, and averages each pin's power over 15 clock periods (`signoff sim signoff/tansy.toml standby
--corner C --samples 0`, transistors with the extracted array and switching core). The table
comes from the clean-clone run of commit 94254f0 on 2026-12-25, the run of the Results table
below (the run of bb5552b read the same figures). The VDD power is the pin buffers following CLK
and D. With the sg13g2_buf_1 that CLK had before (doc/runs/standby.md) the VDD pin read 11.3 uW
at tt, so the sg13g2_buf_8 on CLK, the only change to the pin buffers between the two runs,
accounts for the rest. With D and CLK held it fell below 0.1 uW in that earlier run. The routed logic draws no current in simulation, and the flow estimates it at 55.4 uW
with EN low and CLK running (row standby_logic, typical Liberty). The goal standby_total_uw adds
it to the worst corner's standby_uw (31.21 uW, ff_cold) and reads 86.6 uW against 150 uW; at tt
the sum is 80.2 uW.

The output current falls below 1 uA within 100 ns after EN falls (block bench). To leave
standby, raise EN as above. In the whole DAC with CLK running, 100 ns of EN low at code 200 ends
with the output back within 0.5 LSB 429 ns (ss_hot) and 647 ns (ff_cold) after EN rises
(`signoff sim benches/blocks.toml blk_en_cycle --corner C --samples 0`, 2026-12-24,
doc/runs/crossings.md). At ff_cold the start boost makes the output overshoot by 19 % and
settle from above, which sets that time.

### Clock and data timing

CLK, D, FMT and EN are CMOS inputs at VDD levels. The code on D0 to D7 and the format on FMT are
sampled on the CLK rise. The logic is timed for D, FMT and EN that change at the CLK fall, so each has half a period (2 ns) before
and after the sampling rise, and for a 50 % clock. The benches drive D, CLK and EN with 100 ps
edges through 50 ohm.

The registers pass the code to the switch latches, which take it on the CLK fall after the next
CLK rise. The latency is therefore 1.5 clock periods (6 ns at 250 MS/s) from the sampling rise to
the CLK fall that moves the switches. The MSB currents move 604 ps (ff_cold) to 1335 ps (ss_hot)
after that fall, and the LSB currents within -10 to +2 ps of them (the model command's switching
deck, transistors with the extracted core). The output settles within 0.5 LSB 2.047 ns after the
fall at ss_hot, just outside the 2 ns stretch row (settling).

### Input format

FMT selects how the word on D0 to D7 is read: low for offset binary, high for two's complement.
The logic inverts D7 when FMT is high, so a two's complement word w is converted as the
offset-binary code w + 128. FMT is sampled with D on the CLK rise and has the same timing, so
each sample is read in the format that FMT held at its rise and you can change the format between
two samples. Tie FMT low or high if you do not change it. The pipeline and the latency are the
same in both formats.

| D7 to D0 | FMT low: value | FMT low: code | FMT high: value | FMT high: code |
|---|---|---|---|---|
| 0000 0000 | 0 | 0 | 0 | 128 |
| 0000 0001 | 1 | 1 | +1 | 129 |
| 0111 1111 | 127 | 127 | +127 | 255 |
| 1000 0000 | 128 | 128 | -128 | 0 |
| 1111 1111 | 255 | 255 | -1 | 127 |

In both formats code 255 steers the whole current into OUTP and code 0 into OUTN, so the most
negative two's complement word gives the full current in OUTN.

The logic bench runs every code in both formats, format changes with D held and at random, and EN
falling and rising mid-stream in both formats (row logic_bench), and the reset test covers FMT
(row logic_reset). At tt the convert record's 24 levels sent in two's complement with FMT high
land within 0.0001 LSB of the same levels sent in offset binary on the same netlist
(`signoff sim benches/blocks.toml convert_twos --corner tt --samples 0` and the convert bench,
2026-12-24, transistors with the switch drivers extracted and the array and steering cells as
schematics). Two's complement was not run at the other corners. The runs are in
doc/runs/input_format.md.

### Output network

OUTP and OUTN sink the current from two on-chip 50 ohm rppd terminations returned to VTERM. At
full scale one side carries 4 mA, so it sits 200 mV below VDDA (4 mA times 50 ohm), and
v(OUTN) - v(OUTP) runs from about -200 mV at code 0 to +200 mV at code 255 (convert record at
tt, see the transfer curve). The rppd corners move the voltage but not the current.

Every figure assumes 2 pF from each output to VSS, which stands for the pad and whatever you
connect. The benches load each output with exactly that. The output pole is 50 ohm times the
load plus the switch drains and wire, so a heavier load slows the settling, which no figure here
covers. An external load with a DC path must return to VDDA. A path to VSS draws the outputs
down and takes headroom from the switches and cascodes, whose least V_DS is 0.47 V at ss_hot (glitch
bench).

## Results

The table gives every row of the specification at every corner with its limit, its margin and
the source of its figure (model, transistors with the extracted array, schematic or layout). It
is generated from the signoff reports of one clean-clone run, which it names, and is not edited
by hand.

<!-- results: begin (generated by doc/results.py) -->
Generated by doc/results.py from the signoff reports of latch_drv, src_array, steer_lsb, steer_msb
and tansy. Run: clean-clone .ci/run of commit 94254f0 on 2026-12-25, exit 0, signoff run whole on
every configuration. Do not edit it by hand.

| row | limit | source | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|---|
| crossing | at least 80 % | extracted latch_drv | 86.91 (+6.91) | 86.96 (+6.96) | 87.86 (+7.86) | 82.6 (+2.6) | met |
| array_dnl | at most 0.3 LSB | extracted array | 0.04916 / 0.02804 (+0.251) | not run | not run | not run | 2 samples, tt only, met |
| placement_gradient | at most 0.05 LSB | array geometry | 0.01363 (+0.0364) | 0.01363 (+0.0364) | 0.01363 (+0.0364) | 0.01363 (+0.0364) | met |
| placement_bowl | at most 1 ratio | array geometry | 0.2984 (+0.702) | 0.2984 (+0.702) | 0.2984 (+0.702) | 0.2984 (+0.702) | met |
| zout_lsb | at least 3200 kohm | extracted steer_lsb | 3.842e+04 (+3.52e+04) | 3.453e+04 (+3.13e+04) | 5.011e+04 (+4.69e+04) | 3.954e+04 (+3.63e+04) | met |
| zout_msb | at least 200 kohm | extracted steer_msb | 1463 (+1.26e+03) | 1433 (+1.23e+03) | 1611 (+1.41e+03) | 1432 (+1.23e+03) | met |
| function_tt | at most 1 LSB | transistors, extracted array and switching core | 0.01155 (+0.988) | not run | not run | not run | tt only, met |
| function | at most 1 LSB | transistors, extracted array and switching core | 0.01155 (+0.988) | 0.03865 (+0.961) | 0.02279 (+0.977) | 0.02333 (+0.977) | met |
| full_scale | at least 3.92, at most 4.08 mA | transistors, extracted array and switching core | 4.003 (+0.0767) | 4.001 (+0.0788) | 4.002 (+0.0776) | 4.004 (+0.076) | met |
| enable_start | at most 1000 ns | transistors, extracted array and switching core | 323 (+677) | 455.5 (+545) | 347.2 (+653) | 232.4 (+768) | met |
| dnl | at most 0.3 LSB | transistors, extracted array and switching core | 0.04912 / 0.03269 (+0.251) | 0.04478 / 0.02512 (+0.255) | 0.05524 / 0.0352 (+0.245) | 0.05913 / 0.03715 (+0.241) | 2 samples, met |
| inl | at most 0.5 LSB | model | 0.09396 / 0.09498 (+0.405) | 0.08099 / 0.08132 (+0.419) | 0.1039 / 0.1054 (+0.395) | 0.1101 / 0.1119 (+0.388) | 2 samples, met |
| sfdr | at least 54 dBc | transistors, extracted array and switching core | 56.9 (+2.9) | 56.87 (+2.87) | 56.89 (+2.89) | 56.91 (+2.91) | met |
| sfdr_nyquist | at least 50 dBc | model | 59.85 / 59.79 (+9.79) | 59.86 / 59.94 (+9.86) | 59.8 / 59.88 (+9.8) | 59.79 / 59.73 (+9.73) | 2 samples, met |
| glitch | at most 3 pV*s | transistors, extracted array and switching core | 0.4938 (+2.51) | 0.4782 (+2.52) | 0.3869 (+2.61) | 0.4638 (+2.54) | met |
| power | at most 35 mW | transistors, extracted array and switching core | 21.66 (+13.3) | not run | not run | not run | tt only, met |
| settling | at most 2 ns | transistors, extracted array and switching core | not run | 2.047 (-0.0473) | not run | not run | ss_hot only, stretch, missed |
| model_agreement | at most 3 dB | model vs transistors | 0.02375 (+2.98) | 0.04463 (+2.96) | 0.03656 (+2.96) | 0.02027 (+2.98) | met |
| logic_bench | at most 0 | RTL | 0 (+0) | not run | not run | not run | no SPICE corner, met |
| logic_reset | at most 0 | RTL | 0 (+0) | not run | not run | not run | no SPICE corner, met |
| flow_violations | at most 0 | routed layout | 0 (+0) | not run | not run | not run | the kit's Liberty corners, met |
| setup_slow | at least 0 ns | routed layout | 0.1413 (+0.141) | not run | not run | not run | the kit's Liberty corners, met |
| hold_slow | at least 0 ns | routed layout | 0.2918 (+0.292) | not run | not run | not run | the kit's Liberty corners, met |
| setup_fast | at least 0 ns | routed layout | 0.5704 (+0.57) | not run | not run | not run | the kit's Liberty corners, met |
| hold_fast | at least 0 ns | routed layout | 0.123 (+0.123) | not run | not run | not run | the kit's Liberty corners, met |
| function_2ma (ibias=125.5u) | at most 1 LSB | transistors, extracted array and switching core | 0.02547 (+0.975) | 0.07418 (+0.926) | 0.03588 (+0.964) | 0.05098 (+0.949) | met |
| full_scale_2ma (ibias=125.5u) | at least 1.96, at most 2.04 mA | transistors, extracted array and switching core | 2.004 (+0.0364) | 2.002 (+0.0384) | 2.003 (+0.0375) | 2.004 (+0.0358) | met |
| standby | at most 50 uW | transistors, extracted array and switching core | 24.84 (+25.2) | 19.09 (+30.9) | 19.24 (+30.8) | 31.21 (+18.8) | met |
| vdda_first_off | at most 7.8 uA | transistors, extracted array and switching core | 4.011 (+3.79) | 4.049 (+3.75) | 4.459 (+3.34) | 3.689 (+4.11) | met |
| logic_power | at most 2 mW | routed layout | 0.882 (+1.12) | not run | not run | not run | the kit's Liberty corners, met |
| standby_logic | at most 100 uW | routed layout | 55.4 (+44.6) | not run | not run | not run | the kit's Liberty corners, met |
| circuit_spur_gap | at most 3 dB | model vs transistors | 2.358 (+0.642) | 6.337 (-3.34) | 1.654 (+1.35) | 3.428 (-0.428) | stretch held by a goal, missed |

Each corner gives the figure and, in parentheses, its margin to the limit in the row's unit
(negative where the limit is missed). A row with mismatch samples gives sample 1 / sample 2 and the
margin of the worse. The sources are:

- extracted latch_drv: the drawn latch_drv alone, extracted, in its MSB and LSB variants
- extracted array: the drawn src_array alone, extracted (C only)
- array geometry: unit centres read from the drawn src_array GDS
- extracted steer_lsb: the drawn steer_lsb alone, extracted
- extracted steer_msb: the drawn steer_msb alone, extracted
- transistors, extracted array and switching core: transistor schematics of every block with the
  drawn src_array, steer_msb, steer_lsb, latch_drv_msb and latch_drv_lsb extracted (C only)
- model: the real-number model, its parameters from transistor simulations of the blocks at the
  corner
- model vs transistors: the model against the transistors, both at the corner
- RTL: the logic's RTL in Icarus around the model
- routed layout: the logic routed by the stock OpenROAD flow, with its extracted parasitics
- transistors and routed layout: a transistor row (power, standby) and the routed logic's estimate
  added

| goal | limit | source | value | margin | status |
|---|---|---|---|---|---|
| standby_total_uw = spec.standby + spec.standby_logic | at most 150 uW | transistors and routed layout | 86.61 uW | +63.4 | goal, met |
| total_power_mw = spec.power + spec.logic_power | at most 35 mW | transistors and routed layout | 22.54 mW | +12.5 | goal, met |
| spec.circuit_spur_gap | at most 3 dB | model vs transistors | 6.337 dB | -3.34 | goal, missed |

The run's verdicts:

```
PASS  lock         2 of 2 items passed
PASS  drc          4 of 4 items passed
PASS  lvs          4 of 4 items passed
PASS  pex          4 of 4 items passed
N/A   lef          no block is handed over with a LEF
PASS  spec         2 of 2 items passed
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
SIGNOFF PASS latch_drv: 5 passed; not applicable: lef, rebuilt, goals, faults

PASS  lock         2 of 2 items passed
PASS  drc          1 of 1 items passed
PASS  lvs          1 of 1 items passed
PASS  pex          1 of 1 items passed
N/A   lef          no block is handed over with a LEF
PASS  spec         4 of 4 items passed
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed
SIGNOFF PASS src_array: 6 passed; not applicable: lef, rebuilt, goals

PASS  lock         2 of 2 items passed
PASS  drc          1 of 1 items passed
PASS  lvs          1 of 1 items passed
PASS  pex          1 of 1 items passed
N/A   lef          no block is handed over with a LEF
PASS  spec         2 of 2 items passed
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
SIGNOFF PASS steer_lsb: 5 passed; not applicable: lef, rebuilt, goals, faults

PASS  lock         2 of 2 items passed
PASS  drc          1 of 1 items passed
PASS  lvs          1 of 1 items passed
PASS  pex          1 of 1 items passed
N/A   lef          no block is handed over with a LEF
PASS  spec         2 of 2 items passed
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
SIGNOFF PASS steer_msb: 5 passed; not applicable: lef, rebuilt, goals, faults

PASS  lock         2 of 2 items passed
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: tansy is a mixed-signal macro: its [[spec]] rows judge transistor benches and a real-number model, and it has no Liberty view
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: tansy is a mixed-signal macro: its [[spec]] rows judge transistor benches and a real-number model, and it has no Liberty view
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: tansy is a mixed-signal macro: its [[spec]] rows judge transistor benches and a real-number model, and it has no Liberty view
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: tansy is a mixed-signal macro: its [[spec]] rows judge transistor benches and a real-number model, and it has no Liberty view
PASS  spec         24 of 24 items passed
N/A   rebuilt      no [[rebuilt]] view is listed
OPEN  goals        2 of 3 items passed
        fail spec.circuit_spur_gap: 6.3374 (at most 3) [open]
PASS  faults       3 of 3 items passed
SIGNOFF OPEN tansy (not signed off): 3 passed; open: goals; not applicable: logic, liberty, arcs, reference, rebuilt
```
<!-- results: end -->

These figures come from the same clean-clone run of 94254f0 (transistors with the extracted array
and switching core; the inl percentile from the model). The glitch bench also reads the dip of the
switches' common-source node (21.4 to 48.7 mV against the plan's 100 mV) and its rise while both
switches conduct (47.5 to 78.7 mV), the least cascode V_DS (0.47 V at ss_hot, 0.48 to 1.20 V
elsewhere) and the time constant of the tail after the 127-to-128 step (89 to 137 ps). The settle
bench reads 35.2 mV of VLO ripple at ss_hot with codes 0 and 255 every period, above the plan's 30
mV. The INL of the dnl record is 0.037 to 0.054 LSB at every corner and sample; the inl row stands
on the model, whose 1000 draws give 0.081 to 0.112 LSB at the 99th percentile.

With the switching core drawn, the largest circuit spur near fs/10 (the spectrum less the ideal
record's) is -75.7 to -86.8 dBc, well below the plan's -65 dBc, but the model no longer tracks it
within the 3 dB of its goal at ss_hot and ff_cold (6.3 and 3.4 dB). That goal is listed
as open in signoff/pending. The locked row model_agreement, on the SFDR itself, is met.

The SFDR near fs/10 is read from the continuous differential output over 128 clock periods, with
spurs from DC to fs/2 and the zero-order hold's droop included. The record is a 13-cycle tone at
the phase whose ideal record is the worst over all phases (0.466 rad, 56.90 dBc ideal); over all
phases the ideal record gives 56.9 to 63.1 dBc near fs/10 and 54.8 to 60.2 dBc near fs/2.4. A
tone at another phase reads up to about 6 dB better. The block benches' figures (current path,
crossings, latch timing, the array) are kept with the runs that made them.

## Power by supply

The sfdr bench reads each supply's mean current over the full-scale tone near fs/10 (128 periods,
transistors with the extracted array and switching core, clean-clone run of 94254f0). The power
row is judged at tt, limit 35 mW.

| supply | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| VDDA (sources, switches, latches, bias) | 21.49 mW | 18.79 mW | 18.70 mW | 24.49 mW |
| VDD (pin buffers, line drivers, level shifters) | 0.17 mW | 0.13 mW | 0.13 mW | 0.22 mW |
| total, row power | 21.66 mW | 18.92 mW | 18.82 mW | 24.71 mW |
| routed logic on VDD, OpenROAD estimate | 0.88 mW | | | |

The logic draws no simulated current in d_cosim, so its power is the flow's estimate at the
typical Liberty corner with the activity of the k = 13 tone (row logic_power, limit 2 mW, flow run
of the same clean-clone run). The goal total_power_mw adds the power row and the logic's power,
22.5 mW at tt against 35 mW. Of the VDDA power, the bias and the VLO follower take 1.95 mW at tt
with IBIAS included (current path block bench, schematic, 2026-12-23). The figures at the other
corners are printed by the bench and not judged.

## Layout

The unit array, the 30 steering cells and the 30 switch drivers are drawn by gdstk scripts,
pass the kit's DRC and LVS in their own sign-off configurations, and are simulated from their
extraction (capacitance only) in every whole-DAC bench. The bias, the clock driver and the
terminations are still schematics, and the wires between blocks are estimated loads in
cells/tansy_core.sp: 10 fF from each drain link of the array, 20 fF on each output, 10 fF on each
clock line outside the drivers and 5 fF on each switch gate line.

| block | size (um) | devices | sign-off configuration and its row |
|---|---|---|---|
| src_array | 205.8 x 277.5 | 342 (271 units, 71 dummies) | src_array: array_dnl, placement |
| steer_msb | 32.4 x 6.3 | 8 | steer_msb: zout_msb |
| steer_lsb | 32.4 x 4.6 | 3 | steer_lsb: zout_lsb |
| latch_drv_msb, latch_drv_lsb | 29.5 x 30.2 | 24 MOS and 2 MIM each | latch_drv: crossing |

The driver is about five times as tall as a steering cell, so a single column of 30 drivers
does not fit beside the 162 um column of steering cells with gate lines of 20 um. The core's
assembly, which is not drawn yet, has to fold the driver column or carry longer gate lines, and
the 5 fF gate-line estimate stands until then. The figures behind the drawn cells' sizes
(output impedance, crossing, the LSB timing and the glitch before and after) are recorded in
doc/runs/switching_core.md.

## Typical curves

The plotting script of the datasheet (`make plots`) draws these curves from the run folders of
the clean-clone run of commit 94254f0, and each curve names in its title the run, the corner and
the netlist it comes from. The layouts are drawn from the GDS of the unit array, the steering
cells and the switch driver (`make layout-plot`, `make steer-plot`, `make latch-plot`) and from
the routed logic of the flow (`make flow-plot`, flow run of 2026-12-24).

![Transfer, DNL and INL at tt, sample 1](plots/dnl_tt.png)

![Spectrum of the k = 13 tone at tt](plots/sfdr_tt.png)

![Spectrum of the k = 53 tone at tt, model](plots/sfdr53_model_tt.png)

![Glitch of the 127 to 128 step and back at tt](plots/glitch_tt.png)

![Full-scale steps at ss_hot](plots/settle_ss_hot.png)

![Start-up at code 200 at tt](plots/startup_tt.png)

![Unit array layout](plots/src_array_layout.png)

![Steering cells](plots/steer_layout.png)

![Switch driver, both variants](plots/latch_drv_layout.png)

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
extracted (C only), before the switching core was drawn; it has not been run with the drawn core. A second run on the same day, with the larger dummy load on the LSB slaves,
gave the same record to every printed digit. The kit's rppd was checked to read 4kT/R in `.noise` (ratio 1.0000 at both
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
