Current path: bias, source array, steering cells and terminations

.param ibias = 251u
.param code_msb = 1
.param code_lsb = 1
.param code_cell = 1
.param en_on = 1
.param vdd_on = 1
.param vlo_level = {vdda - 0.8}
.options method=gear reltol=1e-4

* supplies
VVDDA vdda 0 {vdda}
VVDD vdd 0 {vdd * vdd_on}
VMB vdda vdda_bias 0

* bias current with its source impedance
VMI vdda vdda_ibias 0
IIB vdda_ibias ibias {ibias}
RIB vdda_ibias ibias 10meg
CIB vdda_ibias ibias 1p

* enable through 50 ohm
VEN en_drive 0 {vdd * en_on}
REN en_drive en 50

XB ibias en dref vbn vbc vlo vdd vdda_bias 0 bias
XA dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dm8 dm9 dm10 dm11 dm12 dm13 dm14 d15
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 vbn 0 src_array
VMR dref d15 0

* gate drives: high VDDA, low VDDA - 0.8 V, 100 ps edges, 0 <-> 255 every period in the transient
VGPM gpm 0 dc {code_msb * vdda + (1 - code_msb) * vlo_level} pulse({vlo_level} {vdda} 2n 100p 100p 3.9n 8n)
VGNM gnm 0 dc {code_msb * vlo_level + (1 - code_msb) * vdda} pulse({vdda} {vlo_level} 2n 100p 100p 3.9n 8n)
VGPL gpl 0 dc {code_lsb * vdda + (1 - code_lsb) * vlo_level} pulse({vlo_level} {vdda} 2n 100p 100p 3.9n 8n)
VGNL gnl 0 dc {code_lsb * vlo_level + (1 - code_lsb) * vdda} pulse({vdda} {vlo_level} 2n 100p 100p 3.9n 8n)
VGP0 gp0_drive 0 dc {code_cell * vdda + (1 - code_cell) * vlo_level} pulse({vlo_level} {vdda} 2n 100p 100p 3.9n 8n)
VGN0 gn0_drive 0 dc {code_cell * vlo_level + (1 - code_cell) * vdda} pulse({vdda} {vlo_level} 2n 100p 100p 3.9n 8n)
RGP0 gp0_drive gp0 50
RGN0 gn0_drive gn0 50

* MSB cells; cell 0 reaches the outputs through its impedance probes
VMD0 sm0 dm0 0
XSM0 sm0 zp zn gp0 gn0 vbc 0 steer_msb
VMD1 sm1 dm1 0
XSM1 sm1 outp outn gpm1 gnm1 vbc 0 steer_msb
RGPM1 gpm gpm1 50
RGNM1 gnm gnm1 50
VMD2 sm2 dm2 0
XSM2 sm2 outp outn gpm2 gnm2 vbc 0 steer_msb
RGPM2 gpm gpm2 50
RGNM2 gnm gnm2 50
VMD3 sm3 dm3 0
XSM3 sm3 outp outn gpm3 gnm3 vbc 0 steer_msb
RGPM3 gpm gpm3 50
RGNM3 gnm gnm3 50
VMD4 sm4 dm4 0
XSM4 sm4 outp outn gpm4 gnm4 vbc 0 steer_msb
RGPM4 gpm gpm4 50
RGNM4 gnm gnm4 50
VMD5 sm5 dm5 0
XSM5 sm5 outp outn gpm5 gnm5 vbc 0 steer_msb
RGPM5 gpm gpm5 50
RGNM5 gnm gnm5 50
VMD6 sm6 dm6 0
XSM6 sm6 outp outn gpm6 gnm6 vbc 0 steer_msb
RGPM6 gpm gpm6 50
RGNM6 gnm gnm6 50
VMD7 sm7 dm7 0
XSM7 sm7 outp outn gpm7 gnm7 vbc 0 steer_msb
RGPM7 gpm gpm7 50
RGNM7 gnm gnm7 50
VMD8 sm8 dm8 0
XSM8 sm8 outp outn gpm8 gnm8 vbc 0 steer_msb
RGPM8 gpm gpm8 50
RGNM8 gnm gnm8 50
VMD9 sm9 dm9 0
XSM9 sm9 outp outn gpm9 gnm9 vbc 0 steer_msb
RGPM9 gpm gpm9 50
RGNM9 gnm gnm9 50
VMD10 sm10 dm10 0
XSM10 sm10 outp outn gpm10 gnm10 vbc 0 steer_msb
RGPM10 gpm gpm10 50
RGNM10 gnm gnm10 50
VMD11 sm11 dm11 0
XSM11 sm11 outp outn gpm11 gnm11 vbc 0 steer_msb
RGPM11 gpm gpm11 50
RGNM11 gnm gnm11 50
VMD12 sm12 dm12 0
XSM12 sm12 outp outn gpm12 gnm12 vbc 0 steer_msb
RGPM12 gpm gpm12 50
RGNM12 gnm gnm12 50
VMD13 sm13 dm13 0
XSM13 sm13 outp outn gpm13 gnm13 vbc 0 steer_msb
RGPM13 gpm gpm13 50
RGNM13 gnm gnm13 50
VMD14 sm14 dm14 0
XSM14 sm14 outp outn gpm14 gnm14 vbc 0 steer_msb
RGPM14 gpm gpm14 50
RGNM14 gnm gnm14 50

* LSB cells; cell 0 reaches the outputs through its impedance probes
VML0 sl0 dl0 0
XSL0 sl0 zlp zln gpl0 gnl0 vbc 0 steer_lsb
RGPL0 gpl gpl0 50
RGNL0 gnl gnl0 50
VML1 sl1 dl1 0
XSL1 sl1 outp outn gpl1 gnl1 vbc 0 steer_lsb
RGPL1 gpl gpl1 50
RGNL1 gnl gnl1 50
VML2 sl2 dl2 0
XSL2 sl2 outp outn gpl2 gnl2 vbc 0 steer_lsb
RGPL2 gpl gpl2 50
RGNL2 gnl gnl2 50
VML3 sl3 dl3 0
XSL3 sl3 outp outn gpl3 gnl3 vbc 0 steer_lsb
RGPL3 gpl gpl3 50
RGNL3 gnl gnl3 50
VML4 sl4 dl4 0
XSL4 sl4 outp outn gpl4 gnl4 vbc 0 steer_lsb
RGPL4 gpl gpl4 50
RGNL4 gnl gnl4 50
VML5 sl5 dl5 0
XSL5 sl5 outp outn gpl5 gnl5 vbc 0 steer_lsb
RGPL5 gpl gpl5 50
RGNL5 gnl gnl5 50
VML6 sl6 dl6 0
XSL6 sl6 outp outn gpl6 gnl6 vbc 0 steer_lsb
RGPL6 gpl gpl6 50
RGNL6 gnl gnl6 50
VML7 sl7 dl7 0
XSL7 sl7 outp outn gpl7 gnl7 vbc 0 steer_lsb
RGPL7 gpl gpl7 50
RGNL7 gnl gnl7 50
VML8 sl8 dl8 0
XSL8 sl8 outp outn gpl8 gnl8 vbc 0 steer_lsb
RGPL8 gpl gpl8 50
RGNL8 gnl gnl8 50
VML9 sl9 dl9 0
XSL9 sl9 outp outn gpl9 gnl9 vbc 0 steer_lsb
RGPL9 gpl gpl9 50
RGNL9 gnl gnl9 50
VML10 sl10 dl10 0
XSL10 sl10 outp outn gpl10 gnl10 vbc 0 steer_lsb
RGPL10 gpl gpl10 50
RGNL10 gnl gnl10 50
VML11 sl11 dl11 0
XSL11 sl11 outp outn gpl11 gnl11 vbc 0 steer_lsb
RGPL11 gpl gpl11 50
RGNL11 gnl gnl11 50
VML12 sl12 dl12 0
XSL12 sl12 outp outn gpl12 gnl12 vbc 0 steer_lsb
RGPL12 gpl gpl12 50
RGNL12 gnl gnl12 50
VML13 sl13 dl13 0
XSL13 sl13 outp outn gpl13 gnl13 vbc 0 steer_lsb
RGPL13 gpl gpl13 50
RGNL13 gnl gnl13 50
VML14 sl14 dl14 0
XSL14 sl14 outp outn gpl14 gnl14 vbc 0 steer_lsb
RGPL14 gpl gpl14 50
RGNL14 gnl gnl14 50

* impedance probes
VZP zp outp dc 0 ac 0
VZN zn outn dc 0
VZLP zlp outp dc 0 ac 0
VZLN zln outn dc 0

* terminations to VTERM, and the next stage's load
XT tp tn vterm 0 term
VVT vdda vterm 0
VMP tp outp 0
VMN tn outn 0
COP outp 0 2p
CON outn 0 2p

* threshold probes at the unit's and the cascode's size: drain current 0.1 uA x W/L
XPU vth_unit vth_unit 0 0 sg13_hv_nmos w=5.4u l=8u ng=1
IPU vdda vth_unit 67.5n
EPC cas_source 0 dref 0 1
XPC vth_cas vth_cas cas_source 0 sg13_hv_nmos w=5u l=0.45u ng=1
IPC vdda vth_cas 1.111u

* threshold probes at the switches' sizes, sources at the on cells' COM: 0.1 uA x W/L
EPSM sw_msb_source 0 xsm1.com 0 1
XPSM vth_sw_msb vth_sw_msb sw_msb_source 0 sg13_hv_nmos w=12u l=0.45u ng=2
IPSM vdda vth_sw_msb 2.667u
EPSL sw_lsb_source 0 xsl1.com 0 1
XPSL vth_sw_lsb vth_sw_lsb sw_lsb_source 0 sg13_hv_nmos w=0.75u l=0.45u ng=1
IPSL vdda vth_sw_lsb 0.1667u

* charge of the 30 latch outputs into VLO on every switching edge
* The whole DAC puts 0.40 pC a period into VLO with 0 and 255 every period (settle record,
* ss_hot), peaking at 0.69 mA about 0.5 ns after the gates start to move, for 0.6 ns;
* this pulse carries 1.5 times that charge and peak, from each gate edge.
.param q_vlo = 0.6p
IVLO 0 vlo pulse(0 {q_vlo / 0.6n} 6n 200p 400p 300p 4n)

.control
set num_threads=1

* all on
op
let ip255 = i(vmp)
let in255 = i(vmn)
set ip255 = "$&ip255"
set in255 = "$&in255"
let iref = i(vmr)
let ilsb = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let ilsb = ilsb + i(vml$k) / 15
end
let err_max = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let err = 100 * (i(vmd$k) / 16 / ilsb - 1)
  echo "msb{$k}_over16_err_pct = $&err"
  if abs(err) > err_max
    let err_max = abs(err)
  end
end
let lsb_max = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let err = 100 * (i(vml$k) / ilsb - 1)
  if abs(err) > lsb_max
    let lsb_max = abs(err)
  end
end
let vds_min = 10
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let vds = v(xsm{$k}.com) - v(sm$k)
  if vds < vds_min
    let vds_min = vds
  end
  let vds = v(xsl{$k}.com) - v(sl$k)
  if vds < vds_min
    let vds_min = vds
  end
end
let vov_src = v(vbn) - v(vth_unit)
let vov_cas = v(vbc) - v(sm1) - (v(vth_cas) - v(cas_source))
let dref_margin = v(dref) - vov_src - 0.2
let cascode_margin = vds_min - vov_cas - 0.2

* off switch with its gate at the bias's VLO: V_TH - V_GS, the lower of MSB and LSB
let off_msb = v(vth_sw_msb) - v(vlo)
let off_lsb = v(vth_sw_lsb) - v(vlo)
let off_margin = off_msb
if off_lsb lt off_margin
  let off_margin = off_lsb
end
let ref_ua = 1e6 * iref
let lsb_ua = 1e6 * ilsb
let dref_v = v(dref)
let vbc_v = v(vbc)
let vbn_v = v(vbn)
let com_msb_v = v(xsm1.com)
let com_lsb_v = v(xsl1.com)
let src_msb_v = v(sm1)
let vlo_v = v(vlo)
set vlo_dc = "$&vlo_v"
let vlo_drop_v = v(vdda) - v(vlo)
let bias_ua = 1e6 * i(vmb)
let bias_mw = 1e3 * v(vdda) * (i(vmb) + i(vmi))
let outp_v = v(outp)
echo "lsb_unit_ua = $&lsb_ua"
echo "ref_d15_ua = $&ref_ua"
echo "msb_lsb_err_pct_max = $&err_max"
echo "lsb_spread_pct_max = $&lsb_max"
echo "dref_v = $&dref_v"
echo "vbc_v = $&vbc_v"
echo "vbn_v = $&vbn_v"
echo "com_msb_v = $&com_msb_v"
echo "com_lsb_v = $&com_lsb_v"
echo "src_msb_v = $&src_msb_v"
echo "cascode_vds_min_v = $&vds_min"
echo "vov_src_v = $&vov_src"
echo "vov_cas_v = $&vov_cas"
echo "dref_margin_v = $&dref_margin"
echo "cascode_margin_v = $&cascode_margin"
echo "off_msb_margin_v = $&off_msb"
echo "off_lsb_margin_v = $&off_lsb"
echo "off_switch_margin_v = $&off_margin"
echo "vlo_v = $&vlo_v"
echo "vlo_drop_v = $&vlo_drop_v"
echo "bias_supply_ua = $&bias_ua"
echo "bias_power_mw = $&bias_mw"
echo "outp_255_v = $&outp_v"

* output impedance of MSB cell 0 and LSB cell 0, switches on
alter @vzp[acmag] = 1
ac lin 1 1 1
let z = 1e-6 / abs(i(vzp))
echo "zout_msb_dc_mohm = $&z"
ac lin 1 104meg 104meg
let z = 1e-3 / abs(i(vzp))
let y_re = real(i(vzp))
let y_im = imag(i(vzp))
set y_re = "$&y_re"
set y_im = "$&y_im"
echo "zout_msb_104mhz_kohm = $&z"
alter @vzp[acmag] = 0
alter @vzlp[acmag] = 1
ac lin 1 1 1
let z = 1e-6 / abs(i(vzlp))
echo "zout_lsb_dc_mohm = $&z"
alter @vzlp[acmag] = 0

* all off
alterparam code_msb = 0
alterparam code_lsb = 0
alterparam code_cell = 0
reset
op
let ip0 = i(vmp)
let in0 = i(vmn)
let outp_v = v(outp)
echo "outp_0_v = $&outp_v"
let fs = 1e3 * ((($ip255) - ($in255)) - (ip0 - in0)) / 2
let ip255_ma = 1e3 * ($ip255)
let ip0_ma = 1e3 * ip0
echo "fs_ma = $&fs"
echo "ip_255_ma = $&ip255_ma"
echo "ip_0_ma = $&ip0_ma"

* code-dependent part of MSB cell 0 at 104 MHz: its admittance on minus off
alter @vzp[acmag] = 1
ac lin 1 104meg 104meg
let dy_re = ($y_re) - real(i(vzp))
let dy_im = ($y_im) - imag(i(vzp))
let z = 1e-3 / sqrt(dy_re * dy_re + dy_im * dy_im)
echo "zout_msb_104mhz_code_kohm = $&z"
alter @vzp[acmag] = 0

* shut-down: EN low
alterparam code_msb = 1
alterparam code_lsb = 1
alterparam code_cell = 1
alterparam en_on = 0
reset
op
let off = 1e6 * i(vvt)
let vbn_off = v(vbn)
let ibias_off = v(ibias)
echo "off_en_low_ua = $&off"
echo "vbn_en_low_v = $&vbn_off"
echo "ibias_en_low_v = $&ibias_off"

* shut-down: VDD absent, EN pin driven high
alterparam en_on = 1
alterparam vdd_on = 0
reset
op
let off = 1e6 * i(vvt)
echo "off_vdd_absent_ua = $&off"

* switching 0 <-> 255 every period with the VLO load
alterparam vdd_on = 1
reset
option noinit
tran 10p 160n
meas tran vlo_max max v(vlo) from=136n to=160n
meas tran vlo_min min v(vlo) from=136n to=160n
meas tran vlo_mean avg v(vlo) from=136n to=160n
meas tran com_max max v(xsm1.com) from=136n to=160n
meas tran com_min min v(xsm1.com) from=136n to=160n
let vds_tr = v(xsm1.com) - v(sm1)
meas tran vds_tr_min min vds_tr from=136n to=160n
let ripple = 1e3 * (vlo_max - vlo_min)
let shift = 1e3 * (vlo_mean - ($vlo_dc))
let dip = 1e3 * (com_max - com_min)
echo "vlo_ripple_mv = $&ripple"
echo "vlo_shift_mv = $&shift"
echo "com_swing_mv = $&dip"
echo "cascode_vds_tran_min_v = $&vds_tr_min"
.endc
.end
