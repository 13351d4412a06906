Model parameters: switching instant of every source in the core
.include $ROOT/cells/tansy_core.sp

* The command that runs this deck adds the corner's header and netlist, the kit's standard
* cells, and the parameter c_load, read from the fixture's output load.

* supplies
VVDDA vdda 0 {vdda}
VVDD vdd 0 {vdd}
VTERM vdda vterm 0

* bias current with its source impedance
IIB vdda ibias 251u
RIB vdda ibias 10meg
CIB vdda ibias 1p

* enable through 50 ohm
VEN en_drive 0 {vdd}
REN en_drive en 50

* clock through 50 ohm, loaded by the IP's kit input buffer; falls at 0.5, 8.5, 16.5 and 24.5 ns
* The period is twice the DAC's, so that a group that moves late has settled before the kick of
* the next CLK rise.
VCLK clk_drive 0 PULSE({vdd} 0 0.45n 100p 100p 3.9n 8n)
RCLK clk_drive clk 50
XIBCLK clk_buffered clk vdd 0 sg13g2_buf_8

* switch lines through 50 ohm, launched 1.3 ns after the CLK rise before their group's fall
* Every source starts off. The 15 MSB sources turn on at the fall at 0.5 ns, the 15 LSB sources
* at 8.5 ns, and they turn off in the same order at 16.5 and 24.5 ns: each group moves alone, so
* its output step gives the instant at which its current moves as well as its gates' crossings.
VTM0 tm0_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM0 tm0_drive tm0 50
VTM1 tm1_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM1 tm1_drive tm1 50
VTM2 tm2_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM2 tm2_drive tm2 50
VTM3 tm3_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM3 tm3_drive tm3 50
VTM4 tm4_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM4 tm4_drive tm4 50
VTM5 tm5_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM5 tm5_drive tm5 50
VTM6 tm6_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM6 tm6_drive tm6 50
VTM7 tm7_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM7 tm7_drive tm7 50
VTM8 tm8_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM8 tm8_drive tm8 50
VTM9 tm9_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM9 tm9_drive tm9 50
VTM10 tm10_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM10 tm10_drive tm10 50
VTM11 tm11_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM11 tm11_drive tm11 50
VTM12 tm12_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM12 tm12_drive tm12 50
VTM13 tm13_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM13 tm13_drive tm13 50
VTM14 tm14_drive 0 PWL(0 {vdd} 13.75n {vdd} 13.85n 0)
RTM14 tm14_drive tm14 50
VTL0 tl0_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL0 tl0_drive tl0 50
VTL1 tl1_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL1 tl1_drive tl1 50
VTL2 tl2_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL2 tl2_drive tl2 50
VTL3 tl3_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL3 tl3_drive tl3 50
VTL4 tl4_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL4 tl4_drive tl4 50
VTL5 tl5_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL5 tl5_drive tl5 50
VTL6 tl6_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL6 tl6_drive tl6 50
VTL7 tl7_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL7 tl7_drive tl7 50
VTL8 tl8_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL8 tl8_drive tl8 50
VTL9 tl9_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL9 tl9_drive tl9 50
VTL10 tl10_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL10 tl10_drive tl10 50
VTL11 tl11_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL11 tl11_drive tl11 50
VTL12 tl12_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL12 tl12_drive tl12 50
VTL13 tl13_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL13 tl13_drive tl13 50
VTL14 tl14_drive 0 PWL(0 0 5.75n 0 5.85n {vdd} 21.75n {vdd} 21.85n 0)
RTL14 tl14_drive tl14 50

* the core with the fixture's loads
XCORE tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14
+ tl0 tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14
+ clk en ibias outp outn vterm vdd vdda 0 tansy_core
COUTP outp 0 {c_load}
COUTN outn 0 {c_load}

* latch and clock states held through the operating point: every source off, masters on
* their lines, CLK high
* A .nodeset is only a first guess, and gmin stepping left some latches at their balance
* point. The slave's tail (ts) floats while CKB is low, and KLU found the matrix singular there,
* as it did at the internal nodes of the array's dummy units, which the 1 Tohm shunts cure.
.ic v(xcore.xlm0.m)={vdda} v(xcore.xlm0.mb)=0 v(xcore.xlm0.s)={vdda} v(xcore.xlm0.sb)=0 v(xcore.xlm0.ts)=0
.ic v(xcore.xlm1.m)={vdda} v(xcore.xlm1.mb)=0 v(xcore.xlm1.s)={vdda} v(xcore.xlm1.sb)=0 v(xcore.xlm1.ts)=0
.ic v(xcore.xlm2.m)={vdda} v(xcore.xlm2.mb)=0 v(xcore.xlm2.s)={vdda} v(xcore.xlm2.sb)=0 v(xcore.xlm2.ts)=0
.ic v(xcore.xlm3.m)={vdda} v(xcore.xlm3.mb)=0 v(xcore.xlm3.s)={vdda} v(xcore.xlm3.sb)=0 v(xcore.xlm3.ts)=0
.ic v(xcore.xlm4.m)={vdda} v(xcore.xlm4.mb)=0 v(xcore.xlm4.s)={vdda} v(xcore.xlm4.sb)=0 v(xcore.xlm4.ts)=0
.ic v(xcore.xlm5.m)={vdda} v(xcore.xlm5.mb)=0 v(xcore.xlm5.s)={vdda} v(xcore.xlm5.sb)=0 v(xcore.xlm5.ts)=0
.ic v(xcore.xlm6.m)={vdda} v(xcore.xlm6.mb)=0 v(xcore.xlm6.s)={vdda} v(xcore.xlm6.sb)=0 v(xcore.xlm6.ts)=0
.ic v(xcore.xlm7.m)={vdda} v(xcore.xlm7.mb)=0 v(xcore.xlm7.s)={vdda} v(xcore.xlm7.sb)=0 v(xcore.xlm7.ts)=0
.ic v(xcore.xlm8.m)={vdda} v(xcore.xlm8.mb)=0 v(xcore.xlm8.s)={vdda} v(xcore.xlm8.sb)=0 v(xcore.xlm8.ts)=0
.ic v(xcore.xlm9.m)={vdda} v(xcore.xlm9.mb)=0 v(xcore.xlm9.s)={vdda} v(xcore.xlm9.sb)=0 v(xcore.xlm9.ts)=0
.ic v(xcore.xlm10.m)={vdda} v(xcore.xlm10.mb)=0 v(xcore.xlm10.s)={vdda} v(xcore.xlm10.sb)=0 v(xcore.xlm10.ts)=0
.ic v(xcore.xlm11.m)={vdda} v(xcore.xlm11.mb)=0 v(xcore.xlm11.s)={vdda} v(xcore.xlm11.sb)=0 v(xcore.xlm11.ts)=0
.ic v(xcore.xlm12.m)={vdda} v(xcore.xlm12.mb)=0 v(xcore.xlm12.s)={vdda} v(xcore.xlm12.sb)=0 v(xcore.xlm12.ts)=0
.ic v(xcore.xlm13.m)={vdda} v(xcore.xlm13.mb)=0 v(xcore.xlm13.s)={vdda} v(xcore.xlm13.sb)=0 v(xcore.xlm13.ts)=0
.ic v(xcore.xlm14.m)={vdda} v(xcore.xlm14.mb)=0 v(xcore.xlm14.s)={vdda} v(xcore.xlm14.sb)=0 v(xcore.xlm14.ts)=0
.ic v(xcore.xll0.m)=0 v(xcore.xll0.mb)={vdda} v(xcore.xll0.s)={vdda} v(xcore.xll0.sb)=0 v(xcore.xll0.ts)=0
.ic v(xcore.xll1.m)=0 v(xcore.xll1.mb)={vdda} v(xcore.xll1.s)={vdda} v(xcore.xll1.sb)=0 v(xcore.xll1.ts)=0
.ic v(xcore.xll2.m)=0 v(xcore.xll2.mb)={vdda} v(xcore.xll2.s)={vdda} v(xcore.xll2.sb)=0 v(xcore.xll2.ts)=0
.ic v(xcore.xll3.m)=0 v(xcore.xll3.mb)={vdda} v(xcore.xll3.s)={vdda} v(xcore.xll3.sb)=0 v(xcore.xll3.ts)=0
.ic v(xcore.xll4.m)=0 v(xcore.xll4.mb)={vdda} v(xcore.xll4.s)={vdda} v(xcore.xll4.sb)=0 v(xcore.xll4.ts)=0
.ic v(xcore.xll5.m)=0 v(xcore.xll5.mb)={vdda} v(xcore.xll5.s)={vdda} v(xcore.xll5.sb)=0 v(xcore.xll5.ts)=0
.ic v(xcore.xll6.m)=0 v(xcore.xll6.mb)={vdda} v(xcore.xll6.s)={vdda} v(xcore.xll6.sb)=0 v(xcore.xll6.ts)=0
.ic v(xcore.xll7.m)=0 v(xcore.xll7.mb)={vdda} v(xcore.xll7.s)={vdda} v(xcore.xll7.sb)=0 v(xcore.xll7.ts)=0
.ic v(xcore.xll8.m)=0 v(xcore.xll8.mb)={vdda} v(xcore.xll8.s)={vdda} v(xcore.xll8.sb)=0 v(xcore.xll8.ts)=0
.ic v(xcore.xll9.m)=0 v(xcore.xll9.mb)={vdda} v(xcore.xll9.s)={vdda} v(xcore.xll9.sb)=0 v(xcore.xll9.ts)=0
.ic v(xcore.xll10.m)=0 v(xcore.xll10.mb)={vdda} v(xcore.xll10.s)={vdda} v(xcore.xll10.sb)=0 v(xcore.xll10.ts)=0
.ic v(xcore.xll11.m)=0 v(xcore.xll11.mb)={vdda} v(xcore.xll11.s)={vdda} v(xcore.xll11.sb)=0 v(xcore.xll11.ts)=0
.ic v(xcore.xll12.m)=0 v(xcore.xll12.mb)={vdda} v(xcore.xll12.s)={vdda} v(xcore.xll12.sb)=0 v(xcore.xll12.ts)=0
.ic v(xcore.xll13.m)=0 v(xcore.xll13.mb)={vdda} v(xcore.xll13.s)={vdda} v(xcore.xll13.sb)=0 v(xcore.xll13.ts)=0
.ic v(xcore.xll14.m)=0 v(xcore.xll14.mb)={vdda} v(xcore.xll14.s)={vdda} v(xcore.xll14.sb)=0 v(xcore.xll14.ts)=0
.ic v(xcore.xclk.clb)=0 v(xcore.xclk.clt)={vdd} v(xcore.xclk.x)=0 v(xcore.xclk.xb)={vdda}
.ic v(xcore.xclk.a0)=0 v(xcore.xclk.b0)=0 v(xcore.xclk.b1)={vdda} v(xcore.ck)={vdda} v(xcore.ckb)=0

* trap reads every switching instant within 2 ps of gear with 1.7 times fewer Newton iterations
.options klu rshunt=1e12 method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(xcore.gpm0) v(xcore.gnm0) v(xcore.gpm1) v(xcore.gnm1) v(xcore.gpm2) v(xcore.gnm2) v(xcore.gpm3) v(xcore.gnm3) v(xcore.gpm4) v(xcore.gnm4) v(xcore.gpm5) v(xcore.gnm5) v(xcore.gpm6) v(xcore.gnm6) v(xcore.gpm7) v(xcore.gnm7) v(xcore.gpm8) v(xcore.gnm8) v(xcore.gpm9) v(xcore.gnm9) v(xcore.gpm10) v(xcore.gnm10) v(xcore.gpm11) v(xcore.gnm11) v(xcore.gpm12) v(xcore.gnm12) v(xcore.gpm13) v(xcore.gnm13) v(xcore.gpm14) v(xcore.gnm14) v(xcore.gpl0) v(xcore.gnl0) v(xcore.gpl1) v(xcore.gnl1) v(xcore.gpl2) v(xcore.gnl2) v(xcore.gpl3) v(xcore.gnl3) v(xcore.gpl4) v(xcore.gnl4) v(xcore.gpl5) v(xcore.gnl5) v(xcore.gpl6) v(xcore.gnl6) v(xcore.gpl7) v(xcore.gnl7) v(xcore.gpl8) v(xcore.gnl8) v(xcore.gpl9) v(xcore.gnl9) v(xcore.gpl10) v(xcore.gnl10) v(xcore.gpl11) v(xcore.gnl11) v(xcore.gpl12) v(xcore.gnl12) v(xcore.gpl13) v(xcore.gnl13) v(xcore.gpl14) v(xcore.gnl14)
tran 10p 29n 0 20p
wrdata gates.txt v(clk) v(outp) v(outn) v(xcore.gpm0) v(xcore.gnm0) v(xcore.gpm1) v(xcore.gnm1) v(xcore.gpm2) v(xcore.gnm2) v(xcore.gpm3) v(xcore.gnm3) v(xcore.gpm4) v(xcore.gnm4) v(xcore.gpm5) v(xcore.gnm5) v(xcore.gpm6) v(xcore.gnm6) v(xcore.gpm7) v(xcore.gnm7) v(xcore.gpm8) v(xcore.gnm8) v(xcore.gpm9) v(xcore.gnm9) v(xcore.gpm10) v(xcore.gnm10) v(xcore.gpm11) v(xcore.gnm11) v(xcore.gpm12) v(xcore.gnm12) v(xcore.gpm13) v(xcore.gnm13) v(xcore.gpm14) v(xcore.gnm14) v(xcore.gpl0) v(xcore.gnl0) v(xcore.gpl1) v(xcore.gnl1) v(xcore.gpl2) v(xcore.gnl2) v(xcore.gpl3) v(xcore.gnl3) v(xcore.gpl4) v(xcore.gnl4) v(xcore.gpl5) v(xcore.gnl5) v(xcore.gpl6) v(xcore.gnl6) v(xcore.gpl7) v(xcore.gnl7) v(xcore.gpl8) v(xcore.gnl8) v(xcore.gpl9) v(xcore.gnl9) v(xcore.gpl10) v(xcore.gnl10) v(xcore.gpl11) v(xcore.gnl11) v(xcore.gpl12) v(xcore.gnl12) v(xcore.gpl13) v(xcore.gnl13) v(xcore.gpl14) v(xcore.gnl14)
.endc
.end
