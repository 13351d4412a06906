# tansy-steer

tansy-steer is an 8-bit, 250 MS/s segmented current-steering transmit DAC for the I or Q
baseband path of a radio on IHP SG13G2. It steers 4 mA full scale (255 units of 15.69 uA)
differentially into two on-chip 50 ohm rppd terminations returned to VDDA, with no trim and no
calibration. The four MSBs drive 15 thermometer sources of 16 units each, placed and switched in
the quad-quadrant (Q2) random-walk order of "A 10-bit 2GHz Current-Steering CMOS D/A Converter"
(Yuan, Ni, Shi, Dai; sections II and IV); the four LSBs drive 15 single units in the array's centre
row. Sources and switches are cascoded thick-oxide devices (sg13_hv), and each switch pair is
driven by a clocked low-swing latch with a raised crossing point.

```
 D[7:0],EN --> tansy_logic (SystemVerilog, d_cosim) -- TM[14:0],TL[14:0] --> latch_drv x30 -- GP/GN --> steer_msb x15 --+
 CLK --+-----> registers launch on CLK rise                       ^ CK/CKB                   steer_lsb x15 --+ OUTP/OUTN
       +-----> clk_drv (1.2 V to VDDA, balanced) -----------------+                             ^            +--> term: 2 x 50 ohm rppd to VTERM
 IBIAS,EN --> bias -- VBN, VBC, VLO --> src_array: 16 x 17 units, MSB sources in Q2 order, LSB row at the centre
                  +-- DREF <-- D15: the 16th MSB source is the mirror's reference
```

Code 255 steers the whole current into OUTP, so v(OUTN) - v(OUTP) rises with the code. D is
registered on the CLK rise, decoded and mapped, registered again, and moves the switches on the
following CLK fall: the latency is 1.5 periods from the sampling edge.

## Results

The table gives the worst figure of each row at each corner of the specification, from the
clean-clone run of `.ci/run` on this machine on 2026-12-23 (commit 2676fae, `signoff run` whole
on both configurations). Every whole-DAC figure comes from transistor schematics with the drawn
array extracted (C only) and estimated wire loads between the blocks. The model, the logic bench
and the flow are not built yet, so their rows (inl, sfdr_nyquist, model_agreement, logic_bench,
logic_reset, flow_violations and the slack rows) stand in `signoff/pending` with every other open
item.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| function_tt, function | at most 1 LSB | 0.029 | 0.194 | 0.053 | 0.043 |
| full_scale | 3.92 to 4.08 mA | 4.0041 | 3.9946 | 4.0034 | 4.0047 |
| enable_start | at most 1000 ns | 459 | 500 | 435 | 411 |
| dnl, 2 mismatch samples | at most 0.3 LSB | 0.032 / 0.023 | 0.024 / 0.016 | 0.037 / 0.025 | 0.118 / 0.026 |
| sfdr near fs/10 | at least 54 dBc | 56.76 | 56.75 | 56.80 | 56.79 |
| glitch | at most 3 pV*s | 0.83 | 1.00 | 0.78 | 0.67 |
| power, full-scale tone | at most 35 mW | 21.1 | (18.5) | (18.4) | (24.0) |
| settling, stretch | at most 2 ns | | 2.008, missed | | |
| vdda_first_off (VDDA up, VDD absent) | at most 7.8 uA | 1.91 | 2.11 | 2.10 | 1.72 |
| array_dnl (src_array, extracted), 2 samples | at most 0.3 LSB | 0.051 / 0.030 | | | |
| placement_gradient, placement_bowl (GDS) | below 0.05 LSB, below 1 | 0.0136, 0.298 | | | |

Power in parentheses is printed but judged at tt only. The glitch bench also prints the switch
common-source dip (17.0 to 19.9 mV against the plan's 100 mV), the least cascode V_DS (0.41 V at
ss_hot) and the time constant of the tail after the 127-to-128 step (71 to 87 ps). The settle
bench reads 24.4 mV of VLO ripple at ss_hot with codes 0 and 255 every period (plan: 30 mV).
signoff draws the array's mismatch samples at tt alone; `make array-corners` reads 0.025 to 0.059
LSB at the four corners (`doc/runs/array.md`). The src_array configuration passes DRC and LVS, and
its planted layout fault fails LVS.

![Spectrum of the fs/10 tone at tt](doc/plots/sfdr_tt.png)

The spectrum and the transfer plot (`doc/plots/`, drawn by `doc/plots/make_plots.py`) come from
the sfdr and convert runs at tt of the same clean-clone run.

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; the project ends
`SIGNOFF OPEN` until every row of `signoff/pending` is met or shown out of reach.

## Using it

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog, Yosys and the OpenROAD flow scripts under `$FLOW_HOME` (for the logic's routed flow), Magic, Netgen and KLayout (signoff runs them for the drawn array), Python 3 with numpy
and gdstk, and `signoff`, the project's sign-off tool, which judges every row of the
specification (read `signoff help`). `.ci/run` installs the Python packages into `build/venv` and
checks that the rest is present.

The two commands are:

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables, the logic, the stimulus records and the array's GDS, then runs the whole DAC at tt, one bench a core side by side, and prints the results table |
| `make test` | unit tests, then `signoff run` whole on each configuration in `signoff/` (the logic bench, reset test, routed flow and model command run inside it) |

Other targets, outside CI:

| command | what it does |
|---|---|
| `make latch-timing` | setup, hold, CLK-to-crossing delay, crossing level and skews of latch_drv behind clk_drv at ss_hot, ff_cold and the level-shift crossing (ss, -40 C, VDD 1.08 V, VDDA 3.6 V), written to `doc/runs/latch_timing.md` |
| `make blocks` | the block benches of the current path (operating points, start-up, VDDA rising first) at the four corners |
| `make array-corners` | the array bench with its two mismatch samples at every corner (signoff draws them at tt alone) |
| `make cost` | points per nanosecond and milliseconds per point of every whole-DAC deck on a 30 ns slice |
| `make gds`, `make layout-plot` | the array's GDS in `build/gds/` and its picture in `doc/plots/` |

`CORNER=ss_hot make` runs the table at another corner. A whole-DAC bench at one corner takes 2 to
34 minutes of one core (dnl is the longest); the wall times are in `doc/runs/wall_times.md`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `src_array.sp` is generated by `design/src_array.py` |
| `rtl/` | the logic: input register, reset synchroniser, two 4-to-15 decoders, Q2 map, output register |
| `design/` | gm/ID tables (`gmid.py`, `lookup.py`), the Q2 placement and the switching-order search |
| `layout/` | the gdstk script that draws the unit array and computes its ground drop |
| `benches/` | ngspice decks of the whole DAC and of the blocks, the stimulus generator, the SFDR command |
| `meas/` | the measurements the benches' post scripts run |
| `tests/` | unit tests, the Icarus logic bench and reset test, planted faults |
| `signoff/` | the configurations (`tansy.toml` for the whole DAC, `src_array.toml` for the drawn array), the copies of the locked limits, and `pending` |
| `doc/` | the design review table, the datasheet, design failures and recorded runs |
