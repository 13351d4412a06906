tansy restart after EN low, clock running
.include $ROOT/cells/tansy_core.sp
.include $ROOT/cells/tansy.sp
.include $ROOT/benches/dac_fixture.sp
.include $ROOT/build/stimuli/en_cycle.inc

.options method=gear rshunt=1e12 klu
.tran 50p {t_stop} 0 50p
.control
set num_threads=1
* The logic's bridges would cut trtol to 1 and the run would take three times as long.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(clk) v(en) v(xdut.xcore.vlo) v(xdut.xcore.vbn)
run
wrdata out.txt v(outp) v(outn) v(clk) v(en) v(xdut.xcore.vlo) v(xdut.xcore.vbn)

* code 200 held until the CLK fall 8 periods before the end, then 0 and 255 for 4 periods each;
* each level is read in the last nanosecond before the CLK fall that ends it
meas tran vdd_v max v(clk)
let en_half = vdd_v / 2
meas tran t_en when v(en)=$&en_half rise=1
let diff = v(outn) - v(outp)
let t_end = time[length(time) - 1]
let t_hold = t_end - 8 * 4n
let a = t_hold - 1n
let b = t_hold + 15n
let c = t_hold + 16n
let d = t_end - 1n
meas tran v200 avg diff from=$&a to=$&t_hold
meas tran v0 avg diff from=$&b to=$&c
meas tran v255 avg diff from=$&d to=$&t_end
let lsb = (v255 - v0) / 255

* last exit from the 0.5 LSB band before the hold ends
let err = (abs(diff - v200) - 0.5 * lsb) * (time lt t_hold) - lsb * (time ge t_hold)
meas tran t_in when err=0 fall=last
let restart_ns = 1e9 * (t_in - t_en)
let lsb_mv = 1e3 * lsb

* VLO and VBN back at their held levels
let a = t_hold - 20n
meas tran vlo_end avg v(xdut.xcore.vlo) from=$&a to=$&t_hold
let verr = (abs(v(xdut.xcore.vlo) - vlo_end) - 0.03) * (time lt t_hold) - (time ge t_hold)
meas tran t_vlo when verr=0 fall=last
let vlo_restart_ns = 1e9 * (t_vlo - t_en)
meas tran vlo_max max v(xdut.xcore.vlo) from=$&t_en to=$&t_hold
let vlo_over_mv = 1e3 * (vlo_max - vlo_end)
echo "restart_ns = $&restart_ns"
echo "lsb_mv = $&lsb_mv"
echo "vlo_restart_ns = $&vlo_restart_ns"
echo "vlo_overshoot_mv = $&vlo_over_mv"
.endc
.end
