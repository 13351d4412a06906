tansy output noise at code 128
.include $ROOT/cells/tansy_core.sp

* supplies
VDDA vdda 0 {vdda}
VDD vdd 0 {vdd}
VSS vss 0 0

* bias current from VDDA, with its source impedance
* The source carries the AC magnitude that .noise needs to run at all; it sets only the
* input-referred figure, which is not used.
IBIAS vdda ibias dc 251u ac 1
RIBIAS vdda ibias 10meg
CIBIAS vdda ibias 1p

* terminations return to VDDA through a 0 V source
VTERM vdda vterm 0

* output loads
COUTP outp 0 2p
COUTN outn 0 2p

* static controls through 50 ohm: CLK low, EN high
VCLK clk_drive 0 0
RCLK clk_drive clk 50
VEN en_drive 0 {vdd}
REN en_drive en 50

* code 128: thermometer indices 0 to 7 through the Q2 map drive MSB sources
* 1 2 4 9 10 11 12 14 into OUTP; the other seven and every LSB go to OUTN
VHIGH high 0 {vdd}
VLOW low 0 0
RTM0 low tm0 50
RTM1 high tm1 50
RTM2 high tm2 50
RTM3 low tm3 50
RTM4 high tm4 50
RTM5 low tm5 50
RTM6 low tm6 50
RTM7 low tm7 50
RTM8 low tm8 50
RTM9 high tm9 50
RTM10 high tm10 50
RTM11 high tm11 50
RTM12 high tm12 50
RTM13 low tm13 50
RTM14 high tm14 50
RTL0 low tl0 50
RTL1 low tl1 50
RTL2 low tl2 50
RTL3 low tl3 50
RTL4 low tl4 50
RTL5 low tl5 50
RTL6 low tl6 50
RTL7 low tl7 50
RTL8 low tl8 50
RTL9 low tl9 50
RTL10 low tl10 50
RTL11 low tl11 50
RTL12 low tl12 50
RTL13 low tl13 50
RTL14 low tl14 50

* the analog core
xcore tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14
+ tl0 tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14
+ clk en ibias outp outn vterm vdd vdda vss tansy_core

* latch states
* With CLK low every master is opaque, and the operating point would otherwise find it at its
* metastable balance: start each latch holding its line's level.
.nodeset v(xcore.xlm0.m)=0 v(xcore.xlm0.mb)={vdda} v(xcore.xlm0.s)={vdda} v(xcore.xlm0.sb)=0
.nodeset v(xcore.xlm1.m)={vdda} v(xcore.xlm1.mb)=0 v(xcore.xlm1.s)=0 v(xcore.xlm1.sb)={vdda}
.nodeset v(xcore.xlm2.m)={vdda} v(xcore.xlm2.mb)=0 v(xcore.xlm2.s)=0 v(xcore.xlm2.sb)={vdda}
.nodeset v(xcore.xlm3.m)=0 v(xcore.xlm3.mb)={vdda} v(xcore.xlm3.s)={vdda} v(xcore.xlm3.sb)=0
.nodeset v(xcore.xlm4.m)={vdda} v(xcore.xlm4.mb)=0 v(xcore.xlm4.s)=0 v(xcore.xlm4.sb)={vdda}
.nodeset v(xcore.xlm5.m)=0 v(xcore.xlm5.mb)={vdda} v(xcore.xlm5.s)={vdda} v(xcore.xlm5.sb)=0
.nodeset v(xcore.xlm6.m)=0 v(xcore.xlm6.mb)={vdda} v(xcore.xlm6.s)={vdda} v(xcore.xlm6.sb)=0
.nodeset v(xcore.xlm7.m)=0 v(xcore.xlm7.mb)={vdda} v(xcore.xlm7.s)={vdda} v(xcore.xlm7.sb)=0
.nodeset v(xcore.xlm8.m)=0 v(xcore.xlm8.mb)={vdda} v(xcore.xlm8.s)={vdda} v(xcore.xlm8.sb)=0
.nodeset v(xcore.xlm9.m)={vdda} v(xcore.xlm9.mb)=0 v(xcore.xlm9.s)=0 v(xcore.xlm9.sb)={vdda}
.nodeset v(xcore.xlm10.m)={vdda} v(xcore.xlm10.mb)=0 v(xcore.xlm10.s)=0 v(xcore.xlm10.sb)={vdda}
.nodeset v(xcore.xlm11.m)={vdda} v(xcore.xlm11.mb)=0 v(xcore.xlm11.s)=0 v(xcore.xlm11.sb)={vdda}
.nodeset v(xcore.xlm12.m)={vdda} v(xcore.xlm12.mb)=0 v(xcore.xlm12.s)=0 v(xcore.xlm12.sb)={vdda}
.nodeset v(xcore.xlm13.m)=0 v(xcore.xlm13.mb)={vdda} v(xcore.xlm13.s)={vdda} v(xcore.xlm13.sb)=0
.nodeset v(xcore.xlm14.m)={vdda} v(xcore.xlm14.mb)=0 v(xcore.xlm14.s)=0 v(xcore.xlm14.sb)={vdda}
.nodeset v(xcore.xll0.m)=0 v(xcore.xll0.mb)={vdda} v(xcore.xll0.s)={vdda} v(xcore.xll0.sb)=0
.nodeset v(xcore.xll1.m)=0 v(xcore.xll1.mb)={vdda} v(xcore.xll1.s)={vdda} v(xcore.xll1.sb)=0
.nodeset v(xcore.xll2.m)=0 v(xcore.xll2.mb)={vdda} v(xcore.xll2.s)={vdda} v(xcore.xll2.sb)=0
.nodeset v(xcore.xll3.m)=0 v(xcore.xll3.mb)={vdda} v(xcore.xll3.s)={vdda} v(xcore.xll3.sb)=0
.nodeset v(xcore.xll4.m)=0 v(xcore.xll4.mb)={vdda} v(xcore.xll4.s)={vdda} v(xcore.xll4.sb)=0
.nodeset v(xcore.xll5.m)=0 v(xcore.xll5.mb)={vdda} v(xcore.xll5.s)={vdda} v(xcore.xll5.sb)=0
.nodeset v(xcore.xll6.m)=0 v(xcore.xll6.mb)={vdda} v(xcore.xll6.s)={vdda} v(xcore.xll6.sb)=0
.nodeset v(xcore.xll7.m)=0 v(xcore.xll7.mb)={vdda} v(xcore.xll7.s)={vdda} v(xcore.xll7.sb)=0
.nodeset v(xcore.xll8.m)=0 v(xcore.xll8.mb)={vdda} v(xcore.xll8.s)={vdda} v(xcore.xll8.sb)=0
.nodeset v(xcore.xll9.m)=0 v(xcore.xll9.mb)={vdda} v(xcore.xll9.s)={vdda} v(xcore.xll9.sb)=0
.nodeset v(xcore.xll10.m)=0 v(xcore.xll10.mb)={vdda} v(xcore.xll10.s)={vdda} v(xcore.xll10.sb)=0
.nodeset v(xcore.xll11.m)=0 v(xcore.xll11.mb)={vdda} v(xcore.xll11.s)={vdda} v(xcore.xll11.sb)=0
.nodeset v(xcore.xll12.m)=0 v(xcore.xll12.mb)={vdda} v(xcore.xll12.s)={vdda} v(xcore.xll12.sb)=0
.nodeset v(xcore.xll13.m)=0 v(xcore.xll13.mb)={vdda} v(xcore.xll13.s)={vdda} v(xcore.xll13.sb)=0
.nodeset v(xcore.xll14.m)=0 v(xcore.xll14.mb)={vdda} v(xcore.xll14.s)={vdda} v(xcore.xll14.sb)=0

* Give Newton room to converge from the nodesets, and skip gmin stepping: it drops them and
* leaves every master at its metastable balance, with crowbar current in the output stages.
* Source stepping, the next fallback, keeps them (taken at ss_hot).
.options itl1=500 gminsteps=0

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
* noise as power (V^2/Hz, V^2), so that a negative generator shows
set sqrnoise

* operating point and latch states
op
wrdata op.txt i(vdda) v(vdda) v(vterm) v(outp) v(outn) v(xcore.vlo) v(xcore.vbn) v(xcore.vbc) v(xcore.d15)
wrdata gates.txt v(xcore.gpm0) v(xcore.gnm0) v(xcore.gpm1) v(xcore.gnm1) v(xcore.gpm2) v(xcore.gnm2) v(xcore.gpm3) v(xcore.gnm3) v(xcore.gpm4) v(xcore.gnm4) v(xcore.gpm5) v(xcore.gnm5) v(xcore.gpm6) v(xcore.gnm6) v(xcore.gpm7) v(xcore.gnm7) v(xcore.gpm8) v(xcore.gnm8) v(xcore.gpm9) v(xcore.gnm9) v(xcore.gpm10) v(xcore.gnm10) v(xcore.gpm11) v(xcore.gnm11) v(xcore.gpm12) v(xcore.gnm12) v(xcore.gpm13) v(xcore.gnm13) v(xcore.gpm14) v(xcore.gnm14) v(xcore.gpl0) v(xcore.gnl0) v(xcore.gpl1) v(xcore.gnl1) v(xcore.gpl2) v(xcore.gnl2) v(xcore.gpl3) v(xcore.gnl3) v(xcore.gpl4) v(xcore.gnl4) v(xcore.gpl5) v(xcore.gnl5) v(xcore.gpl6) v(xcore.gnl6) v(xcore.gpl7) v(xcore.gnl7) v(xcore.gpl8) v(xcore.gnl8) v(xcore.gpl9) v(xcore.gnl9) v(xcore.gpl10) v(xcore.gnl10) v(xcore.gpl11) v(xcore.gnl11) v(xcore.gpl12) v(xcore.gnl12) v(xcore.gpl13) v(xcore.gnl13) v(xcore.gpl14) v(xcore.gnl14)

* output density
noise v(outn,outp) ibias dec 20 100k 1g
setplot noise1
wrdata spectrum.txt onoise_spectrum

* every generator over the band
noise v(outn,outp) ibias lin 125 1meg 125meg 1
setplot noise4
write band.raw

* every generator at three frequencies
noise v(outn,outp) ibias dec 1 1meg 100meg 1
setplot noise5
write points.raw
.endc
.end
