Current path start-up from EN

.param ibias = 251u
.param vlo_level = {vdda - 0.8}
.options method=gear reltol=1e-4

* supplies
VVDDA vdda 0 {vdda}
VVDD vdd 0 {vdd}
VMB vdda vdda_bias 0

* bias current with its source impedance
IIB vdda ibias {ibias}
RIB vdda ibias 10meg
CIB vdda ibias 1p

* enable rises at 100 ns through 50 ohm, falls at 1.6 us and rises again 100 ns later
VEN en_drive 0 pwl(0 0 100n 0 100.1n {vdd} 1.6u {vdd} 1.6001u 0 1.7u 0 1.7001u {vdd})
REN en_drive en 50

XB ibias en dref vbn vbc vlo vdd vdda_bias 0 bias
XA dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dm8 dm9 dm10 dm11 dm12 dm13 dm14 d15
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 vbn 0 src_array
VMR dref d15 0

* gate drives held at code 255
VGPM gpm 0 dc {vdda}
VGNM gnm 0 dc {vlo_level}
VGPL gpl 0 dc {vdda}
VGNL gnl 0 dc {vlo_level}
VGP0 gp0_drive 0 dc {vdda}
VGN0 gn0_drive 0 dc {vlo_level}
RGP0 gp0_drive gp0 50
RGN0 gn0_drive gn0 50

* MSB cells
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

* LSB cells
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

* cell 0 outputs
VZP zp outp 0
VZN zn outn 0
VZLP zlp outp 0
VZLN zln outn 0

* terminations to VTERM, and the next stage's load
XT tp tn vterm 0 term
VVT vdda vterm 0
VMP tp outp 0
VMN tn outn 0
COP outp 0 2p
CON outn 0 2p

.control
* output within 0.5 LSB of its end value, VLO within 30 mV, after each EN rise
set num_threads=1
option noinit
tran 1n 3.2u 0 1n
let ip = i(vmp)
let vlo = v(vlo)

* start from power-up, EN rising at 100 ns
meas tran ip_end avg ip from=1.4u to=1.6u
meas tran vlo_end avg vlo from=1.4u to=1.6u
meas tran vlo_max max vlo from=100n to=1.6u
let lsb = ip_end / 255
let err = (abs(ip - ip_end) - 0.5 * lsb) * (time lt 1.6u) - lsb * (time ge 1.6u)
meas tran t_in when err=0 fall=last
let start_ns = 1e9 * (t_in - 100n)
let verr = (abs(vlo - vlo_end) - 0.03) * (time lt 1.6u) - (time ge 1.6u)
meas tran t_vlo when verr=0 fall=last
let vlo_ns = 1e9 * (t_vlo - 100n)
let over = vlo_max - vlo_end

* restart after 100 ns of EN low, EN rising at 1.7 us
meas tran ip_end2 avg ip from=3.0u to=3.2u
meas tran vlo_end2 avg vlo from=3.0u to=3.2u
meas tran vlo_max2 max vlo from=1.7u to=3.2u
meas tran off_end find ip at=1.7u
let err2 = (abs(ip - ip_end2) - 0.5 * lsb) * (time gt 1.7u) - lsb * (time le 1.7u)
meas tran t_in2 when err2=0 fall=last
let restart_ns = 1e9 * (t_in2 - 1.7u)
let verr2 = (abs(vlo - vlo_end2) - 0.03) * (time gt 1.7u) - (time le 1.7u)
meas tran t_vlo2 when verr2=0 fall=last
let vlo_restart_ns = 1e9 * (t_vlo2 - 1.7u)
let over2 = vlo_max2 - vlo_end2
let off_ua = 1e6 * off_end
echo "start_ns = $&start_ns"
echo "vlo_start_ns = $&vlo_ns"
echo "vlo_overshoot_v = $&over"
echo "en_low_out_ua = $&off_ua"
echo "restart_ns = $&restart_ns"
echo "vlo_restart_ns = $&vlo_restart_ns"
echo "vlo_restart_overshoot_v = $&over2"
.endc
.end
