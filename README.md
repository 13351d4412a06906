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

The table gives the worst figure of each row at each corner of the specification. The array is
not drawn yet, so the rows that name an extracted array are held to the schematic. The model, the
logic bench and the flow are not built yet, so their rows (inl, sfdr_nyquist, model_agreement,
logic_bench, logic_reset, flow_violations and the slack rows) stand in `signoff/pending` with every
other open item.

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
(c) `signoff sim` at tt on 2026-12-22; (d) the dnl runs of the clean-clone run had not finished when this table was written (each takes more than 48 minutes of one core without KLU). Every figure is from the schematic (transistors with
estimated wire loads); none is from an extracted layout.

![Spectrum of the fs/10 tone at tt](doc/plots/sfdr_tt.png)

The spectrum and the transfer plot (`doc/plots/`, drawn by `doc/plots/make_plots.py`) come
from run (b) and from the convert bench of 2026-12-22 at tt.

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; the project ends
`SIGNOFF OPEN` until every row of `signoff/pending` is met or shown out of reach.

## Using it

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog, Magic, Netgen and KLayout (signoff runs them for the drawn array), Python 3 with numpy
and gdstk, and `signoff`, the project's sign-off tool, which judges every row of the
specification (read `signoff help`). `.ci/run` installs the Python packages into `build/venv` and
checks that the rest is present.

The two commands are:

| command | what it does |
|---|---|
| `make` | builds the gm/ID tables, the logic, the stimulus records and the array's GDS, then runs the whole DAC at tt, one bench a core side by side, and prints the results table |
| `make test` | unit tests of the measurements, stimuli, layout and Q2 order, the logic smoke test, then `signoff run` whole on each configuration in `signoff/` |

Other targets, outside CI:

| command | what it does |
|---|---|
| `make latch-timing` | setup, hold, CLK-to-crossing delay, crossing level and skews of latch_drv behind clk_drv at ss_hot, ff_cold and the level-shift crossing (ss, -40 C, VDD 1.08 V, VDDA 3.6 V), written to `doc/runs/latch_timing.md` |
| `make blocks` | the block benches of the current path (operating points, start-up, VDDA rising first) at the four corners |
| `make array-corners` | the array bench with its two mismatch samples at every corner (signoff draws them at tt alone) |
| `make cost` | points per nanosecond and milliseconds per point of every whole-DAC deck on a 30 ns slice |
| `make gds`, `make layout-plot` | the array's GDS in `build/gds/` and its picture in `doc/plots/` |

`CORNER=ss_hot make` runs the table at another corner. A whole-DAC bench at one corner takes 2 to
30 minutes of one core (dnl is the longest); the wall times are in `doc/runs/wall_times.md`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `src_array.sp` is generated by `design/src_array.py` |
| `rtl/` | the logic: input register, reset synchroniser, two 4-to-15 decoders, Q2 map, output register |
| `design/` | gm/ID tables (`gmid.py`, `lookup.py`), the Q2 placement and the switching-order search |
| `layout/` | the gdstk script that draws the unit array and computes its ground drop |
| `benches/` | ngspice decks of the whole DAC and of the blocks, the stimulus generator, the SFDR command |
| `meas/` | the measurements the benches' post scripts run |
| `tests/` | unit tests, the Icarus smoke bench, planted faults |
| `signoff/` | the configurations (`tansy.toml` for the whole DAC, `src_array.toml` for the drawn array), the copies of the locked limits, and `pending` |
| `doc/` | the design review table, the datasheet, design failures and recorded runs |
