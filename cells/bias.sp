* Bias, enable and low gate rail

.subckt bias IBIAS EN DREF VBN VBC VLO VDD VDDA VSS
* junction areas are computed by the kit's model (pre_layout, as/ad not given)

* bias input to VBC, 0.5 kohm
XRIN IBIAS VBC VSS rppd w=2u l=3.6u b=0

* cascode bias drop, a PMOS diode in its own well
* The drop is a V_SG, so it moves 77 mV (ss_hot) between 251 and 125.5 uA where I x R would
* halve. 0.63 uA/um at L 0.9 (V_DS 1.0): V_SG 0.82 (tt, ss_hot), 0.92 (ss_cold), gm/ID 8 to 11
XMPC VBN VBN VBC VBC sg13_hv_pmos w=400u l=0.9u ng=16
* VBC decoupling, 9.6 pF
* Sized for VDDA rising first: until the clamps' gate reaches their threshold, the IBIAS pin
* charges VBC alone, and the cascodes charge the array's drains from the outputs at the rate VBC
* rises. Every picofarad more also delays the start from EN.
XCBC VBC VSS cap_cmim w=80u l=80u

* reference cascode, same as the MSB cell's
* 3.14 uA/um at L 0.45 (tt, V_SB 1.0, V_DS 0.6): V_GS 0.95, V_ov 0.15
XMCR VBN VBC DREF VSS sg13_hv_nmos w=80u l=0.45u ng=4

* shut-down clamp, on unless both EN and VDD are high
* V_GS = VDDA in triode: VBN about 8 mV with 251 uA; wide, so that it also holds VBN below
* the units' threshold with V_GS near 1 V while VDDA rises
XMCL VBN NCL VSS VSS sg13_hv_nmos w=48u l=0.45u ng=8
* cascode gate clamp, on with the shut-down clamp
* The diode would otherwise hold VBC 0.8 V above the clamped VBN, with every cascode on.
XMCB VBC NCL VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4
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

* VLO drop switch, off with the clamps
* In triode at V_SG = VDDA it drops about 5 mV with the branch's 31.4 uA. Without it the drop and
* XMP0 feed XMCV's 100 kohm while EN is low (about 18 uA from VDDA at tt).
XMPS VSW NCL VDDA VDDA sg13_hv_pmos w=40u l=0.45u ng=4

* VLO drop, a PMOS diode below the switch, own well
* 0.28 uA/um at L 1.5 (V_DS 1.0): V_SG 0.80 (tt, ss_hot, ff_cold), 0.91 (ss_cold), gm/ID 9 to 12,
* and 0.72 to 0.85 at half the bias current
XMPL VTOP VTOP VSW VSW sg13_hv_pmos w=112u l=1.5u ng=8

* diode below the drop, own well, at the follower's density
* 0.099 uA/um at L 0.45 (tt, V_SB 0, V_DS 0.6): gm/ID 20, V_SG 0.59
XMP0 VLB VLB VTOP VTOP sg13_hv_pmos w=316u l=0.45u ng=25

* follower gate decoupling, 9.6 pF
* The two diodes leave the gate node at about 5 kohm, so the kicks of VLO through the
* follower's 3 pF of C_GS leak away in about 60 ns; the MIM keeps them to a quarter.
XCLB VLB VDDA cap_cmim w=80u l=80u

* follower's gate held low while disabled, so VLO never starts above its level
* With XMPS off no current flows, and VLO falls toward VSS while EN is low. The 100 kohm rhigh
* limits the current while EN falls and XMPS turns off.
XMCV VLB NCL NCV VSS sg13_hv_nmos w=1u l=0.45u ng=1
* The resistor sits below the switch: above it, its far end floated on the open switch while EN
* was high, and the whole DAC's transient operating point stopped on a singular matrix there
* with some mismatch draws.
XRCV NCV VSS VSS rhigh w=0.5u l=33.8u b=0

* follower bias, 38x mirror from VDDA: 298 uA
* 0.25 uA/um at L 0.45 (tt, V_SB 0, V_DS 0.6): gm/ID 16
XMP3 VG1 VG1 VDDA VDDA sg13_hv_pmos w=31.25u l=0.45u ng=5
XMP1 VLO VG1 VDDA VDDA sg13_hv_pmos w=1187.5u l=0.45u ng=95

* follower that sinks the drivers' charge, own well at VLO
* 0.099 uA/um at L 0.45 (tt, V_SB 0, V_DS 2.0): gm/ID 20, gm 6 mS, V_SG equal to the diode's,
* so VLO = VDDA - 0.80 V; the drivers' 0.40 pC a period (0 and 255 every period, ss_hot)
* raises V_SG by 15 mV at tt and 18 mV at ss_hot (table)
XMP2 VSS VLB VLO VLO sg13_hv_pmos w=3000u l=0.45u ng=240

* VLO pull-up for the start, a follower from the drop's top
* VLO starts near VSS after EN low, and the 38x mirror alone would take 0.7 us to lift its 48 pF
* at 125.5 uA. The follower lifts it to about VTOP - 0.9 V and is off once VLO is within one V_TH
* of its level (VTOP is VLO's level, less XMPS's drop).
XMLU VDDA VTOP VLO VSS sg13_hv_nmos w=20u l=0.45u ng=2

* VLO decoupling to VDDA, 5 x 9.6 pF: 0.40 pC a period gives 8 mV of ripple
XCLO1 VLO VDDA cap_cmim w=80u l=80u
XCLO2 VLO VDDA cap_cmim w=80u l=80u
XCLO3 VLO VDDA cap_cmim w=80u l=80u
XCLO4 VLO VDDA cap_cmim w=80u l=80u
XCLO5 VLO VDDA cap_cmim w=80u l=80u
* start boost, from EN until VBN nears its level
* The IBIAS pin alone needs about 400 ns at 125.5 uA to lift the 43 pF of VBC and the units'
* gates. The detector trips at about 0.16 uA/um (ss_hot) to 0.41 uA/um (ff_cold), below the unit
* density of 1.45 uA/um at 125.5 uA, so the boost stops 0.1 to 0.2 V below VBN's level before the
* charge left on VBC carries it on.
* detector, unit length, and its pull-up: 1.3 (ss_hot) to 3.3 uA (ff_cold), in standby none
XMDT DET VBN VSS VSS sg13_hv_nmos w=8u l=8u ng=1
XMDP DET VSS VDDA VDDA sg13_hv_pmos w=0.5u l=20u ng=1
* inverter, low while VBN is below the trip point
XMIP BOOSTB DET VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1
XMIN BOOSTB DET VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* boost into VBC, 1 mA (ss_hot) to 2.3 mA (ff_cold), off with the clamps
XMBE NBE NCL VDDA VDDA sg13_hv_pmos w=16u l=0.45u ng=2
XMBS VBC BOOSTB NBE VDDA sg13_hv_pmos w=16u l=0.45u ng=2
.ends bias
