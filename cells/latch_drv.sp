* latch_drv: level-shifting master-slave latch and low-swing switch driver

* D is 0/VDD; GP/GN swing VDDA (high) to VLO (low); both switches move on the CLK fall.
* scale sets the output stage to its switch (1 = MSB pair W 12u L 0.45u, 0.0625 = LSB pair).
* Junction areas: the kit's MOS compute them when as/ad are not given (pre_layout).
.subckt latch_drv D CK CKB GP GN VDD VDDA VLO VSS scale=1

* input inverter
* gm/ID 1.9 at L 0.13 (tt, V_GS 1.2): 429 uA/um n, 165 uA/um p; 2.5x p for equal edges
XMIN DB D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP DB D VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1

* master, transparent while CK high; it is also the level shift to VDDA
* pull-downs at V_GS 1.08 (ss_cold, V_DS 1): 22 uA/um x 4u = 88 uA through the 3u clock device;
* pull-ups at L 0.9 (ss_cold, V_GS 3.3): 94 uA/um x 0.5u = 47 uA, ~56 uA at VDDA 3.6 V
XMMN1 MB D TM VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMMN2 M DB TM VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMMC TM CK VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2
XMMP1 M MB VDDA VDDA sg13_hv_pmos w=0.5u l=0.9u ng=1
XMMP2 MB M VDDA VDDA sg13_hv_pmos w=0.5u l=0.9u ng=1
* keepers hold the low side while CK is low; 258 uA/um at L 0.9 (tt), 0.3u is far below the write path
XMMK1 M MB VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XMMK2 MB M VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1

* slave, transparent while CK low
* The clock device has the master's size, so CK and CKB carry equal gate area.
* V_GS 3.3 at L 0.45 (tt): 445 uA/um n, 185 uA/um p; the pull-down stack is ~2x the pull-up
XMSN1 S M TS VSS sg13_hv_nmos w=3u l=0.45u ng=2
XMSN2 SB MB TS VSS sg13_hv_nmos w=3u l=0.45u ng=2
XMSC TS CKB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2
XMSP1 S SB VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u ng=2
XMSP2 SB S VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u ng=2
XMSK1 S SB VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
XMSK2 SB S VSS VSS sg13_hv_nmos w=0.3u l=0.9u ng=1
* dummy loads: MIM at 1.5 fF/um^2, the kit's least square (1.14 um, ~2 fF) at the MSB, ~15 fF at the
* LSB. The LSB's share was set in the core's switching deck, on the instants at which the currents
* move: at ~9 fF (the MSB's pull-up gate) the LSB currents moved up to 44 ps before the MSB's;
* at ~15 fF they move within 15 ps of them at every corner.
.param su=max(scale, 0.0625) aload={1.3 + 8.6*(1 - su)/0.9375}
XCS S VSS cap_cmim w={sqrt(aload)*1u} l={sqrt(aload)*1u}
XCSB SB VSS cap_cmim w={sqrt(aload)*1u} l={sqrt(aload)*1u}

* output stage sizes
* W scales with the gate line (switch gate plus 5 fF of wire, 0.05 of the MSB's), down to 0.3u;
* below that L grows instead.
.param wur={4*(su + 0.05)/1.05} wdr={2*(su + 0.05)/1.05}
.param wu={max(0.3, wur)} lu={0.45*max(1, 0.3/wur)}
.param wd={max(0.3, wdr)} ld={0.45*max(1, 0.3/wdr)}

* pull-down pre-drivers
* The slave node that falls is the fast one, so the pull-ups hang on S and SB directly and
* the pull-downs turn off through these inverters at once. They turn on only after the other
* slave node has risen, so the falling gate starts late and the pair crosses high.
XMAN AS S VSS VSS sg13_hv_nmos w=1.6u l=0.45u ng=1
XMAP AS S VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XMBN ASB SB VSS VSS sg13_hv_nmos w=1.6u l=0.45u ng=1
XMBP ASB SB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1

* output stage: both devices PMOS, the pull-down returns to VLO with its gate at VSS
* pull-up: V_GS 3.3 at L 0.45 (tt): 185 uA/um at V_DS 2, 53 uA/um at V_DS 0.3;
* 4u moves ~35 fF of MSB switch gate and line 0.8 V in ~150 ps
* pull-down: half the pull-up, so the falling gate lags
XMUP GP S VDDA VDDA sg13_hv_pmos w={wu*1u} l={lu*1u} ng=1
XMDP GP AS VLO VDDA sg13_hv_pmos w={wd*1u} l={ld*1u} ng=1
XMUN GN SB VDDA VDDA sg13_hv_pmos w={wu*1u} l={lu*1u} ng=1
XMDN GN ASB VLO VDDA sg13_hv_pmos w={wd*1u} l={ld*1u} ng=1
.ends latch_drv
