tansy supply rejection at one static code
.include $ROOT/cells/tansy_core.sp

* The command that runs this deck adds the corner's header and netlist, and the parameters
* tm0..tm14 and tl0..tl14 (1 for a line held high), which it takes from the code and the Q2 map.

* supplies, each with a unit AC magnitude that the runs below switch between them
VDDA vdda 0 dc {vdda} ac 1
VDD vdd 0 dc {vdd} ac 0
VSS vss 0 0

* bias current from VDDA, with its source impedance
IBIAS vdda ibias 251u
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

* the code's lines through 50 ohm
* These sources and EN carry no VDD ripple, which in the IP the logic's line buffers would pass
* to the latch inputs; the latches take them as logic levels.
VTM0 tm0_drive 0 {vdd * tm0}
RTM0 tm0_drive tm0 50
VTM1 tm1_drive 0 {vdd * tm1}
RTM1 tm1_drive tm1 50
VTM2 tm2_drive 0 {vdd * tm2}
RTM2 tm2_drive tm2 50
VTM3 tm3_drive 0 {vdd * tm3}
RTM3 tm3_drive tm3 50
VTM4 tm4_drive 0 {vdd * tm4}
RTM4 tm4_drive tm4 50
VTM5 tm5_drive 0 {vdd * tm5}
RTM5 tm5_drive tm5 50
VTM6 tm6_drive 0 {vdd * tm6}
RTM6 tm6_drive tm6 50
VTM7 tm7_drive 0 {vdd * tm7}
RTM7 tm7_drive tm7 50
VTM8 tm8_drive 0 {vdd * tm8}
RTM8 tm8_drive tm8 50
VTM9 tm9_drive 0 {vdd * tm9}
RTM9 tm9_drive tm9 50
VTM10 tm10_drive 0 {vdd * tm10}
RTM10 tm10_drive tm10 50
VTM11 tm11_drive 0 {vdd * tm11}
RTM11 tm11_drive tm11 50
VTM12 tm12_drive 0 {vdd * tm12}
RTM12 tm12_drive tm12 50
VTM13 tm13_drive 0 {vdd * tm13}
RTM13 tm13_drive tm13 50
VTM14 tm14_drive 0 {vdd * tm14}
RTM14 tm14_drive tm14 50
VTL0 tl0_drive 0 {vdd * tl0}
RTL0 tl0_drive tl0 50
VTL1 tl1_drive 0 {vdd * tl1}
RTL1 tl1_drive tl1 50
VTL2 tl2_drive 0 {vdd * tl2}
RTL2 tl2_drive tl2 50
VTL3 tl3_drive 0 {vdd * tl3}
RTL3 tl3_drive tl3 50
VTL4 tl4_drive 0 {vdd * tl4}
RTL4 tl4_drive tl4 50
VTL5 tl5_drive 0 {vdd * tl5}
RTL5 tl5_drive tl5 50
VTL6 tl6_drive 0 {vdd * tl6}
RTL6 tl6_drive tl6 50
VTL7 tl7_drive 0 {vdd * tl7}
RTL7 tl7_drive tl7 50
VTL8 tl8_drive 0 {vdd * tl8}
RTL8 tl8_drive tl8 50
VTL9 tl9_drive 0 {vdd * tl9}
RTL9 tl9_drive tl9 50
VTL10 tl10_drive 0 {vdd * tl10}
RTL10 tl10_drive tl10 50
VTL11 tl11_drive 0 {vdd * tl11}
RTL11 tl11_drive tl11 50
VTL12 tl12_drive 0 {vdd * tl12}
RTL12 tl12_drive tl12 50
VTL13 tl13_drive 0 {vdd * tl13}
RTL13 tl13_drive tl13 50
VTL14 tl14_drive 0 {vdd * tl14}
RTL14 tl14_drive tl14 50

* the analog core
xcore tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14
+ tl0 tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14
+ clk en ibias outp outn vterm vdd vdda vss tansy_core

* latch states
* With CLK low every master is opaque, and the operating point would otherwise find it at its
* metastable balance: start each latch, its output stage and its switch gates at the line's
* level. Set on the latch nodes alone, the nodesets did not hold: Newton failed without gmin
* stepping, and with it every latch fell to one state whatever its line.
.nodeset v(xcore.xlm0.m)={vdda * tm0} v(xcore.xlm0.mb)={vdda * (1 - tm0)} v(xcore.xlm0.s)={vdda * (1 - tm0)} v(xcore.xlm0.sb)={vdda * tm0}
+ v(xcore.xlm0.as)={vdda * tm0} v(xcore.xlm0.asb)={vdda * (1 - tm0)} v(xcore.gpm0)={vdda - 0.8 * (1 - tm0)} v(xcore.gnm0)={vdda - 0.8 * tm0}
.nodeset v(xcore.xlm1.m)={vdda * tm1} v(xcore.xlm1.mb)={vdda * (1 - tm1)} v(xcore.xlm1.s)={vdda * (1 - tm1)} v(xcore.xlm1.sb)={vdda * tm1}
+ v(xcore.xlm1.as)={vdda * tm1} v(xcore.xlm1.asb)={vdda * (1 - tm1)} v(xcore.gpm1)={vdda - 0.8 * (1 - tm1)} v(xcore.gnm1)={vdda - 0.8 * tm1}
.nodeset v(xcore.xlm2.m)={vdda * tm2} v(xcore.xlm2.mb)={vdda * (1 - tm2)} v(xcore.xlm2.s)={vdda * (1 - tm2)} v(xcore.xlm2.sb)={vdda * tm2}
+ v(xcore.xlm2.as)={vdda * tm2} v(xcore.xlm2.asb)={vdda * (1 - tm2)} v(xcore.gpm2)={vdda - 0.8 * (1 - tm2)} v(xcore.gnm2)={vdda - 0.8 * tm2}
.nodeset v(xcore.xlm3.m)={vdda * tm3} v(xcore.xlm3.mb)={vdda * (1 - tm3)} v(xcore.xlm3.s)={vdda * (1 - tm3)} v(xcore.xlm3.sb)={vdda * tm3}
+ v(xcore.xlm3.as)={vdda * tm3} v(xcore.xlm3.asb)={vdda * (1 - tm3)} v(xcore.gpm3)={vdda - 0.8 * (1 - tm3)} v(xcore.gnm3)={vdda - 0.8 * tm3}
.nodeset v(xcore.xlm4.m)={vdda * tm4} v(xcore.xlm4.mb)={vdda * (1 - tm4)} v(xcore.xlm4.s)={vdda * (1 - tm4)} v(xcore.xlm4.sb)={vdda * tm4}
+ v(xcore.xlm4.as)={vdda * tm4} v(xcore.xlm4.asb)={vdda * (1 - tm4)} v(xcore.gpm4)={vdda - 0.8 * (1 - tm4)} v(xcore.gnm4)={vdda - 0.8 * tm4}
.nodeset v(xcore.xlm5.m)={vdda * tm5} v(xcore.xlm5.mb)={vdda * (1 - tm5)} v(xcore.xlm5.s)={vdda * (1 - tm5)} v(xcore.xlm5.sb)={vdda * tm5}
+ v(xcore.xlm5.as)={vdda * tm5} v(xcore.xlm5.asb)={vdda * (1 - tm5)} v(xcore.gpm5)={vdda - 0.8 * (1 - tm5)} v(xcore.gnm5)={vdda - 0.8 * tm5}
.nodeset v(xcore.xlm6.m)={vdda * tm6} v(xcore.xlm6.mb)={vdda * (1 - tm6)} v(xcore.xlm6.s)={vdda * (1 - tm6)} v(xcore.xlm6.sb)={vdda * tm6}
+ v(xcore.xlm6.as)={vdda * tm6} v(xcore.xlm6.asb)={vdda * (1 - tm6)} v(xcore.gpm6)={vdda - 0.8 * (1 - tm6)} v(xcore.gnm6)={vdda - 0.8 * tm6}
.nodeset v(xcore.xlm7.m)={vdda * tm7} v(xcore.xlm7.mb)={vdda * (1 - tm7)} v(xcore.xlm7.s)={vdda * (1 - tm7)} v(xcore.xlm7.sb)={vdda * tm7}
+ v(xcore.xlm7.as)={vdda * tm7} v(xcore.xlm7.asb)={vdda * (1 - tm7)} v(xcore.gpm7)={vdda - 0.8 * (1 - tm7)} v(xcore.gnm7)={vdda - 0.8 * tm7}
.nodeset v(xcore.xlm8.m)={vdda * tm8} v(xcore.xlm8.mb)={vdda * (1 - tm8)} v(xcore.xlm8.s)={vdda * (1 - tm8)} v(xcore.xlm8.sb)={vdda * tm8}
+ v(xcore.xlm8.as)={vdda * tm8} v(xcore.xlm8.asb)={vdda * (1 - tm8)} v(xcore.gpm8)={vdda - 0.8 * (1 - tm8)} v(xcore.gnm8)={vdda - 0.8 * tm8}
.nodeset v(xcore.xlm9.m)={vdda * tm9} v(xcore.xlm9.mb)={vdda * (1 - tm9)} v(xcore.xlm9.s)={vdda * (1 - tm9)} v(xcore.xlm9.sb)={vdda * tm9}
+ v(xcore.xlm9.as)={vdda * tm9} v(xcore.xlm9.asb)={vdda * (1 - tm9)} v(xcore.gpm9)={vdda - 0.8 * (1 - tm9)} v(xcore.gnm9)={vdda - 0.8 * tm9}
.nodeset v(xcore.xlm10.m)={vdda * tm10} v(xcore.xlm10.mb)={vdda * (1 - tm10)} v(xcore.xlm10.s)={vdda * (1 - tm10)} v(xcore.xlm10.sb)={vdda * tm10}
+ v(xcore.xlm10.as)={vdda * tm10} v(xcore.xlm10.asb)={vdda * (1 - tm10)} v(xcore.gpm10)={vdda - 0.8 * (1 - tm10)} v(xcore.gnm10)={vdda - 0.8 * tm10}
.nodeset v(xcore.xlm11.m)={vdda * tm11} v(xcore.xlm11.mb)={vdda * (1 - tm11)} v(xcore.xlm11.s)={vdda * (1 - tm11)} v(xcore.xlm11.sb)={vdda * tm11}
+ v(xcore.xlm11.as)={vdda * tm11} v(xcore.xlm11.asb)={vdda * (1 - tm11)} v(xcore.gpm11)={vdda - 0.8 * (1 - tm11)} v(xcore.gnm11)={vdda - 0.8 * tm11}
.nodeset v(xcore.xlm12.m)={vdda * tm12} v(xcore.xlm12.mb)={vdda * (1 - tm12)} v(xcore.xlm12.s)={vdda * (1 - tm12)} v(xcore.xlm12.sb)={vdda * tm12}
+ v(xcore.xlm12.as)={vdda * tm12} v(xcore.xlm12.asb)={vdda * (1 - tm12)} v(xcore.gpm12)={vdda - 0.8 * (1 - tm12)} v(xcore.gnm12)={vdda - 0.8 * tm12}
.nodeset v(xcore.xlm13.m)={vdda * tm13} v(xcore.xlm13.mb)={vdda * (1 - tm13)} v(xcore.xlm13.s)={vdda * (1 - tm13)} v(xcore.xlm13.sb)={vdda * tm13}
+ v(xcore.xlm13.as)={vdda * tm13} v(xcore.xlm13.asb)={vdda * (1 - tm13)} v(xcore.gpm13)={vdda - 0.8 * (1 - tm13)} v(xcore.gnm13)={vdda - 0.8 * tm13}
.nodeset v(xcore.xlm14.m)={vdda * tm14} v(xcore.xlm14.mb)={vdda * (1 - tm14)} v(xcore.xlm14.s)={vdda * (1 - tm14)} v(xcore.xlm14.sb)={vdda * tm14}
+ v(xcore.xlm14.as)={vdda * tm14} v(xcore.xlm14.asb)={vdda * (1 - tm14)} v(xcore.gpm14)={vdda - 0.8 * (1 - tm14)} v(xcore.gnm14)={vdda - 0.8 * tm14}
.nodeset v(xcore.xll0.m)={vdda * tl0} v(xcore.xll0.mb)={vdda * (1 - tl0)} v(xcore.xll0.s)={vdda * (1 - tl0)} v(xcore.xll0.sb)={vdda * tl0}
+ v(xcore.xll0.as)={vdda * tl0} v(xcore.xll0.asb)={vdda * (1 - tl0)} v(xcore.gpl0)={vdda - 0.8 * (1 - tl0)} v(xcore.gnl0)={vdda - 0.8 * tl0}
.nodeset v(xcore.xll1.m)={vdda * tl1} v(xcore.xll1.mb)={vdda * (1 - tl1)} v(xcore.xll1.s)={vdda * (1 - tl1)} v(xcore.xll1.sb)={vdda * tl1}
+ v(xcore.xll1.as)={vdda * tl1} v(xcore.xll1.asb)={vdda * (1 - tl1)} v(xcore.gpl1)={vdda - 0.8 * (1 - tl1)} v(xcore.gnl1)={vdda - 0.8 * tl1}
.nodeset v(xcore.xll2.m)={vdda * tl2} v(xcore.xll2.mb)={vdda * (1 - tl2)} v(xcore.xll2.s)={vdda * (1 - tl2)} v(xcore.xll2.sb)={vdda * tl2}
+ v(xcore.xll2.as)={vdda * tl2} v(xcore.xll2.asb)={vdda * (1 - tl2)} v(xcore.gpl2)={vdda - 0.8 * (1 - tl2)} v(xcore.gnl2)={vdda - 0.8 * tl2}
.nodeset v(xcore.xll3.m)={vdda * tl3} v(xcore.xll3.mb)={vdda * (1 - tl3)} v(xcore.xll3.s)={vdda * (1 - tl3)} v(xcore.xll3.sb)={vdda * tl3}
+ v(xcore.xll3.as)={vdda * tl3} v(xcore.xll3.asb)={vdda * (1 - tl3)} v(xcore.gpl3)={vdda - 0.8 * (1 - tl3)} v(xcore.gnl3)={vdda - 0.8 * tl3}
.nodeset v(xcore.xll4.m)={vdda * tl4} v(xcore.xll4.mb)={vdda * (1 - tl4)} v(xcore.xll4.s)={vdda * (1 - tl4)} v(xcore.xll4.sb)={vdda * tl4}
+ v(xcore.xll4.as)={vdda * tl4} v(xcore.xll4.asb)={vdda * (1 - tl4)} v(xcore.gpl4)={vdda - 0.8 * (1 - tl4)} v(xcore.gnl4)={vdda - 0.8 * tl4}
.nodeset v(xcore.xll5.m)={vdda * tl5} v(xcore.xll5.mb)={vdda * (1 - tl5)} v(xcore.xll5.s)={vdda * (1 - tl5)} v(xcore.xll5.sb)={vdda * tl5}
+ v(xcore.xll5.as)={vdda * tl5} v(xcore.xll5.asb)={vdda * (1 - tl5)} v(xcore.gpl5)={vdda - 0.8 * (1 - tl5)} v(xcore.gnl5)={vdda - 0.8 * tl5}
.nodeset v(xcore.xll6.m)={vdda * tl6} v(xcore.xll6.mb)={vdda * (1 - tl6)} v(xcore.xll6.s)={vdda * (1 - tl6)} v(xcore.xll6.sb)={vdda * tl6}
+ v(xcore.xll6.as)={vdda * tl6} v(xcore.xll6.asb)={vdda * (1 - tl6)} v(xcore.gpl6)={vdda - 0.8 * (1 - tl6)} v(xcore.gnl6)={vdda - 0.8 * tl6}
.nodeset v(xcore.xll7.m)={vdda * tl7} v(xcore.xll7.mb)={vdda * (1 - tl7)} v(xcore.xll7.s)={vdda * (1 - tl7)} v(xcore.xll7.sb)={vdda * tl7}
+ v(xcore.xll7.as)={vdda * tl7} v(xcore.xll7.asb)={vdda * (1 - tl7)} v(xcore.gpl7)={vdda - 0.8 * (1 - tl7)} v(xcore.gnl7)={vdda - 0.8 * tl7}
.nodeset v(xcore.xll8.m)={vdda * tl8} v(xcore.xll8.mb)={vdda * (1 - tl8)} v(xcore.xll8.s)={vdda * (1 - tl8)} v(xcore.xll8.sb)={vdda * tl8}
+ v(xcore.xll8.as)={vdda * tl8} v(xcore.xll8.asb)={vdda * (1 - tl8)} v(xcore.gpl8)={vdda - 0.8 * (1 - tl8)} v(xcore.gnl8)={vdda - 0.8 * tl8}
.nodeset v(xcore.xll9.m)={vdda * tl9} v(xcore.xll9.mb)={vdda * (1 - tl9)} v(xcore.xll9.s)={vdda * (1 - tl9)} v(xcore.xll9.sb)={vdda * tl9}
+ v(xcore.xll9.as)={vdda * tl9} v(xcore.xll9.asb)={vdda * (1 - tl9)} v(xcore.gpl9)={vdda - 0.8 * (1 - tl9)} v(xcore.gnl9)={vdda - 0.8 * tl9}
.nodeset v(xcore.xll10.m)={vdda * tl10} v(xcore.xll10.mb)={vdda * (1 - tl10)} v(xcore.xll10.s)={vdda * (1 - tl10)} v(xcore.xll10.sb)={vdda * tl10}
+ v(xcore.xll10.as)={vdda * tl10} v(xcore.xll10.asb)={vdda * (1 - tl10)} v(xcore.gpl10)={vdda - 0.8 * (1 - tl10)} v(xcore.gnl10)={vdda - 0.8 * tl10}
.nodeset v(xcore.xll11.m)={vdda * tl11} v(xcore.xll11.mb)={vdda * (1 - tl11)} v(xcore.xll11.s)={vdda * (1 - tl11)} v(xcore.xll11.sb)={vdda * tl11}
+ v(xcore.xll11.as)={vdda * tl11} v(xcore.xll11.asb)={vdda * (1 - tl11)} v(xcore.gpl11)={vdda - 0.8 * (1 - tl11)} v(xcore.gnl11)={vdda - 0.8 * tl11}
.nodeset v(xcore.xll12.m)={vdda * tl12} v(xcore.xll12.mb)={vdda * (1 - tl12)} v(xcore.xll12.s)={vdda * (1 - tl12)} v(xcore.xll12.sb)={vdda * tl12}
+ v(xcore.xll12.as)={vdda * tl12} v(xcore.xll12.asb)={vdda * (1 - tl12)} v(xcore.gpl12)={vdda - 0.8 * (1 - tl12)} v(xcore.gnl12)={vdda - 0.8 * tl12}
.nodeset v(xcore.xll13.m)={vdda * tl13} v(xcore.xll13.mb)={vdda * (1 - tl13)} v(xcore.xll13.s)={vdda * (1 - tl13)} v(xcore.xll13.sb)={vdda * tl13}
+ v(xcore.xll13.as)={vdda * tl13} v(xcore.xll13.asb)={vdda * (1 - tl13)} v(xcore.gpl13)={vdda - 0.8 * (1 - tl13)} v(xcore.gnl13)={vdda - 0.8 * tl13}
.nodeset v(xcore.xll14.m)={vdda * tl14} v(xcore.xll14.mb)={vdda * (1 - tl14)} v(xcore.xll14.s)={vdda * (1 - tl14)} v(xcore.xll14.sb)={vdda * tl14}
+ v(xcore.xll14.as)={vdda * tl14} v(xcore.xll14.asb)={vdda * (1 - tl14)} v(xcore.gpl14)={vdda - 0.8 * (1 - tl14)} v(xcore.gnl14)={vdda - 0.8 * tl14}

* Give Newton room to converge from the nodesets, and step the sources instead of gmin.
* At ss_hot dynamic gmin stepping settled every master at its balance (M = MB = 1.43 V) with
* both switch gates at VDDA; source stepping keeps each latch at its line's level.
.options itl1=500 gminsteps=0

.control
set wr_singlescale
set wr_vecnames

* operating point and the code it holds
op
wrdata op.txt v(vdda) v(vterm) v(outp) v(outn) v(xcore.vlo) v(xcore.vbn)
wrdata gates.txt v(xcore.gpm0) v(xcore.gnm0) v(xcore.gpm1) v(xcore.gnm1) v(xcore.gpm2) v(xcore.gnm2) v(xcore.gpm3) v(xcore.gnm3) v(xcore.gpm4) v(xcore.gnm4) v(xcore.gpm5) v(xcore.gnm5) v(xcore.gpm6) v(xcore.gnm6) v(xcore.gpm7) v(xcore.gnm7) v(xcore.gpm8) v(xcore.gnm8) v(xcore.gpm9) v(xcore.gnm9) v(xcore.gpm10) v(xcore.gnm10) v(xcore.gpm11) v(xcore.gnm11) v(xcore.gpm12) v(xcore.gnm12) v(xcore.gpm13) v(xcore.gnm13) v(xcore.gpm14) v(xcore.gnm14) v(xcore.gpl0) v(xcore.gnl0) v(xcore.gpl1) v(xcore.gnl1) v(xcore.gpl2) v(xcore.gnl2) v(xcore.gpl3) v(xcore.gnl3) v(xcore.gpl4) v(xcore.gnl4) v(xcore.gpl5) v(xcore.gnl5) v(xcore.gpl6) v(xcore.gnl6) v(xcore.gpl7) v(xcore.gnl7) v(xcore.gpl8) v(xcore.gnl8) v(xcore.gpl9) v(xcore.gnl9) v(xcore.gpl10) v(xcore.gnl10) v(xcore.gpl11) v(xcore.gnl11) v(xcore.gpl12) v(xcore.gnl12) v(xcore.gpl13) v(xcore.gnl13) v(xcore.gpl14) v(xcore.gnl14)

* VDDA to the differential output
ac dec 10 1k 1g
let diff = v(outn) - v(outp)
wrdata vdda.txt real(diff) imag(diff)

* VDD to the differential output
alter @vdda[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 1k 1g
let diff = v(outn) - v(outp)
wrdata vdd.txt real(diff) imag(diff)
.endc
.end
