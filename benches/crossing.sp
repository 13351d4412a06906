crossing: GP/GN crossing level of latch_drv_msb and latch_drv_lsb behind clk_drv
.include $ROOT/cells/clk_drv.sp

* XLM (MSB) and XLL (LSB) take D 0, 1, 0 at the CLK falls at 4.05, 8.05 and 12.05 ns, so
* each switches up at the second fall and down at the third. The other 28 latches hold their data
* and load the clock lines as the rest of the column does.

* supplies, ramped up in the first nanosecond from zero
VDDC vddc 0 PWL(0 0 1n {vdd})
VDDAC vddac 0 PWL(0 0 1n {vdda})
VDDL vddl 0 PWL(0 0 1n {vdd})
VDDAL vddal 0 PWL(0 0 1n {vdda})

* VLO stand-in for the bias block's follower: the V_SG of its drop diode at 31.4 uA, copied by
* an ideal buffer through 5 ohm into 50 pF
* The drop is 0.80 V at tt, ss_hot and ff_cold but 0.91 V at ss_cold, so a fixed VDDA - 0.8 V
* would put VLO 0.11 V high at ss_cold.
* The diode's node starts near VDDA, and 31.4 uA alone would take about 10 ns to pull it down to
* its level, so it carries 200 uA until 2 ns.
XMLD vtop vtop vddal vddal sg13_hv_pmos w=112u l=1.5u ng=8
ILD vtop 0 PWL(0 0 1n 200u 2n 200u 2.1n 31.4u)
ELO vlos 0 vtop 0 1
RLO vlos vlo 5
CLO vlo 0 50p

* sinks and cascode bias as in the bias block: 251 uA into the reference, and VBC one V_SG of its
* PMOS diode drop above VBN
* The drop is copied from a diode on VDDA by an ideal buffer, because a diode between VBN and VBC
* would charge its own well on 251 uA and still be rising when the latches switch.
IREF vddal vbn PWL(0 0 1n 251u)
XMBD vdrop vdrop vddal vddal sg13_hv_pmos w=400u l=0.9u ng=16
IBD vdrop 0 PWL(0 0 1n 251u)
EBC vbc vbn vddal vdrop 1
XMREF vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2
XMSM srcm vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2
XMSL srcl vbn 0 0 sg13_hv_nmos w=0.625u l=1u ng=1

* output terminations, 50 ohm to VDDA
RTP outp vddal 50
RTN outn vddal 50

* clock, 4 ns period, through 50 ohm
VCLK clks 0 PULSE(0 {vdd} 2n 100p 100p 1.9n 4n)
RCLK clks clk 50

* clock enable, held high with the supply through 50 ohm
VEN ens 0 PWL(0 0 1n {vdd})
REN ens en 50

* data, launched 0.5 ns after the CLK rises at 6 and 10 ns
VD d1s 0 PWL(0 0 6.5n 0 6.6n {vdd} 10.5n {vdd} 10.6n 0)
RD d1s d1 50
VHOLD dhs 0 PWL(0 0 1n {vdd})
RHOLD dhs dhold 50

* clock driver and its lines
* The lines through the column are the drawn straps of each latch. The feed from clk_drv to the
* middle of the column is about 50 um of metal at 0.2 fF/um (estimate).
XCD clk en ck ckb vddc vddac 0 clk_drv
CWCK ck 0 10f
CWCKB ckb 0 10f

* measured latches, each loaded by its own steering cell; 5 fF of estimated line to each gate
XLM d1 ck ckb gpm gnm vddl vddal vlo 0 latch_drv_msb
XSM srcm outp outn gpm gnm vbc 0 steer_msb
CWPM gpm 0 5f
CWNM gnm 0 5f
XLL d1 ck ckb gpl gnl vddl vddal vlo 0 latch_drv_lsb
XSL srcl outp outn gpl gnl vbc 0 steer_lsb
CWPL gpl 0 5f
CWNL gnl 0 5f

* the rest of the column: 14 MSB and 14 LSB latches holding a 1
XLM2 dhold ck ckb gpm2 gnm2 vddl vddal vlo 0 latch_drv_msb
XLM3 dhold ck ckb gpm3 gnm3 vddl vddal vlo 0 latch_drv_msb
XLM4 dhold ck ckb gpm4 gnm4 vddl vddal vlo 0 latch_drv_msb
XLM5 dhold ck ckb gpm5 gnm5 vddl vddal vlo 0 latch_drv_msb
XLM6 dhold ck ckb gpm6 gnm6 vddl vddal vlo 0 latch_drv_msb
XLM7 dhold ck ckb gpm7 gnm7 vddl vddal vlo 0 latch_drv_msb
XLM8 dhold ck ckb gpm8 gnm8 vddl vddal vlo 0 latch_drv_msb
XLM9 dhold ck ckb gpm9 gnm9 vddl vddal vlo 0 latch_drv_msb
XLM10 dhold ck ckb gpm10 gnm10 vddl vddal vlo 0 latch_drv_msb
XLM11 dhold ck ckb gpm11 gnm11 vddl vddal vlo 0 latch_drv_msb
XLM12 dhold ck ckb gpm12 gnm12 vddl vddal vlo 0 latch_drv_msb
XLM13 dhold ck ckb gpm13 gnm13 vddl vddal vlo 0 latch_drv_msb
XLM14 dhold ck ckb gpm14 gnm14 vddl vddal vlo 0 latch_drv_msb
XLM15 dhold ck ckb gpm15 gnm15 vddl vddal vlo 0 latch_drv_msb
XLL2 dhold ck ckb gpl2 gnl2 vddl vddal vlo 0 latch_drv_lsb
XLL3 dhold ck ckb gpl3 gnl3 vddl vddal vlo 0 latch_drv_lsb
XLL4 dhold ck ckb gpl4 gnl4 vddl vddal vlo 0 latch_drv_lsb
XLL5 dhold ck ckb gpl5 gnl5 vddl vddal vlo 0 latch_drv_lsb
XLL6 dhold ck ckb gpl6 gnl6 vddl vddal vlo 0 latch_drv_lsb
XLL7 dhold ck ckb gpl7 gnl7 vddl vddal vlo 0 latch_drv_lsb
XLL8 dhold ck ckb gpl8 gnl8 vddl vddal vlo 0 latch_drv_lsb
XLL9 dhold ck ckb gpl9 gnl9 vddl vddal vlo 0 latch_drv_lsb
XLL10 dhold ck ckb gpl10 gnl10 vddl vddal vlo 0 latch_drv_lsb
XLL11 dhold ck ckb gpl11 gnl11 vddl vddal vlo 0 latch_drv_lsb
XLL12 dhold ck ckb gpl12 gnl12 vddl vddal vlo 0 latch_drv_lsb
XLL13 dhold ck ckb gpl13 gnl13 vddl vddal vlo 0 latch_drv_lsb
XLL14 dhold ck ckb gpl14 gnl14 vddl vddal vlo 0 latch_drv_lsb
XLL15 dhold ck ckb gpl15 gnl15 vddl vddal vlo 0 latch_drv_lsb

.save v(clk) v(gpm) v(gnm) v(gpl) v(gnl)

.control
set num_threads=1
option method=gear reltol=1e-4
* Start from zero with the supplies rather than from an operating point, which 30 extracted
* latches make slow to find at the cold corners; the first two CLK falls write every latch.
tran 5p 16n uic
set wr_vecnames
set wr_singlescale
wrdata crossing.txt v(clk) v(gpm) v(gnm) v(gpl) v(gnl)
.endc
.end
