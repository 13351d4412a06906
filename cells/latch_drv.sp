* latch_drv: level-shifting master-slave latch and low-swing switch driver

* D is 0/VDD; GP/GN swing VDDA (high) to VLO (low); both switches move on the CLK fall.
* latch_drv_msb drives the MSB pair (W 12u L 0.45u), latch_drv_lsb the LSB pair (W/16).
* Every device is one finger: the extraction writes a device line a finger, and the whole-DAC
* decks pay for each line at every time point. The former ng=2 devices keep their total W.
* Junction areas: the kit's MOS compute them when as/ad are not given (pre_layout).
* The LSB variant differs in its slave load, its pre-driver and its output stage:
*   slave MIM area 1.3 + 5.0 um^2 (the MSB's 1.3 plus the LSB share);
*   pull-down pre-driver n 2u, p 0.7u, for the crossing under that load;
*   output pull-up W scaled with its gate line, switch gate plus 5 fF of wire, so by
*   (0.0625 + 0.05)/(1 + 0.05) = 0.107 of the MSB's;
*   output pull-down set on the crossing bench, because the LSB slave node rises later.

.subckt latch_drv_msb D CK CKB GP GN VDD VDDA VLO VSS

* input inverter
* gm/ID 1.9 at L 0.13 (tt, V_GS 1.2): 429 uA/um n, 165 uA/um p; 2.5x p for equal edges;
* 1.5x the first cut's, for the 8u master gate
XMIN DB D VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XMIP DB D VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1

* master, transparent while CK high; it is also the level shift to VDDA
* The master must write within the CK high phase (1.4 ns at ss_hot) with about 5 fF of drawn
* wiring on M and on MB. The pull-ups are 1.5x the first cut's, so that M rises in time at ss_hot
* (at L 0.75 and 0.9 the latch bench's reference latches missed their level there), and the
* pull-downs 2x, so that the level shift still wins quickly at ss, -40 C, VDD 1.08 V, VDDA 3.6 V
* (setup 722 ps there at 6u, 567 ps at 8u).
* pull-downs at V_GS 1.08 (ss_cold, V_DS 1): 22 uA/um x 8u = 176 uA through the 3u clock device
XMMN1 MB D TM VSS sg13_hv_nmos w=8u l=0.45u ng=1
XMMN2 M DB TM VSS sg13_hv_nmos w=8u l=0.45u ng=1
XMMC TM CK VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
* pull-ups at L 0.6 (ss_cold, V_GS 3.3): ~140 uA/um (94 uA/um at L 0.9, scaled by L) x 0.5u = 70 uA,
* ~84 uA at VDDA 3.6 V, 2.1x below the pull-downs
XMMP1 M MB VDDA VDDA sg13_hv_pmos w=0.5u l=0.6u ng=1
XMMP2 MB M VDDA VDDA sg13_hv_pmos w=0.5u l=0.6u ng=1
* keepers hold the low side while CK is low; 258 uA/um at L 0.9 (tt), 0.3u is far below the write path
XMMK1 M MB VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XMMK2 MB M VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1

* slave, transparent while CK low
* V_GS 3.3 at L 0.45 (tt): 445 uA/um n, 185 uA/um p; the pull-down stack is ~2x the pull-up
XMSN1 S M TS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMSN2 SB MB TS VSS sg13_hv_nmos w=3u l=0.45u ng=1
* the master's clock device size, so that CK and CKB carry equal gate area
XMSC TS CKB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMSP1 S SB VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
XMSP2 SB S VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
XMSK1 S SB VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XMSK2 SB S VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1

* slave dummy load: MIM at 1.5 fF/um^2, the kit's least MIM (1.3 um^2, ~2 fF) on the grid
XCS S VSS cap_cmim w=1.145u l=1.145u
XCSB SB VSS cap_cmim w=1.145u l=1.145u

* pull-down pre-drivers
* The slave node that falls is the fast one, so the pull-ups hang on S and SB directly and
* the pull-downs turn off through these inverters. They turn on only as the other slave node
* rises, so the falling gate starts late and the pair crosses high. n 4.8x p puts the threshold
* low, so the falling gate starts early enough to cross near 87 %, where the switches' common
* source stays flat; equal edges (n 1.6u, p 1u) crossed at 96 %.
XMAN AS S VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=1
XMAP AS S VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1
XMBN ASB SB VSS VSS sg13_hv_nmos w=2.4u l=0.45u ng=1
XMBP ASB SB VDDA VDDA sg13_hv_pmos w=0.5u l=0.45u ng=1

* output stage: both devices PMOS, the pull-down returns to VLO with its gate at VSS
* pull-up: V_GS 3.3 at L 0.45 (tt): 185 uA/um at V_DS 2, 53 uA/um at V_DS 0.3;
* 4u moves ~35 fF of MSB switch gate and line 0.8 V in ~150 ps
XMUP GP S VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XMUN GN SB VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
* pull-down: 0.7 of the pull-up, so that the falling gate, once it starts, meets the rising one
XMDP GP AS VLO VDDA sg13_hv_pmos w=2.8u l=0.45u ng=1
XMDN GN ASB VLO VDDA sg13_hv_pmos w=2.8u l=0.45u ng=1
.ends latch_drv_msb

.subckt latch_drv_lsb D CK CKB GP GN VDD VDDA VLO VSS

* input inverter, master and slave as in latch_drv_msb
XMIN DB D VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
XMIP DB D VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
XMMN1 MB D TM VSS sg13_hv_nmos w=8u l=0.45u ng=1
XMMN2 M DB TM VSS sg13_hv_nmos w=8u l=0.45u ng=1
XMMC TM CK VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMMP1 M MB VDDA VDDA sg13_hv_pmos w=0.5u l=0.6u ng=1
XMMP2 MB M VDDA VDDA sg13_hv_pmos w=0.5u l=0.6u ng=1
XMMK1 M MB VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XMMK2 MB M VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XMSN1 S M TS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMSN2 SB MB TS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMSC TS CKB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMSP1 S SB VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
XMSP2 SB S VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
XMSK1 S SB VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XMSK2 SB S VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1

* slave dummy load, 2.51 um square (6.3 um^2, ~9.5 fF): the MSB's 1.3 um^2 plus the LSB share of
* 5.0 um^2. The share is set in the core's switching deck on the instants at which the currents
* move, with the switching core extracted: at ss_hot a share of 1.0, 3.0 and 8.6 um^2 put the LSB
* currents 51 ps before, 16 ps before and 74 ps after the MSB's (with the MSB's pre-driver).
XCS S VSS cap_cmim w=2.51u l=2.51u
XCSB SB VSS cap_cmim w=2.51u l=2.51u

* pull-down pre-drivers, a little less skewed than the MSB's
* The LSB slave node rises sooner under its lighter load, so n 2.4u against p 0.5u crossed at
* 76 % at ff_cold; n 2u against p 0.7u crosses at 86 % there.
XMAN AS S VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMAP AS S VDDA VDDA sg13_hv_pmos w=0.7u l=0.45u ng=1
XMBN ASB SB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMBP ASB SB VDDA VDDA sg13_hv_pmos w=0.7u l=0.45u ng=1

* output stage
* pull-up: 0.107 x 4u = 0.43u
XMUP GP S VDDA VDDA sg13_hv_pmos w=0.43u l=0.45u ng=1
XMUN GN SB VDDA VDDA sg13_hv_pmos w=0.43u l=0.45u ng=1
* pull-down: 2.3x the pull-up, set on the crossing bench together with the pre-driver above;
* the LSB gates cross at 86.9 to 88.5 % of the swing at the four corners
XMDP GP AS VLO VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XMDN GN ASB VLO VDDA sg13_hv_pmos w=1u l=0.45u ng=1
.ends latch_drv_lsb
