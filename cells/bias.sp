* Bias, enable and low gate rail

.subckt bias IBIAS EN DREF VBN VBC VLO VDD VDDA VSS
* junction areas are computed by the kit's model (pre_layout, as/ad not given)

* bias input to VBC, 0.5 kohm
XRIN IBIAS VBC VSS rppd w=2u l=3.6u b=0

* cascode bias drop
* 3.18 kohm: VBC - VBN 0.80 V at 251 uA, DREF 1.10 V (tt); centres DREF between its
* V_ov + 0.2 V floor and the cascode's V_DS floor at ss_hot, VDDA 3.0 V, rppd -10 % and +10 %
XR1 VBC VBN VSS rppd w=2u l=24.2u b=0
* VBC decoupling, 2 pF
XCBC VBC VSS cap_cmim w=36.5u l=36.5u

* reference cascode, same as the MSB cell's
* 3.14 uA/um at L 0.45 (tt, V_SB 1.0, V_DS 0.6): V_GS 0.95, V_ov 0.15
XMCR VBN VBC DREF VSS sg13_hv_nmos w=80u l=0.45u ng=4

* shut-down clamp, on unless both EN and VDD are high
* V_GS = VDDA in triode: VBN about 8 mV with 251 uA; wide, so that it also holds VBN below
* the units' threshold with V_GS near 1 V while VDDA rises
XMCL VBN NCL VSS VSS sg13_hv_nmos w=48u l=0.45u ng=8
* pull-up, 250 kohm rhigh: 13 uA at 3.3 V
* The clamp's gate must follow VDDA up from 0 V. A PMOS pull-up waited for V_SG > V_TH, and the
* sources let 35 uA through at VDDA 1.1 V. The resistor's RC on the clamp's gate (about 40 ns)
* sets both the lag behind a 1 us VDDA ramp and the turn-off after EN falls.
XRPU VDDA NCL VSS rhigh w=0.5u l=84.6u b=0
* 17 uA/um at V_GS 1.08, L 0.45 (ss_hot): about 60 uA against the pull-up's 19 uA (rhigh -25 %, VDDA 3.6 V)
XMEN NCL EN NST VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMVD NST VDD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* VLO reference, two units from VBN, and the follower's mirror current, half a unit
* 2.90 uA/um at L 8 (tt, V_SB 0, V_DS 1.0): 15.69 uA a unit
XMNL VLB VBN VSS VSS sg13_hv_nmos w=10.8u l=8u ng=2
XMNM VG1 VBN VSS VSS sg13_hv_nmos w=2.7u l=8u ng=1

* VLO drop, 31.4 uA x 25.5 kohm = 0.80 V
XRLO VDDA VTOP VSS rppd w=1u l=97.8u b=0

* diode below the drop, own well, at the follower's density
* 0.099 uA/um at L 0.45 (tt, V_SB 0, V_DS 0.6): gm/ID 20, V_SG 0.59
XMP0 VLB VLB VTOP VTOP sg13_hv_pmos w=316u l=0.45u ng=25

* follower gate decoupling, 9.6 pF
* The gate node sees about 28 kohm (the drop resistor), so the kicks of VLO through the
* follower's 3 pF of C_GS would take hundreds of ns to leak away; the MIM keeps them to a quarter.
XCLB VLB VDDA cap_cmim w=80u l=80u

* follower's gate to VSS while disabled, so VLO starts low and never above its level
XMCV VLB NCL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* follower bias, 38x mirror from VDDA: 298 uA
* 0.25 uA/um at L 0.45 (tt, V_SB 0, V_DS 0.6): gm/ID 16
XMP3 VG1 VG1 VDDA VDDA sg13_hv_pmos w=31.25u l=0.45u ng=5
XMP1 VLO VG1 VDDA VDDA sg13_hv_pmos w=1187.5u l=0.45u ng=95

* follower that sinks the drivers' charge, own well at VLO
* 0.099 uA/um at L 0.45 (tt, V_SB 0, V_DS 2.0): gm/ID 20, gm 6 mS, V_SG equal to the diode's,
* so VLO = VDDA - 0.80 V; the drivers' 0.40 pC a period (0 and 255 every period, ss_hot)
* raises V_SG by 15 mV at tt and 18 mV at ss_hot (table)
XMP2 VSS VLB VLO VLO sg13_hv_pmos w=3000u l=0.45u ng=240

* VLO decoupling to VDDA, 5 x 9.6 pF: 0.40 pC a period gives 8 mV of ripple
XCLO1 VLO VDDA cap_cmim w=80u l=80u
XCLO2 VLO VDDA cap_cmim w=80u l=80u
XCLO3 VLO VDDA cap_cmim w=80u l=80u
XCLO4 VLO VDDA cap_cmim w=80u l=80u
XCLO5 VLO VDDA cap_cmim w=80u l=80u
.ends bias
