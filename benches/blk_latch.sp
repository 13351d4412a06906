blk_latch: clk_drv driving 30 switch drivers (latch_drv_msb, latch_drv_lsb), MSB and LSB switch pairs as loads

* Times are taken from the CLK fall at the clk_drv pin (VDD/2). Latch 1 (MSB) and 16 (LSB) are
* measured. Timing probes around the CLK fall at 12.05 ns: setup, data arriving sur/suf before
* it (rising: latches 2-5, falling: 10-13); hold, data changing hdf/hdr after it (falling: 6-9,
* rising: 17-20, LSB loads).
.param sur1=1.5n sur2=1.4n sur3=1.3n sur4=1.2n suf1=1.5n suf2=1.4n suf3=1.3n suf4=1.2n
.param hdf1=2.3n hdf2=2.2n hdf3=2.1n hdf4=2.0n hdr1=2.3n hdr2=2.2n hdr3=2.1n hdr4=2.0n

* supplies, each block on its own meter, ramped up in the first nanosecond from zero
VDDC vddc 0 PWL(0 0 1n {vdd})
VDDAC vddac 0 PWL(0 0 1n {vdda})
VDDL vddl 0 PWL(0 0 1n {vdd})
VDDAL vddal 0 PWL(0 0 1n {vdda})
VDDSW vddsw 0 PWL(0 0 1n {vdda})

* VLO stand-in for the bias block's follower: ideal source, 5 ohm, 50 pF
VLOS vlos 0 PWL(0 0 1n {vdda-0.8})
RLO vlos vlo 5
CLO vlo 0 50p
VMLO1 vlo vlo1 0
VMLO16 vlo vlo16 0

* switch current sinks: 251 uA reference, one MSB
IREF vddsw vbn PWL(0 0 1n 251u)
XMREF vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2

* clock: rises at 2.05 ns, falls at 4.05 ns + 4 ns k
VCLK clks 0 PULSE(0 {vdd} 2n 100p 100p 1.9n 4n)
RCLK clks clk 50

* clock enable, held high with the supply through 50 ohm
VEN ens 0 PWL(0 0 1n {vdd})
REN ens en 50

* data, launched 0.5 ns after each CLK rise; bits 1 0 1 0 0 1 at falls 0..5
VD1 d1s 0 PWL(0 0 2.5n 0 2.6n {vdd} 6.5n {vdd} 6.6n 0 10.5n 0 10.6n {vdd} 14.5n {vdd} 14.6n 0
+ 22.5n 0 22.6n {vdd})
RD1 d1s d1 50
VDA dalls 0 PWL(0 0 2.5n 0 2.6n {vdd} 6.5n {vdd} 6.6n 0 10.5n 0 10.6n {vdd} 14.5n {vdd} 14.6n 0
+ 22.5n 0 22.6n {vdd})
RDA dalls dall 50
* setup probes: the new bit arrives before fall 2 and stays until 0.5 ns after the next rise
VSR1 srs1 0 PWL(0 0 {12.0n-sur1} 0 {12.1n-sur1} {vdd} 14.5n {vdd} 14.6n 0)
RSR1 srs1 sr1 50
VSR2 srs2 0 PWL(0 0 {12.0n-sur2} 0 {12.1n-sur2} {vdd} 14.5n {vdd} 14.6n 0)
RSR2 srs2 sr2 50
VSR3 srs3 0 PWL(0 0 {12.0n-sur3} 0 {12.1n-sur3} {vdd} 14.5n {vdd} 14.6n 0)
RSR3 srs3 sr3 50
VSR4 srs4 0 PWL(0 0 {12.0n-sur4} 0 {12.1n-sur4} {vdd} 14.5n {vdd} 14.6n 0)
RSR4 srs4 sr4 50
VSF1 sfs1 0 PWL(0 {vdd} {12.0n-suf1} {vdd} {12.1n-suf1} 0 14.5n 0 14.6n {vdd})
RSF1 sfs1 sf1 50
VSF2 sfs2 0 PWL(0 {vdd} {12.0n-suf2} {vdd} {12.1n-suf2} 0 14.5n 0 14.6n {vdd})
RSF2 sfs2 sf2 50
VSF3 sfs3 0 PWL(0 {vdd} {12.0n-suf3} {vdd} {12.1n-suf3} 0 14.5n 0 14.6n {vdd})
RSF3 sfs3 sf3 50
VSF4 sfs4 0 PWL(0 {vdd} {12.0n-suf4} {vdd} {12.1n-suf4} 0 14.5n 0 14.6n {vdd})
RSF4 sfs4 sf4 50
* hold probes: the bit launched before fall 2 changes back after it
VHF1 hfs1 0 PWL(0 0 10.5n 0 10.6n {vdd} {12.0n+hdf1} {vdd} {12.1n+hdf1} 0)
RHF1 hfs1 hf1 50
VHF2 hfs2 0 PWL(0 0 10.5n 0 10.6n {vdd} {12.0n+hdf2} {vdd} {12.1n+hdf2} 0)
RHF2 hfs2 hf2 50
VHF3 hfs3 0 PWL(0 0 10.5n 0 10.6n {vdd} {12.0n+hdf3} {vdd} {12.1n+hdf3} 0)
RHF3 hfs3 hf3 50
VHF4 hfs4 0 PWL(0 0 10.5n 0 10.6n {vdd} {12.0n+hdf4} {vdd} {12.1n+hdf4} 0)
RHF4 hfs4 hf4 50
VHR1 hrs1 0 PWL(0 {vdd} 10.5n {vdd} 10.6n 0 {12.0n+hdr1} 0 {12.1n+hdr1} {vdd})
RHR1 hrs1 hr1 50
VHR2 hrs2 0 PWL(0 {vdd} 10.5n {vdd} 10.6n 0 {12.0n+hdr2} 0 {12.1n+hdr2} {vdd})
RHR2 hrs2 hr2 50
VHR3 hrs3 0 PWL(0 {vdd} 10.5n {vdd} 10.6n 0 {12.0n+hdr3} 0 {12.1n+hdr3} {vdd})
RHR3 hrs3 hr3 50
VHR4 hrs4 0 PWL(0 {vdd} 10.5n {vdd} 10.6n 0 {12.0n+hdr4} 0 {12.1n+hdr4} {vdd})
RHR4 hrs4 hr4 50

* clock driver and its lines
* The lines through the column are the drawn straps of each latch. The feed from clk_drv to the
* middle of the column is about 50 um of metal at 0.2 fF/um (estimate).
XCD clk en ck ckb vddc vddac 0 clk_drv
CWCK ck 0 10f
CWCKB ckb 0 10f

* switch pairs as in steer_msb and steer_lsb, each gate line with 5 fF of estimated wire;
* drains at VDDA, sources on a sink
.subckt swmsb gp gn vd vbn vss
XMP vd gp src vss sg13_hv_nmos w=12u l=0.45u ng=2
XMN vd gn src vss sg13_hv_nmos w=12u l=0.45u ng=2
XMS src vbn vss vss sg13_hv_nmos w=10u l=1u ng=2
CWP gp vss 5f
CWN gn vss 5f
.ends swmsb
.subckt swlsb gp gn vd vbn vss
XMP vd gp src vss sg13_hv_nmos w=0.75u l=0.45u ng=1
XMN vd gn src vss sg13_hv_nmos w=0.75u l=0.45u ng=1
XMS src vbn vss vss sg13_hv_nmos w=0.625u l=1u ng=1
CWP gp vss 5f
CWN gn vss 5f
.ends swlsb

* latches 1-15 MSB, 16-30 LSB; 1 and 16 measured, 2-13 and 17-20 the timing probes
XL1 d1 ck ckb gp1 gn1 vddl vddal vlo1 0 latch_drv_msb
XS1 gp1 gn1 vddsw vbn 0 swmsb
XL2 sr1 ck ckb gp2 gn2 vddl vddal vlo 0 latch_drv_msb
XS2 gp2 gn2 vddsw vbn 0 swmsb
XL3 sr2 ck ckb gp3 gn3 vddl vddal vlo 0 latch_drv_msb
XS3 gp3 gn3 vddsw vbn 0 swmsb
XL4 sr3 ck ckb gp4 gn4 vddl vddal vlo 0 latch_drv_msb
XS4 gp4 gn4 vddsw vbn 0 swmsb
XL5 sr4 ck ckb gp5 gn5 vddl vddal vlo 0 latch_drv_msb
XS5 gp5 gn5 vddsw vbn 0 swmsb
XL6 hf1 ck ckb gp6 gn6 vddl vddal vlo 0 latch_drv_msb
XS6 gp6 gn6 vddsw vbn 0 swmsb
XL7 hf2 ck ckb gp7 gn7 vddl vddal vlo 0 latch_drv_msb
XS7 gp7 gn7 vddsw vbn 0 swmsb
XL8 hf3 ck ckb gp8 gn8 vddl vddal vlo 0 latch_drv_msb
XS8 gp8 gn8 vddsw vbn 0 swmsb
XL9 hf4 ck ckb gp9 gn9 vddl vddal vlo 0 latch_drv_msb
XS9 gp9 gn9 vddsw vbn 0 swmsb
XL10 sf1 ck ckb gp10 gn10 vddl vddal vlo 0 latch_drv_msb
XS10 gp10 gn10 vddsw vbn 0 swmsb
XL11 sf2 ck ckb gp11 gn11 vddl vddal vlo 0 latch_drv_msb
XS11 gp11 gn11 vddsw vbn 0 swmsb
XL12 sf3 ck ckb gp12 gn12 vddl vddal vlo 0 latch_drv_msb
XS12 gp12 gn12 vddsw vbn 0 swmsb
XL13 sf4 ck ckb gp13 gn13 vddl vddal vlo 0 latch_drv_msb
XS13 gp13 gn13 vddsw vbn 0 swmsb
XL14 dall ck ckb gp14 gn14 vddl vddal vlo 0 latch_drv_msb
XS14 gp14 gn14 vddsw vbn 0 swmsb
XL15 dall ck ckb gp15 gn15 vddl vddal vlo 0 latch_drv_msb
XS15 gp15 gn15 vddsw vbn 0 swmsb
XL16 d1 ck ckb gp16 gn16 vddl vddal vlo16 0 latch_drv_lsb
XS16 gp16 gn16 vddsw vbn 0 swlsb
XL17 hr1 ck ckb gp17 gn17 vddl vddal vlo 0 latch_drv_lsb
XS17 gp17 gn17 vddsw vbn 0 swlsb
XL18 hr2 ck ckb gp18 gn18 vddl vddal vlo 0 latch_drv_lsb
XS18 gp18 gn18 vddsw vbn 0 swlsb
XL19 hr3 ck ckb gp19 gn19 vddl vddal vlo 0 latch_drv_lsb
XS19 gp19 gn19 vddsw vbn 0 swlsb
XL20 hr4 ck ckb gp20 gn20 vddl vddal vlo 0 latch_drv_lsb
XS20 gp20 gn20 vddsw vbn 0 swlsb
XL21 dall ck ckb gp21 gn21 vddl vddal vlo 0 latch_drv_lsb
XS21 gp21 gn21 vddsw vbn 0 swlsb
XL22 dall ck ckb gp22 gn22 vddl vddal vlo 0 latch_drv_lsb
XS22 gp22 gn22 vddsw vbn 0 swlsb
XL23 dall ck ckb gp23 gn23 vddl vddal vlo 0 latch_drv_lsb
XS23 gp23 gn23 vddsw vbn 0 swlsb
XL24 dall ck ckb gp24 gn24 vddl vddal vlo 0 latch_drv_lsb
XS24 gp24 gn24 vddsw vbn 0 swlsb
XL25 dall ck ckb gp25 gn25 vddl vddal vlo 0 latch_drv_lsb
XS25 gp25 gn25 vddsw vbn 0 swlsb
XL26 dall ck ckb gp26 gn26 vddl vddal vlo 0 latch_drv_lsb
XS26 gp26 gn26 vddsw vbn 0 swlsb
XL27 dall ck ckb gp27 gn27 vddl vddal vlo 0 latch_drv_lsb
XS27 gp27 gn27 vddsw vbn 0 swlsb
XL28 dall ck ckb gp28 gn28 vddl vddal vlo 0 latch_drv_lsb
XS28 gp28 gn28 vddsw vbn 0 swlsb
XL29 dall ck ckb gp29 gn29 vddl vddal vlo 0 latch_drv_lsb
XS29 gp29 gn29 vddsw vbn 0 swlsb
XL30 dall ck ckb gp30 gn30 vddl vddal vlo 0 latch_drv_lsb
XS30 gp30 gn30 vddsw vbn 0 swlsb

.save v(clk) v(ck) v(ckb) v(vddl) v(vddal) v(vlo)
.save v(gp1) v(gn1) v(gp15) v(gn15) v(gp16) v(gn16) v(gp30) v(gn30)
.save v(gp2) v(gn2) v(gp3) v(gn3) v(gp4) v(gn4) v(gp5) v(gn5) v(gp6) v(gn6) v(gp7) v(gn7) v(gp8) v(gn8) v(gp9) v(gn9) v(gp10) v(gn10) v(gp11) v(gn11) v(gp12) v(gn12) v(gp13) v(gn13) v(gp17) v(gn17) v(gp18) v(gn18) v(gp19) v(gn19) v(gp20) v(gn20)
.save i(vddc) i(vddac) i(vddl) i(vddal) i(vmlo1) i(vmlo16)

.control
set num_threads=1
option method=gear reltol=1e-4
* Start from zero with the supplies rather than from an operating point, which 30 extracted
* latches make slow to find at the cold corners; the first CLK falls write every latch.
tran 10p 26n uic

* levels
meas tran vdd_v find v(vddl) at=1.5n
meas tran vdda_v find v(vddal) at=1.5n
let vh = vdd_v/2
let vah = vdda_v/2
* CLK falls 2 and 3
meas tran tclk2 when v(clk)=$&vh fall=1 td=11.5n
meas tran tclk3 when v(clk)=$&vh fall=1 td=15.5n
* settled levels, from 1.2 ns before a fall to 0.6 ns after it
let t0 = tclk2 - 1.2n
let t1 = tclk2 + 0.6n
let t2 = tclk3 - 1.2n
let t3 = tclk3 + 0.6n
meas tran gp_lo avg v(gp1) from=$&t0 to=$&t1
meas tran gp_hi avg v(gp1) from=$&t2 to=$&t3
meas tran g16_lo avg v(gp16) from=$&t0 to=$&t1
meas tran g16_hi avg v(gp16) from=$&t2 to=$&t3
let sw = gp_hi - gp_lo
let sw16 = g16_hi - g16_lo
let v10 = gp_lo + 0.1*sw
let v90 = gp_lo + 0.9*sw

* crossings, MSB latch 1 (fall 2: D 0->1, fall 3: D 1->0)
meas tran tcr2 when v(gp1)=v(gn1) cross=1 td=12n
meas tran tcr3 when v(gp1)=v(gn1) cross=1 td=16n
meas tran vcr2 find v(gp1) when v(gp1)=v(gn1) cross=1 td=12n
meas tran vcr3 find v(gp1) when v(gp1)=v(gn1) cross=1 td=16n
let delay_up_ps = (tcr2 - tclk2)*1e12
let delay_down_ps = (tcr3 - tclk3)*1e12
let cross_up_pct = (vcr2 - gp_lo)/sw*100
let cross_down_pct = (vcr3 - gp_lo)/sw*100

* edges, 10-90 % of the swing
meas tran tgpr trig v(gp1) val=$&v10 rise=1 td=12n targ v(gp1) val=$&v90 rise=1 td=12n
meas tran tgnf trig v(gn1) val=$&v90 fall=1 td=12n targ v(gn1) val=$&v10 fall=1 td=12n
meas tran tgpf trig v(gp1) val=$&v90 fall=1 td=16n targ v(gp1) val=$&v10 fall=1 td=16n
meas tran tgnr trig v(gn1) val=$&v10 rise=1 td=16n targ v(gn1) val=$&v90 rise=1 td=16n
let gp_rise_ps = tgpr*1e12
let gp_fall_ps = tgpf*1e12
let gn_rise_ps = tgnr*1e12
let gn_fall_ps = tgnf*1e12

* skews: last MSB latch on the line, first LSB latch
meas tran tcr15_2 when v(gp15)=v(gn15) cross=1 td=12n
meas tran tcr15_3 when v(gp15)=v(gn15) cross=1 td=16n
meas tran tcr16_2 when v(gp16)=v(gn16) cross=1 td=12n
meas tran tcr16_3 when v(gp16)=v(gn16) cross=1 td=16n
meas tran vcr16_2 find v(gp16) when v(gp16)=v(gn16) cross=1 td=12n
let skew_first_last_ps = max(abs(tcr15_2 - tcr2), abs(tcr15_3 - tcr3))*1e12
let skew_msb_lsb_up_ps = (tcr16_2 - tcr2)*1e12
let skew_msb_lsb_down_ps = (tcr16_3 - tcr3)*1e12
let skew_msb_lsb_ps = max(abs(skew_msb_lsb_up_ps), abs(skew_msb_lsb_down_ps))
meas tran vcr16_3 find v(gp16) when v(gp16)=v(gn16) cross=1 td=16n
let cross_lsb_pct = (vcr16_2 - g16_lo)/sw16*100
let cross_lsb_down_pct = (vcr16_3 - g16_lo)/sw16*100

* clock lines at the CLK fall and the next rise
meas tran tckf when v(ck)=$&vah fall=1 td=11.5n
meas tran tckbr when v(ckb)=$&vah rise=1 td=11.5n
meas tran tclkr when v(clk)=$&vh rise=1 td=13n
meas tran tckr when v(ck)=$&vah rise=1 td=13n
meas tran tckbf when v(ckb)=$&vah fall=1 td=13n
let ck_skew_fall_ps = (tckbr - tckf)*1e12
let ck_skew_rise_ps = (tckbf - tckr)*1e12
let clk_ck_delay_ps = (tckf - tclk2)*1e12
let clk_ck_rise_delay_ps = (tckr - tclkr)*1e12

* power over 4 periods, D toggling at 3 of 4 falls
meas tran i_lat avg i(vddal) from=6.05n to=22.05n
meas tran i_latl avg i(vddl) from=6.05n to=22.05n
meas tran i_clk avg i(vddac) from=6.05n to=22.05n
meas tran i_clkl avg i(vddc) from=6.05n to=22.05n
let latch_power_mw = -(i_lat*vdda_v + i_latl*vdd_v)*1e3
let latch_power_each_uw = latch_power_mw/30*1e3
let clk_power_mw = -(i_clk*vdda_v + i_clkl*vdd_v)*1e3

* charge into VLO over the period after a switching fall
meas tran q2 integ i(vmlo1) from=12.05n to=16.05n
meas tran q3 integ i(vmlo1) from=16.05n to=20.05n
meas tran q16a integ i(vmlo16) from=12.05n to=16.05n
meas tran q16b integ i(vmlo16) from=16.05n to=20.05n
let q_vlo_msb_fc = -(q2 + q3)/2*1e15
let q_vlo_lsb_fc = -(q16a + q16b)/2*1e15

echo "delay_up_ps = $&delay_up_ps"
echo "delay_down_ps = $&delay_down_ps"
echo "cross_up_pct = $&cross_up_pct"
echo "cross_down_pct = $&cross_down_pct"
echo "cross_lsb_pct = $&cross_lsb_pct"
echo "cross_lsb_down_pct = $&cross_lsb_down_pct"
echo "gp_rise_ps = $&gp_rise_ps"
echo "gp_fall_ps = $&gp_fall_ps"
echo "gn_rise_ps = $&gn_rise_ps"
echo "gn_fall_ps = $&gn_fall_ps"
echo "skew_first_last_ps = $&skew_first_last_ps"
echo "skew_msb_lsb_up_ps = $&skew_msb_lsb_up_ps"
echo "skew_msb_lsb_down_ps = $&skew_msb_lsb_down_ps"
echo "skew_msb_lsb_ps = $&skew_msb_lsb_ps"
echo "ck_skew_fall_ps = $&ck_skew_fall_ps"
echo "ck_skew_rise_ps = $&ck_skew_rise_ps"
echo "clk_ck_delay_ps = $&clk_ck_delay_ps"
echo "clk_ck_rise_delay_ps = $&clk_ck_rise_delay_ps"
echo "latch_power_mw = $&latch_power_mw"
echo "latch_power_each_uw = $&latch_power_each_uw"
echo "clk_power_mw = $&clk_power_mw"
echo "q_vlo_msb_fc = $&q_vlo_msb_fc"
echo "q_vlo_lsb_fc = $&q_vlo_lsb_fc"

* probe checks: crossed 50 ps after latch 1, and settled 0.4 ns after it until the next fall;
* the LSB probes against latch 16, whose heavier slave load crosses its gates later by design
let ta = tcr2 + 50p
let tb = tcr2 + 400p
set tb_s = "$&tb"
let thr = 0.5*sw
set ta_s = "$&ta"
set thr_s = "$&thr"
let ta16 = tcr16_2 + 50p
let tb16 = tcr16_2 + 400p
let thr16 = 0.5*sw16
set ta16_s = "$&ta16"
set tb16_s = "$&tb16"
set thr16_s = "$&thr16"

* data check and timing probes on a uniform grid
linearize v(gp1) v(gn1) v(gp15) v(gn15) v(gp16) v(gn16) v(gp30) v(gn30)
+ v(gp2) v(gn2) v(gp3) v(gn3) v(gp4) v(gn4) v(gp5) v(gn5) v(gp6) v(gn6) v(gp7) v(gn7) v(gp8) v(gn8) v(gp9) v(gn9) v(gp10) v(gn10) v(gp11) v(gn11) v(gp12) v(gn12) v(gp13) v(gn13) v(gp17) v(gn17) v(gp18) v(gn18) v(gp19) v(gn19) v(gp20) v(gn20)
let dt = time[1] - time[0]
let ia = floor($ta_s/dt + 0.5)
let ia2 = floor($tb_s/dt + 0.5)
let ib = floor(15.95n/dt + 0.5)
let thr = $thr_s
let ja = floor($ta16_s/dt + 0.5)
let ja2 = floor($tb16_s/dt + 0.5)
let thr16 = $thr16_s
compose bits values 1 0 1 0 0 1
let latch_errors = 0
let k = 1
while k < 6
  let ix = floor((4.05n + 4n*k + 1.5n)/dt + 0.5)
  let want = bits[k]
  let got1 = (v(gp1)[ix] - v(gn1)[ix]) gt 0
  let got15 = (v(gp15)[ix] - v(gn15)[ix]) gt 0
  let got16 = (v(gp16)[ix] - v(gn16)[ix]) gt 0
  let got30 = (v(gp30)[ix] - v(gn30)[ix]) gt 0
  let latch_errors = latch_errors + (got1 ne want) + (got15 ne want) + (got16 ne want) + (got30 ne want)
  let k = k + 1
end
* a probe passes when it has crossed within 50 ps of latch 1 and then holds more than half the swing
let sur1_ok = ((v(gp2)[ia] - v(gn2)[ia]) gt 0) * (vecmin((v(gp2)[ia2,ib] - v(gn2)[ia2,ib])) gt thr)
let sur2_ok = ((v(gp3)[ia] - v(gn3)[ia]) gt 0) * (vecmin((v(gp3)[ia2,ib] - v(gn3)[ia2,ib])) gt thr)
let sur3_ok = ((v(gp4)[ia] - v(gn4)[ia]) gt 0) * (vecmin((v(gp4)[ia2,ib] - v(gn4)[ia2,ib])) gt thr)
let sur4_ok = ((v(gp5)[ia] - v(gn5)[ia]) gt 0) * (vecmin((v(gp5)[ia2,ib] - v(gn5)[ia2,ib])) gt thr)
let hdf1_ok = ((v(gp6)[ia] - v(gn6)[ia]) gt 0) * (vecmin((v(gp6)[ia2,ib] - v(gn6)[ia2,ib])) gt thr)
let hdf2_ok = ((v(gp7)[ia] - v(gn7)[ia]) gt 0) * (vecmin((v(gp7)[ia2,ib] - v(gn7)[ia2,ib])) gt thr)
let hdf3_ok = ((v(gp8)[ia] - v(gn8)[ia]) gt 0) * (vecmin((v(gp8)[ia2,ib] - v(gn8)[ia2,ib])) gt thr)
let hdf4_ok = ((v(gp9)[ia] - v(gn9)[ia]) gt 0) * (vecmin((v(gp9)[ia2,ib] - v(gn9)[ia2,ib])) gt thr)
let suf1_ok = ((v(gn10)[ia] - v(gp10)[ia]) gt 0) * (vecmin((v(gn10)[ia2,ib] - v(gp10)[ia2,ib])) gt thr)
let suf2_ok = ((v(gn11)[ia] - v(gp11)[ia]) gt 0) * (vecmin((v(gn11)[ia2,ib] - v(gp11)[ia2,ib])) gt thr)
let suf3_ok = ((v(gn12)[ia] - v(gp12)[ia]) gt 0) * (vecmin((v(gn12)[ia2,ib] - v(gp12)[ia2,ib])) gt thr)
let suf4_ok = ((v(gn13)[ia] - v(gp13)[ia]) gt 0) * (vecmin((v(gn13)[ia2,ib] - v(gp13)[ia2,ib])) gt thr)
let hdr1_ok = ((v(gn17)[ja] - v(gp17)[ja]) gt 0) * (vecmin((v(gn17)[ja2,ib] - v(gp17)[ja2,ib])) gt thr16)
let hdr2_ok = ((v(gn18)[ja] - v(gp18)[ja]) gt 0) * (vecmin((v(gn18)[ja2,ib] - v(gp18)[ja2,ib])) gt thr16)
let hdr3_ok = ((v(gn19)[ja] - v(gp19)[ja]) gt 0) * (vecmin((v(gn19)[ja2,ib] - v(gp19)[ja2,ib])) gt thr16)
let hdr4_ok = ((v(gn20)[ja] - v(gp20)[ja]) gt 0) * (vecmin((v(gn20)[ja2,ib] - v(gp20)[ja2,ib])) gt thr16)
echo "latch_errors = $&latch_errors"
echo "sur1_ok = $&sur1_ok"
echo "sur2_ok = $&sur2_ok"
echo "sur3_ok = $&sur3_ok"
echo "sur4_ok = $&sur4_ok"
echo "hdf1_ok = $&hdf1_ok"
echo "hdf2_ok = $&hdf2_ok"
echo "hdf3_ok = $&hdf3_ok"
echo "hdf4_ok = $&hdf4_ok"
echo "suf1_ok = $&suf1_ok"
echo "suf2_ok = $&suf2_ok"
echo "suf3_ok = $&suf3_ok"
echo "suf4_ok = $&suf4_ok"
echo "hdr1_ok = $&hdr1_ok"
echo "hdr2_ok = $&hdr2_ok"
echo "hdr3_ok = $&hdr3_ok"
echo "hdr4_ok = $&hdr4_ok"
.endc
.end
