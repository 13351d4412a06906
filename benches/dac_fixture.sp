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
* A master is opaque while CLK is low at t = 0, and the operating point otherwise finds it at
* its metastable balance with both switch gates at VDDA. Held there by .ic, every latch starts
* holding code 0, as the logic's outputs do. A .ic is not enough: the operating point
* still lands on the balance, the latches resolve about 10 ns later, and the kick to VBN
* takes about 200 ns to recover, which moved the gain by 0.16 % at ss_hot.
.ic v(xdut.xcore.xlm0.m)=0 v(xdut.xcore.xlm0.mb)={vdda} v(xdut.xcore.xlm0.s)={vdda} v(xdut.xcore.xlm0.sb)=0
.ic v(xdut.xcore.xlm1.m)=0 v(xdut.xcore.xlm1.mb)={vdda} v(xdut.xcore.xlm1.s)={vdda} v(xdut.xcore.xlm1.sb)=0
.ic v(xdut.xcore.xlm2.m)=0 v(xdut.xcore.xlm2.mb)={vdda} v(xdut.xcore.xlm2.s)={vdda} v(xdut.xcore.xlm2.sb)=0
.ic v(xdut.xcore.xlm3.m)=0 v(xdut.xcore.xlm3.mb)={vdda} v(xdut.xcore.xlm3.s)={vdda} v(xdut.xcore.xlm3.sb)=0
.ic v(xdut.xcore.xlm4.m)=0 v(xdut.xcore.xlm4.mb)={vdda} v(xdut.xcore.xlm4.s)={vdda} v(xdut.xcore.xlm4.sb)=0
.ic v(xdut.xcore.xlm5.m)=0 v(xdut.xcore.xlm5.mb)={vdda} v(xdut.xcore.xlm5.s)={vdda} v(xdut.xcore.xlm5.sb)=0
.ic v(xdut.xcore.xlm6.m)=0 v(xdut.xcore.xlm6.mb)={vdda} v(xdut.xcore.xlm6.s)={vdda} v(xdut.xcore.xlm6.sb)=0
.ic v(xdut.xcore.xlm7.m)=0 v(xdut.xcore.xlm7.mb)={vdda} v(xdut.xcore.xlm7.s)={vdda} v(xdut.xcore.xlm7.sb)=0
.ic v(xdut.xcore.xlm8.m)=0 v(xdut.xcore.xlm8.mb)={vdda} v(xdut.xcore.xlm8.s)={vdda} v(xdut.xcore.xlm8.sb)=0
.ic v(xdut.xcore.xlm9.m)=0 v(xdut.xcore.xlm9.mb)={vdda} v(xdut.xcore.xlm9.s)={vdda} v(xdut.xcore.xlm9.sb)=0
.ic v(xdut.xcore.xlm10.m)=0 v(xdut.xcore.xlm10.mb)={vdda} v(xdut.xcore.xlm10.s)={vdda} v(xdut.xcore.xlm10.sb)=0
.ic v(xdut.xcore.xlm11.m)=0 v(xdut.xcore.xlm11.mb)={vdda} v(xdut.xcore.xlm11.s)={vdda} v(xdut.xcore.xlm11.sb)=0
.ic v(xdut.xcore.xlm12.m)=0 v(xdut.xcore.xlm12.mb)={vdda} v(xdut.xcore.xlm12.s)={vdda} v(xdut.xcore.xlm12.sb)=0
.ic v(xdut.xcore.xlm13.m)=0 v(xdut.xcore.xlm13.mb)={vdda} v(xdut.xcore.xlm13.s)={vdda} v(xdut.xcore.xlm13.sb)=0
.ic v(xdut.xcore.xlm14.m)=0 v(xdut.xcore.xlm14.mb)={vdda} v(xdut.xcore.xlm14.s)={vdda} v(xdut.xcore.xlm14.sb)=0
.ic v(xdut.xcore.xll0.m)=0 v(xdut.xcore.xll0.mb)={vdda} v(xdut.xcore.xll0.s)={vdda} v(xdut.xcore.xll0.sb)=0
.ic v(xdut.xcore.xll1.m)=0 v(xdut.xcore.xll1.mb)={vdda} v(xdut.xcore.xll1.s)={vdda} v(xdut.xcore.xll1.sb)=0
.ic v(xdut.xcore.xll2.m)=0 v(xdut.xcore.xll2.mb)={vdda} v(xdut.xcore.xll2.s)={vdda} v(xdut.xcore.xll2.sb)=0
.ic v(xdut.xcore.xll3.m)=0 v(xdut.xcore.xll3.mb)={vdda} v(xdut.xcore.xll3.s)={vdda} v(xdut.xcore.xll3.sb)=0
.ic v(xdut.xcore.xll4.m)=0 v(xdut.xcore.xll4.mb)={vdda} v(xdut.xcore.xll4.s)={vdda} v(xdut.xcore.xll4.sb)=0
.ic v(xdut.xcore.xll5.m)=0 v(xdut.xcore.xll5.mb)={vdda} v(xdut.xcore.xll5.s)={vdda} v(xdut.xcore.xll5.sb)=0
.ic v(xdut.xcore.xll6.m)=0 v(xdut.xcore.xll6.mb)={vdda} v(xdut.xcore.xll6.s)={vdda} v(xdut.xcore.xll6.sb)=0
.ic v(xdut.xcore.xll7.m)=0 v(xdut.xcore.xll7.mb)={vdda} v(xdut.xcore.xll7.s)={vdda} v(xdut.xcore.xll7.sb)=0
.ic v(xdut.xcore.xll8.m)=0 v(xdut.xcore.xll8.mb)={vdda} v(xdut.xcore.xll8.s)={vdda} v(xdut.xcore.xll8.sb)=0
.ic v(xdut.xcore.xll9.m)=0 v(xdut.xcore.xll9.mb)={vdda} v(xdut.xcore.xll9.s)={vdda} v(xdut.xcore.xll9.sb)=0
.ic v(xdut.xcore.xll10.m)=0 v(xdut.xcore.xll10.mb)={vdda} v(xdut.xcore.xll10.s)={vdda} v(xdut.xcore.xll10.sb)=0
.ic v(xdut.xcore.xll11.m)=0 v(xdut.xcore.xll11.mb)={vdda} v(xdut.xcore.xll11.s)={vdda} v(xdut.xcore.xll11.sb)=0
.ic v(xdut.xcore.xll12.m)=0 v(xdut.xcore.xll12.mb)={vdda} v(xdut.xcore.xll12.s)={vdda} v(xdut.xcore.xll12.sb)=0
.ic v(xdut.xcore.xll13.m)=0 v(xdut.xcore.xll13.mb)={vdda} v(xdut.xcore.xll13.s)={vdda} v(xdut.xcore.xll13.sb)=0
.ic v(xdut.xcore.xll14.m)=0 v(xdut.xcore.xll14.mb)={vdda} v(xdut.xcore.xll14.s)={vdda} v(xdut.xcore.xll14.sb)=0
