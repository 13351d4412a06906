# Standby

With EN low the bias clamps VBN, the logic holds its registers in reset, and clk_drv stops the
clock lines. The first input inverter of clk_drv is a NAND of CLK and EN, so EN low holds CLB
high, and the level shifter and both line drivers settle with CK low and CKB high. Every
latch's master is then opaque and keeps the data it last took, its slave is transparent and
passes that data to GP and GN, and every node of clk_drv and of the latches sits at a rail, so
neither draws static current. EN is not synchronised to CLK, so the CK pulse around an EN edge
can be a runt. A runt leaves a master half written until its cross-coupled pair resolves it,
and after EN rises the bias is still starting and the logic holds its outputs in reset for two
CLK rises, so nothing the latches take then reaches the output.

## Effect on the clock path

The NAND replaces the inverter that was there, with its pull-down stack twice as wide, so no
stage is added to the CLK path. Both runs below are `signoff sim benches/blocks.toml blk_latch
--corner ss_hot --samples 0` and `signoff sim signoff/latch_drv.toml crossing --corner ss_hot
--samples 0`, 2026-12-24, latch_drv_msb and latch_drv_lsb extracted (C only), clk_drv schematic.

| figure at ss_hot | inverter input (before) | NAND input | change |
|---|---|---|---|
| CLK fall to crossing, worse direction (ps) | 1350.7 | 1354.5 | +3.8 |
| CLK fall to CK fall (ps) | 839.2 | 844.4 | +5.2 |
| CLK rise to CK rise (ps) | 1391.1 | 1387.3 | -3.8 |
| CK against CKB at the fall / rise (ps) | -0.65 / 6.91 | -0.60 / 6.90 | none |
| first against last MSB latch (ps) | 1.6 | 1.5 | none |
| latch errors | 0 | 0 | none |
| crossing row, lowest crossing (%) | 86.92 | 86.92 | none |
| crossing bench delay (ps) | 1387 | 1387 | none |

A NAND with a 4.5 um top device and a 0.5 um EN pull-up gave the same crossing delay (1354.3 ps)
and a slower CK rise (1397.4 ps), so the 6 um stack was kept.

## Standby power

The standby bench (`benches/standby.sp`) runs the whole DAC with its logic from the test fixture:
EN low from the start, CLK at 250 MHz, codes 0 and 255 in turn at the data pins, and the 251 uA
IBIAS source on. Each pin's power is averaged over 60 ns (15 CLK periods) from 40 ns. The VDDA
source also feeds the fixture's IBIAS branch and, through VTERM, the terminations, so the VDDA
pin's current is the source's less those two. The IBIAS pin's own dissipation, V(IBIAS) times
its current, is printed beside the total and not counted in it.

With EN low the bias holds its clamps on and switches its VLO reference branch off. XMPS, a
PMOS switch between VDDA and the VLO drop, has its gate on the clamps' gate, so the drop, XMP0 and
XMCV's 100 kohm to VSS carry no current, and the follower's gate and VLO sit near VSS. The clamps'
250 kohm pull-up carries no current either, because nothing pulls its gate down while EN is low
(3.299994 V at tt against VDDA 3.3 V). The start boost is off, and its detector's output sits at
VDDA with VBN clamped. The IBIAS current flows through XRIN and the VBC clamp into VSS.

Runs of 2026-12-24, `signoff sim signoff/tansy.toml standby --corner C --samples 0`, transistors
with the extracted array and switching core (clk_drv, bias, term and the pin buffers schematic),
the bias of commit f538959:

| corner | VDD pin (uW) | VDDA pin (uW) | VTERM pin (uW) | standby_uw | IBIAS pin (uW) | CK / CKB peak-to-peak (mV) | CK toggles |
|---|---|---|---|---|---|---|---|
| tt | 11.27 | 0.012 | 0.0004 | 11.29 | 35.3 | 0.056 / 0.012 | 0 |
| ss_hot | 9.54 | 0.048 | 0.0007 | 9.59 | 39.8 | 0.122 / 0.024 | 0 |
| ss_cold | 9.52 | 0.030 | 0.0003 | 9.55 | 37.6 | 0.058 / 0.011 | 0 |
| ff_cold | 13.65 | -0.004 | 0.0004 | 13.64 | 31.2 | 0.033 / 0.006 | 0 |
| limit | | | | 50 | | | |

The row is met at every corner, with at least 36 uW of margin. Almost all of what is left is the
VDD pin's pin buffers, which follow CLK and the data pins: with the data pins held the VDD pin fell
from 10.8 to 1.7 uW at tt, and with CLK held too to 0.01 uW (runs at tt with the bias before
XMPS). The ff_cold VDDA figure is a return of 4 nW, within the numerical error of the averaged pin
currents.

Before XMPS the same bench read 69.8 uW at tt (VDD pin 11.3 uW, VDDA pin 58.6 uW), because XMCV
pulled the follower's gate to VSS through 100 kohm while the drop and XMP0 fed it from VDDA (VLB at
1.98 V, about 18 uA). The first-cut bias, with a 25.5 kohm resistor for the drop, read 337, 244
and 461 uW at tt, ss_hot and ff_cold.

## Cost

At tt the deck takes 2354 time points over 100 ns (23.5 points a nanosecond) in 79 s of wall
time for the whole `signoff sim` command, operating point and kit load included, so at most
34 ms a point. ss_hot took 2389 points in 90 s and ff_cold 56 s. The machine carried one or two
other simulations during these runs.

With the bias of commit f538959 the deck took 2354, 2385, 2354 and 2379 points at tt, ss_hot,
ss_cold and ff_cold, in 69, 76, 92 and 86 s of wall time, while other simulations ran on the machine.
