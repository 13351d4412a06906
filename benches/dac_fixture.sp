* tansy test fixture

.param ibias = 251u

* supplies
VDDA vdda 0 {vdda}
VDD vdd 0 {vdd}
VSS vss 0 0

* bias current from VDDA, with its source impedance
IBIAS vdda ibias {ibias}
RIBIAS vdda ibias 10meg
CIBIAS vdda ibias 1p

* terminations return to VDDA through a 0 V source that measures the output current
VTERM vdda vterm 0

* output loads
COUTP outp 0 2p
COUTN outn 0 2p

* offset binary: FMT held low through a source impedance, as the stimulus drives D
* A bench that converts two's complement sets VFMT to vdd with alter.
VFMT stim_fmt 0 DC 0
RSRC_FMT stim_fmt fmt 50

* the IP
xdut d0 d1 d2 d3 d4 d5 d6 d7 fmt clk en ibias outp outn vterm vdd vdda vss tansy

* latch states at the operating point
* A master is opaque while CLK is low at t = 0, and the operating point otherwise finds it at its
* metastable balance with both switch gates at VDDA; the latches then resolve about 10 ns later,
* and the kick to VBN takes about 200 ns to recover (0.16 % of gain at ss_hot). A .nodeset is
* only a first guess and still lands on the balance.
* Each master's M is pulled to VSS through 1 kohm that fades to nothing over the first 1 ns, so
* every latch starts holding code 0, as the logic's outputs do, and the slave (transparent while
* CLK is low) follows. 1 kohm because the master's 0.5/0.6 um pull-up would need 3 mA to hold M
* at VDDA against it, so no other state solves the operating point. Like .ic, the hold only sets
* the starting state: it is a bench element, not part of the IP, and from 1 ns on it carries no
* current and adds no conductance (its factor is exactly 0), before the first CLK edge (1.95 ns
* in the standby deck, 19.95 ns in the others). This replaces .ic on the four latch nodes: with
* KLU, the .ic rows left the operating point at ss_cold, mismatch sample 2 (seed 2), unsolved by
* direct, gmin and source stepping, and its 2 us transient fallback repeated 42 times before the
* run stopped; held this way it solved by gmin stepping in 7 s.
BHOLD_xlm0 xdut.xcore.xlm0.m 0 I = v(xdut.xcore.xlm0.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xlm1 xdut.xcore.xlm1.m 0 I = v(xdut.xcore.xlm1.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xlm2 xdut.xcore.xlm2.m 0 I = v(xdut.xcore.xlm2.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xlm3 xdut.xcore.xlm3.m 0 I = v(xdut.xcore.xlm3.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xlm4 xdut.xcore.xlm4.m 0 I = v(xdut.xcore.xlm4.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xlm5 xdut.xcore.xlm5.m 0 I = v(xdut.xcore.xlm5.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xlm6 xdut.xcore.xlm6.m 0 I = v(xdut.xcore.xlm6.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xlm7 xdut.xcore.xlm7.m 0 I = v(xdut.xcore.xlm7.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xlm8 xdut.xcore.xlm8.m 0 I = v(xdut.xcore.xlm8.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xlm9 xdut.xcore.xlm9.m 0 I = v(xdut.xcore.xlm9.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xlm10 xdut.xcore.xlm10.m 0 I = v(xdut.xcore.xlm10.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xlm11 xdut.xcore.xlm11.m 0 I = v(xdut.xcore.xlm11.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xlm12 xdut.xcore.xlm12.m 0 I = v(xdut.xcore.xlm12.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xlm13 xdut.xcore.xlm13.m 0 I = v(xdut.xcore.xlm13.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xlm14 xdut.xcore.xlm14.m 0 I = v(xdut.xcore.xlm14.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll0 xdut.xcore.xll0.m 0 I = v(xdut.xcore.xll0.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll1 xdut.xcore.xll1.m 0 I = v(xdut.xcore.xll1.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll2 xdut.xcore.xll2.m 0 I = v(xdut.xcore.xll2.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll3 xdut.xcore.xll3.m 0 I = v(xdut.xcore.xll3.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll4 xdut.xcore.xll4.m 0 I = v(xdut.xcore.xll4.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll5 xdut.xcore.xll5.m 0 I = v(xdut.xcore.xll5.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll6 xdut.xcore.xll6.m 0 I = v(xdut.xcore.xll6.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll7 xdut.xcore.xll7.m 0 I = v(xdut.xcore.xll7.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll8 xdut.xcore.xll8.m 0 I = v(xdut.xcore.xll8.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll9 xdut.xcore.xll9.m 0 I = v(xdut.xcore.xll9.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll10 xdut.xcore.xll10.m 0 I = v(xdut.xcore.xll10.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll11 xdut.xcore.xll11.m 0 I = v(xdut.xcore.xll11.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll12 xdut.xcore.xll12.m 0 I = v(xdut.xcore.xll12.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll13 xdut.xcore.xll13.m 0 I = v(xdut.xcore.xll13.m) * 1m * (1 - min(time / 1n, 1))
BHOLD_xll14 xdut.xcore.xll14.m 0 I = v(xdut.xcore.xll14.m) * 1m * (1 - min(time / 1n, 1))
