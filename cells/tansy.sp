* tansy: the IP, analog core and logic through d_cosim

* Benches .include cells/tansy_core.sp and this file. The logic is build/rtl/tansy_logic.vvp
* (make logic), named through $ROOT, which signoff replaces with the project's root.
* Junction areas: the kit's MOS in the stdcell buffers compute them when as/ad are not given.
.subckt tansy D0 D1 D2 D3 D4 D5 D6 D7 FMT CLK EN IBIAS OUTP OUTN VTERM VDD VDDA VSS

* bridge timing at the corner, chosen from vdd (1.08 slow, 1.2 typical, 1.32 fast)
* From the routed block (flow bench, doc/runs/flow.md), Liberty corners without derate: the
* logic's clock port (the CLK pin buffer's output at no load) to the latest of the 30 lines at
* the block's edge, each line loaded by its routed wire and one sg13g2_buf_2 input:
*   typ 1.20 V 25 C:   rise 437.7 ps, fall 431.7 ps, transitions (20-80 %) 73.7 / 57.7 ps
*   slow 1.08 V 125 C: rise 693.0 ps, fall 687.6 ps, transitions 114.0 / 94.6 ps
*   fast 1.32 V -40 C: rise 284.4 ps, fall 282.5 ps, transitions 47.5 / 39.3 ps
* The slow figures are at 125 C, so ss_hot (85 C) and ss_cold (-40 C) get a late line.
* Edges: the 20-80 % transition over 0.6 gives the full ramp of the bridge.
* Delay: the mean of rise and fall, less half a ramp (the bridge's mid-point lands at the
* routed arrival) and the 1 ps of the input bridge.
.param logic_rise = {vdd < 1.14 ? 190p : (vdd > 1.26 ? 79p : 123p)}
.param logic_fall = {vdd < 1.14 ? 158p : (vdd > 1.26 ? 66p : 96p)}
.param logic_delay = {vdd < 1.14 ? 602p : (vdd > 1.26 ? 246p : 379p)}

* input pins, one kit gate each
* sg13g2_buf_1: the pins see a real gate (about 2.5 fF) and edge
* sg13g2_buf_8 on CLK: it drives the five clock gates and the synchroniser (about 50 fF), and
* a buf_1 there cost the lines 0.26 ns of setup at slow.
XIBFMT FMT_G FMT VDD VSS sg13g2_buf_1
XIBEN EN_G EN VDD VSS sg13g2_buf_1
XIBCLK CLK_G CLK VDD VSS sg13g2_buf_8
XIBD7 D7_G D7 VDD VSS sg13g2_buf_1
XIBD6 D6_G D6 VDD VSS sg13g2_buf_1
XIBD5 D5_G D5 VDD VSS sg13g2_buf_1
XIBD4 D4_G D4 VDD VSS sg13g2_buf_1
XIBD3 D3_G D3 VDD VSS sg13g2_buf_1
XIBD2 D2_G D2 VDD VSS sg13g2_buf_1
XIBD1 D1_G D1 VDD VSS sg13g2_buf_1
XIBD0 D0_G D0 VDD VSS sg13g2_buf_1

* input bridge: one threshold at vdd/2, the least delay the bridge takes
.param logic_threshold = {vdd / 2}
.model logic_in adc_bridge in_low={logic_threshold} in_high={logic_threshold} rise_delay=1p fall_delay=1p
AIN [FMT_G EN_G CLK_G D7_G D6_G D5_G D4_G D3_G D2_G D1_G D0_G]
+ [FMT_L EN_L CLK_L D7_L D6_L D5_L D4_L D3_L D2_L D1_L D0_L] logic_in

* logic: in_vec = {fmt, en, clk, d[7:0]}, out_vec = {tm[14:0], tl[14:0]}, first node the MSB
.model logic_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tansy_logic.vvp"] delay={logic_delay}
ALOGIC [FMT_L EN_L CLK_L D7_L D6_L D5_L D4_L D3_L D2_L D1_L D0_L]
+ [TM14_L TM13_L TM12_L TM11_L TM10_L TM9_L TM8_L TM7_L TM6_L TM5_L TM4_L TM3_L TM2_L TM1_L TM0_L
+  TL14_L TL13_L TL12_L TL11_L TL10_L TL9_L TL8_L TL7_L TL6_L TL5_L TL4_L TL3_L TL2_L TL1_L TL0_L] logic_sim

* output bridge
* An unknown output (EN high from the start, before the second CLK rise) drives 0, as a
* register may power up; the Icarus reset test covers unknown outputs.
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={logic_rise} t_fall={logic_fall}
AOUT [TM14_L TM13_L TM12_L TM11_L TM10_L TM9_L TM8_L TM7_L TM6_L TM5_L TM4_L TM3_L TM2_L TM1_L TM0_L
+  TL14_L TL13_L TL12_L TL11_L TL10_L TL9_L TL8_L TL7_L TL6_L TL5_L TL4_L TL3_L TL2_L TL1_L TL0_L]
+ [TM14_Q TM13_Q TM12_Q TM11_Q TM10_Q TM9_Q TM8_Q TM7_Q TM6_Q TM5_Q TM4_Q TM3_Q TM2_Q TM1_Q TM0_Q
+  TL14_Q TL13_Q TL12_Q TL11_Q TL10_Q TL9_Q TL8_Q TL7_Q TL6_Q TL5_Q TL4_Q TL3_Q TL2_Q TL1_Q TL0_Q] logic_out

* line drivers to the latches
* sg13g2_buf_2: drives one latch_drv data input and its wire from a register
XOBTM0 TM0 TM0_Q VDD VSS sg13g2_buf_2
XOBTM1 TM1 TM1_Q VDD VSS sg13g2_buf_2
XOBTM2 TM2 TM2_Q VDD VSS sg13g2_buf_2
XOBTM3 TM3 TM3_Q VDD VSS sg13g2_buf_2
XOBTM4 TM4 TM4_Q VDD VSS sg13g2_buf_2
XOBTM5 TM5 TM5_Q VDD VSS sg13g2_buf_2
XOBTM6 TM6 TM6_Q VDD VSS sg13g2_buf_2
XOBTM7 TM7 TM7_Q VDD VSS sg13g2_buf_2
XOBTM8 TM8 TM8_Q VDD VSS sg13g2_buf_2
XOBTM9 TM9 TM9_Q VDD VSS sg13g2_buf_2
XOBTM10 TM10 TM10_Q VDD VSS sg13g2_buf_2
XOBTM11 TM11 TM11_Q VDD VSS sg13g2_buf_2
XOBTM12 TM12 TM12_Q VDD VSS sg13g2_buf_2
XOBTM13 TM13 TM13_Q VDD VSS sg13g2_buf_2
XOBTM14 TM14 TM14_Q VDD VSS sg13g2_buf_2
XOBTL0 TL0 TL0_Q VDD VSS sg13g2_buf_2
XOBTL1 TL1 TL1_Q VDD VSS sg13g2_buf_2
XOBTL2 TL2 TL2_Q VDD VSS sg13g2_buf_2
XOBTL3 TL3 TL3_Q VDD VSS sg13g2_buf_2
XOBTL4 TL4 TL4_Q VDD VSS sg13g2_buf_2
XOBTL5 TL5 TL5_Q VDD VSS sg13g2_buf_2
XOBTL6 TL6 TL6_Q VDD VSS sg13g2_buf_2
XOBTL7 TL7 TL7_Q VDD VSS sg13g2_buf_2
XOBTL8 TL8 TL8_Q VDD VSS sg13g2_buf_2
XOBTL9 TL9 TL9_Q VDD VSS sg13g2_buf_2
XOBTL10 TL10 TL10_Q VDD VSS sg13g2_buf_2
XOBTL11 TL11 TL11_Q VDD VSS sg13g2_buf_2
XOBTL12 TL12 TL12_Q VDD VSS sg13g2_buf_2
XOBTL13 TL13 TL13_Q VDD VSS sg13g2_buf_2
XOBTL14 TL14 TL14_Q VDD VSS sg13g2_buf_2

* analog core
xcore TM0 TM1 TM2 TM3 TM4 TM5 TM6 TM7 TM8 TM9 TM10 TM11 TM12 TM13 TM14
+ TL0 TL1 TL2 TL3 TL4 TL5 TL6 TL7 TL8 TL9 TL10 TL11 TL12 TL13 TL14
+ CLK EN IBIAS OUTP OUTN VTERM VDD VDDA VSS tansy_core
.ends
