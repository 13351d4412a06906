# Logic flow: tansy_logic through the stock OpenROAD flow

The logic is placed and routed by the kit's stock OpenROAD flow scripts (platform ihp-sg13g2) from
`flow/config.mk` and the constraints in `flow/tansy_logic.sdc`. The flow bench then reads the
routed block in one OpenROAD session: the flow's own RCX parasitics, every clock path propagated,
the slow, fast and typical Liberty corners. The figures below come from the extracted layout of
the routed block, not from SPICE.

Run 2026-12-24 with `signoff sim signoff/tansy.toml flow --corner tt --samples 0`, OpenROAD 26Q2
and Yosys 0.69 on this machine, with the FMT pin, the five standby clock gates and the
sg13g2_buf_8 CLK pin buffer in place. `make flow-plot` (`python3 benches/flow.py --work build/flow
--plot doc/plots/tansy_logic_layout.png`) was run on the same sources after it and gave the same
figures. The flow takes no SPICE corner, so tt only names the run.

## Constraints

The registers launch on the CLK rise and the latches of latch_drv take the lines on the CLK fall,
half a period later. The SDC holds the lines to the latch timing record, so you need to change
both together. A test (tests/test_flow.py) fails when they differ.

| item | value | source |
|---|---|---|
| clock period | 4.0 ns | 250 MS/s |
| latch setup before the CLK fall | 562 ps | latch timing record, ss_hot, worst of the three cases |
| margin on setup | 300 ps | architecture, timing budget of the switch path (R16) |
| line driver sg13g2_buf_2 into the latch input | 150 ps | slow Liberty at 20 fF (latch input and wire, estimate) |
| lines due before the CLK fall | 1012 ps | the three rows above |
| latch hold after the CLK fall | 919 ps | latch timing record, ss_hot |
| CLK pin buffer sg13g2_buf_8 (source latency) | 119 ps slow, 64 ps fast | Liberty at no load and 75 ps input slew, mean of rise and fall; the driving cell adds its real load |
| D, FMT and EN pin buffers sg13g2_buf_1 (input delay) | 105 ps slow, 54 ps fast | the same |
| derate | 0.95 early, 1.05 late | cells and wires, both corners |

The required time of the lines counts from the CLK fall at the IP's pin (a virtual clock), while
the registers' clock carries the pin buffer as source latency. D, FMT and EN change at the CLK
fall, behind their own pin buffers, so FMT has exactly the input timing of D. A test
(tests/test_flow.py) holds the SDC's ports and driving cells to the d_cosim input vector and the
pin buffers of cells/tansy.sp.

The registers are clocked through five sg13g2_lgcp_1 clock gates, enabled by the reset
synchroniser's output. One gate drives the input register (8 registers, FMT folded into D7), and
four drive the line registers in groups of 8, 7, 8 and 7. CTS builds a tree behind the input
register's gate only. The line registers' gates drive their registers directly, so the clock
path to every line is the CLK pin buffer, one gate and the register.

## Results

| figure | value | row |
|---|---|---|
| violations | 0 | flow_violations |
| setup slack, slow, derated | 0.1413 ns | setup_slow |
| hold slack, slow, derated | 0.2918 ns | hold_slow |
| setup slack, fast, derated | 0.5704 ns | setup_fast |
| hold slack, fast, derated | 0.123 ns | hold_fast |
| logic power, k = 13 tone, typical | 0.882 mW | logic_power (2 mW budget) |
| logic power, EN low, CLK running, tone on D, typical | 55.4 uW | standby_logic (100 uW budget) |

Violations add four counts, each 0 in this run: KLayout DRC of the final GDS with the platform's
full deck (sg13g2_maximal), the detailed router's own DRC report, antenna nets (check_antennas),
and signal nets without wires. The deck runs with its global density rules off. Those rules judge
a whole chip (for example Metal1 at 35 to 60 % of the die): an earlier 124 um block failed 15 of them
without metal fill and 13 with the flow's fill. They are left to chip assembly.

The worst setup path runs from an output register to its line: 0.1413 ns at slow is its slack
after the 1012 ps that the lines must leave before the CLK fall. A single clock gate with a tree
behind it left -0.159 ns there (see the failures document). The worst hold path is the reset
synchroniser's second stage at fast (enable_sync[0] to enable_sync[1]).

Power comes from report_power at the typical corner with the activity of a VCD. The VCD is
recorded from the routed netlist (Icarus with the kit's cell models, no delays) over one 128-period
record of the k = 13 tone, after one period that settles the pipeline. The same run checks every
line against the Q2 order (259 checks, no mismatch). The standby figure comes from a second run of
the routed netlist with EN held low and the tone still on D, which checks that every line stays
low. The block holds 40 registers, 5 clock gates, 51 gates and inverters, 3 clock buffers and 20
buffers from port buffering and timing repair on a 126.82 um square die. Most of the power is the
registers' internal power (0.68 mW). In standby the two synchroniser registers and the gates'
clock inputs draw most of what is left (28 and 20 uW), and the tone on D adds 7 uW in the input
buffers.

The routed layout, from the flow's own picture (`make flow-plot`): the lines leave at the top, the
inputs enter at the bottom.

![routed tansy_logic](../plots/tansy_logic_layout.png)

## Bridge delays

cells/tansy.sp gives the d_cosim bridges the routed block's timing at each corner. The delays
run from the logic's clock port (the CLK pin buffer's output at no load) to the latest of the 30
lines at the block's edge, without derate. Transitions are 20 to 80 %, the worst of the 30 lines.

| corner | CLK to line, rise | CLK to line, fall | transition, rise | transition, fall | logic_delay | logic_rise | logic_fall |
|---|---|---|---|---|---|---|---|
| slow 1.08 V 125 C | 693.0 ps | 687.6 ps | 114.0 ps | 94.6 ps | 602 ps | 190 ps | 158 ps |
| typical 1.20 V 25 C | 437.7 ps | 431.7 ps | 73.7 ps | 57.7 ps | 379 ps | 123 ps | 96 ps |
| fast 1.32 V -40 C | 284.4 ps | 282.5 ps | 47.5 ps | 39.3 ps | 246 ps | 79 ps | 66 ps |

The bridge's ramp is the transition over 0.6. logic_delay is the mean of the rise and fall delays,
less half a ramp and the 1 ps of the input bridge. The slow Liberty is at 125 C, so ss_hot (85 C)
gets lines that are late by a few per cent.

## Cost

| step | wall time |
|---|---|
| the stock flow, synthesis to final report | 66 s |
| KLayout DRC, full deck | 64 s |
| tone and standby runs and the report session | 1 s |
| flow bench in all | 131 s (147 s of CPU) |
| logic bench and reset test | 2 s |

The flow bench was timed with `/usr/bin/time` while the logic bench ran beside it, so the DRC's
64 s (36 s before, alone) includes some sharing of the machine.

## Not run

- LVS of the routed block was not run: the flow's `make lvs` fails as installed.
- The routed netlist was simulated without delays (for activity and function only). No SDF
  simulation was run.
- The line driver's 150 ps rests on an estimated load of 20 fF, not on an extracted wire.
