* clk_drv: clock level shift and balanced CK/CKB drive

* CLK is 0/VDD; CK follows CLK at VDDA swing, CKB is its complement; each line drives 30 latches.
* EN (0/VDD) low stops CK low and CKB high while CLK runs.
* Junction areas: the kit's MOS compute them when as/ad are not given (pre_layout).
.subckt clk_drv CLK EN CK CKB VDD VDDA VSS

* clock gate at VDD
* The first input inverter is a NAND with EN, so the gate adds no stage to the CLK path. With EN
* low CLB is held high, XB low, CK low and CKB high: every latch's master is opaque and holds
* its last data, the slave is transparent and passes it to GP/GN, and every node of clk_drv and
* of the latches sits at a rail, so nothing draws static current.
* EN is asynchronous to CLK, so the first CK pulse after EN rises (or the last before it falls)
* can be a runt. That is harmless: a runt only half-writes a master, whose cross-coupled pair
* then resolves it, and after EN rises the bias is still starting and the logic holds its
* outputs in reset for two CLK rises, so whatever the latches take then never reaches the output.
* gm/ID 1.9 at L 0.13 (tt, V_GS 1.2): 429 uA/um n, 165 uA/um p; p 2.5x n, sized for the 24u shifter gates
* The NAND's pull-down is a stack of two: about 200 uA/um at tt (top V_SB 0.2 to 0.3 V), so
* each device is twice the inverter's 3u. CLK sits on the top device, next to CLB, and EN at
* the bottom keeps the stack's middle node discharged while it is high.
XMI1N CLB CLK GS VSS sg13_lv_nmos w=6u l=0.13u ng=4
XMI1E GS EN VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4
XMI1P CLB CLK VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=4
* EN pull-up only holds CLB high in standby; 1u keeps its drain off the CLK path
XMI1Q CLB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMI2N CLT CLB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMI2P CLT CLB VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=4

* level shift to VDDA; XB follows CLK
* pull-downs at V_GS 1.08 (ss_cold, V_DS 2): 25 uA/um x 24u = 600 uA;
* pull-ups at L 0.45 (ss_cold, V_GS 3.3, V_DS 1): 123 uA/um x 1.5u = 185 uA, ~225 uA at VDDA 3.6 V;
* 2.7x the pull-down over the fully-on pull-up at VDD 1.08 V against VDDA 3.6 V, ss, -40 C
XMLN1 X CLT VSS VSS sg13_hv_nmos w=24u l=0.45u ng=12
XMLN2 XB CLB VSS VSS sg13_hv_nmos w=24u l=0.45u ng=12
XMLP1 X XB VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
XMLP2 XB X VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1

* CK through two inverters, CKB through three with a wider first stage, so that both
* arrive together (17 ps apart at tt); a cross-coupled pair pulls the rest of the skew in
* V_GS 3.3 at L 0.45 (tt): 445 uA/um n, 185 uA/um p; p 2.5x n
XMA0N A0 XB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA0P A0 XB VDDA VDDA sg13_hv_pmos w=10u l=0.45u ng=4
XMB0N B0 XB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMB0P B0 XB VDDA VDDA sg13_hv_pmos w=5u l=0.45u ng=2
XMB1N B1 B0 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4
XMB1P B1 B0 VDDA VDDA sg13_hv_pmos w=20u l=0.45u ng=8
* skew correction: A0/B1 held complementary
XMKAN A0 B1 VSS VSS sg13_hv_nmos w=1.6u l=0.45u ng=1
XMKAP A0 B1 VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=2
XMKBN B1 A0 VSS VSS sg13_hv_nmos w=1.6u l=0.45u ng=1
XMKBP B1 A0 VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=2

* line drivers; ~0.33 pF a line (30 latch clock devices, 0.12 pF of wire)
* CKB's pull-down is a quarter wider than CK's, because its path has one stage more on the CLK rise
XMA3N CK A0 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=8
XMA3P CK A0 VDDA VDDA sg13_hv_pmos w=40u l=0.45u ng=16
XMB3N CKB B1 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10
XMB3P CKB B1 VDDA VDDA sg13_hv_pmos w=40u l=0.45u ng=16
.ends clk_drv
