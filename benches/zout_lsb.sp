LSB steering cell: code-dependent output impedance at 104 MHz

.param on = 1
.param out_level = {vdda - 0.2}
.options method=gear reltol=1e-4

* supplies
VVDDA vdda 0 {vdda}
VVDD vdd 0 {vdd}

* bias current with its source impedance
IIB vdda ibias 251u
RIB vdda ibias 10meg
CIB vdda ibias 1p

* enable through 50 ohm
VEN en_drive 0 {vdd}
REN en_drive en 50

* the bias block's reference path: input resistor, cascode drop, reference cascode into D15
XRIN ibias vbc 0 rppd w=2u l=3.6u b=0
XMPC vbn vbn vbc vbc sg13_hv_pmos w=400u l=0.9u ng=16
XCBC vbc 0 cap_cmim w=80u l=80u
XMCR vbn vbc dref 0 sg13_hv_nmos w=80u l=0.45u ng=4

* the bias block's shut-down clamps on VBN and VBC, held off by EN and VDD
XMCL vbn ncl 0 0 sg13_hv_nmos w=48u l=0.45u ng=8
XMCB vbc ncl 0 0 sg13_hv_nmos w=24u l=0.45u ng=4
XRPU vdda ncl 0 rhigh w=0.5u l=84.6u b=0
XMEN ncl en nst 0 sg13_hv_nmos w=4u l=0.45u ng=1
XMVD nst vdd 0 0 sg13_hv_nmos w=4u l=0.45u ng=1

* VLO, the bias block's rail, through its follower's 1/gm (6 mS)
VVLO vlo_level 0 {vdda - 0.8}
RVLO vlo_level vlo 170

* D15 reference, 16 units as in the array
XREF0 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF1 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF2 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF3 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF4 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF5 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF6 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF7 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF8 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF9 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF10 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF11 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF12 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF13 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF14 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
XREF15 dref vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1

* the cell's own source, its unit
XSRC0 src vbn 0 0 sg13_hv_nmos w=5.4u l=8u ng=1

* gates held at VDDA and at the bias block's VLO rail through the latch's 50 ohm; the
* other path of each gate is left at 1 Tohm
RGPH vdda gp {50 + (1 - on) * 1e12}
RGPL vlo gp {50 + on * 1e12}
RGNH vdda gn {50 + on * 1e12}
RGNL vlo gn {50 + (1 - on) * 1e12}

* both outputs held at the full-scale level, the least switch V_DS, each through its probe
VZP outp 0 dc {out_level} ac 1
VZN outn 0 dc {out_level} ac 0

XDUT src outp outn gp gn vbc 0 steer_lsb

.control
set num_threads=1

* switch on: current into OUTP
op
let src_v = v(src)
let com_v = v(xdut.com)
let vbc_v = v(vbc)
let vbn_v = v(vbn)
let vlo_v = v(vlo)
let gp_v = v(gp)
let gn_v = v(gn)
let outp_ua = -1e6 * i(vzp)
echo "vbc_v = $&vbc_v"
echo "vbn_v = $&vbn_v"
echo "src_v = $&src_v"
echo "vlo_v = $&vlo_v"
echo "gp_on_v = $&gp_v"
echo "gn_on_v = $&gn_v"
echo "com_on_v = $&com_v"
echo "outp_on_ua = $&outp_ua"

* admittance of OUTP, then of OUTN
ac lin 1 104meg 104meg
let re = real(i(vzp))
let im = imag(i(vzp))
set yp_on_re = "$&re"
set yp_on_im = "$&im"
let z = 1e-3 / abs(i(vzp))
echo "zon_kohm = $&z"
alter @vzp[acmag] = 0
alter @vzn[acmag] = 1
ac lin 1 104meg 104meg
let re = real(i(vzn))
let im = imag(i(vzn))
set yn_off_re = "$&re"
set yn_off_im = "$&im"

* switch off: current into OUTN
alterparam on = 0
reset
op
let outn_ua = -1e6 * i(vzn)
let gp_v = v(gp)
let gn_v = v(gn)
echo "gp_off_v = $&gp_v"
echo "gn_off_v = $&gn_v"
echo "outn_off_ua = $&outn_ua"
ac lin 1 104meg 104meg
let dy_re = ($yp_on_re) - real(i(vzp))
let dy_im = ($yp_on_im) - imag(i(vzp))
let z = 1e-3 / sqrt(dy_re * dy_re + dy_im * dy_im)
echo "zcode_kohm = $&z"
alter @vzp[acmag] = 0
alter @vzn[acmag] = 1
ac lin 1 104meg 104meg
let dy_re = real(i(vzn)) - ($yn_off_re)
let dy_im = imag(i(vzn)) - ($yn_off_im)
let z = 1e-3 / sqrt(dy_re * dy_re + dy_im * dy_im)
echo "zcode_outn_kohm = $&z"
.endc
.end
