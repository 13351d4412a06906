# Input format: the FMT pin

FMT selects how the word on D0 to D7 is read. Low selects offset binary, high selects two's
complement. FMT is a VDD-domain input with its own sg13g2_buf_1 pin buffer, and it reaches the
logic as bit 10 of the d_cosim input vector ({fmt, en, clk, d[7:0]}). The logic inverts D7 when
FMT is high and registers the result with D0 to D6 on the CLK rise, so a two's complement word w
becomes the offset-binary code w + 128 before the decoders. FMT is sampled with D on the same
CLK rise and has the same timing, so each sample is read in the format that stood on FMT at its
rise.

| D7..D0 | FMT low: value | FMT low: code | FMT high: value | FMT high: code |
|---|---|---|---|---|
| 0000 0000 | 0 | 0 | 0 | 128 |
| 0000 0001 | 1 | 1 | +1 | 129 |
| 0111 1111 | 127 | 127 | +127 | 255 |
| 1000 0000 | 128 | 128 | -128 | 0 |
| 1111 1111 | 255 | 255 | -1 | 127 |

In both formats code 255 steers the whole current into OUTP and code 0 into OUTN. The most
negative two's complement word (-128) therefore gives the output of offset-binary 0, and -1 and 0
sit on either side of mid-scale.

## Logic

Run 2026-12-24 with `signoff sim signoff/tansy.toml logic --corner tt --samples 0` (Icarus, RTL
around the real-number model). The logic bench runs every code up and down in both formats, the
nibble carries and full-scale steps in both formats, FMT changes with D held and at random, and
EN dropping mid-stream in both formats: 0 failures (row logic_bench). The reset test reads 0
unknown outputs at the four EN phases (row logic_reset). The planted fault q2_map_slip applies to
the new sources unchanged, and the bench reads 99 failures with it (`python3 benches/logic.py` on
a patched copy of the sources).

## Conversion in two's complement, transistors

The convert_twos bench sends the levels of the convert record (24 codes, each held two periods)
as two's complement words with FMT high, and reads them with the convert measurement against the
offset-binary codes. The convert bench runs the same levels in offset binary with FMT low.

All runs on 2026-12-24 at tt, mismatch off, trap with a 250 ps largest step and `xtrtol` 20 as in
the convert deck.

| run | command | netlist | err_lsb | fs_ma | lsb_mv | points | wall time |
|---|---|---|---|---|---|---|---|
| offset binary | `signoff sim signoff/tansy.toml convert --corner tt --samples 0` | transistors, extracted array and switching core | 0.018268 | 4.0036 | 1.5701 | 2687 | 167 s |
| two's complement | `signoff sim benches/blocks.toml convert_twos --corner tt --samples 0` | transistors, extracted switch drivers, array and steering cells as schematics | 0.017281 | 4.0034 | 1.5701 | 2687 | 149 s |
| offset binary | the first command with `--schematic` | transistors, schematics | 0.014602 | 4.0037 | 1.5702 | 2677 | 136 s |
| two's complement | the second command with `--schematic` | transistors, schematics | 0.014602 | 4.0037 | 1.5702 | 2677 | 137 s |

Each record covers 234 ns, about 11.5 points a ns, and ngspice takes 50 to 60 ms a point (160 s
of the first run's 167 s). Two runs shared the machine at a time.

On the same netlist the two formats give the same 24 levels: the largest difference between
matching codes is below 0.0001 LSB. The benches configuration (benches/blocks.toml) lists only
the switch drivers as drawn, so its run of convert_twos simulates the array and the steering
cells as schematics. Against the offset-binary run on the extracted core its levels differ by at
most 0.0041 LSB (code 254). The offset-binary figures stay within 0.003 LSB and 0.001 mA of the
recorded tt run (0.02111 LSB, 4.004 mA) with the FMT pin held low, the CLK pin buffer made an
sg13g2_buf_8 and the renewed bridge delays.

## Not run

- No corner other than tt, and no mismatch sample, was run in two's complement.
- The logic smoke deck (benches/logic_smoke.sp) carries the FMT pin but was not rerun.
- FMT changing mid-stream was checked in the logic bench only, not on transistors.
