* clk_drv: clock level shift and balanced CK/CKB drive

* CLK is 0/VDD; CK follows CLK at VDDA swing, CKB is its complement; each line drives 30 latches.
* Junction areas: the kit's MOS compute them when as/ad are not given (pre_layout).
.subckt clk_drv CLK CK CKB VDD VDDA VSS

* input buffers at VDD
* gm/ID 1.9 at L 0.13 (tt, V_GS 1.2): 429 uA/um n, 165 uA/um p; p 2.5x n, sized for the 24u shifter gates
XMI1N CLB CLK VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMI1P CLB CLK VDD VDD sg13_lv_pmos w=7.5u l=0.13u ng=4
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
