tansy logic smoke deck: the d_cosim boundary against a stand-in core, record smoke
* A smoke test of cells/tansy.sp, not a signoff bench: the core is a stand-in that loads
* each TM/TL line with 5 fF. Needs build/rtl/tansy_logic.vvp and build/stimuli/smoke.inc.
.include $ROOT/tests/cases/tansy_core_standin.sp
.include $ROOT/cells/tansy.sp
.include $ROOT/build/stimuli/smoke.inc

* supplies
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdda}
VVSS vss 0 0

* bias current and outputs
IIBIAS vdda ibias 251u
VVTERM vdda vterm 0
COUTP outp 0 2p
COUTN outn 0 2p

* offset binary
VFMT stim_fmt 0 DC 0
RSRC_FMT stim_fmt fmt 50

* the IP
xdut d0 d1 d2 d3 d4 d5 d6 d7 fmt clk en ibias outp outn vterm vdd vdda vss tansy

.tran 10p {t_stop}
.save v(xdut.clk_g) v(xdut.tl0_q)
.save v(vdd) v(clk) v(en) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(xdut.tm0) v(xdut.tm1) v(xdut.tm2) v(xdut.tm3) v(xdut.tm4) v(xdut.tm5) v(xdut.tm6) v(xdut.tm7)
+ v(xdut.tm8) v(xdut.tm9) v(xdut.tm10) v(xdut.tm11) v(xdut.tm12) v(xdut.tm13) v(xdut.tm14)
+ v(xdut.tl0) v(xdut.tl1) v(xdut.tl2) v(xdut.tl3) v(xdut.tl4) v(xdut.tl5) v(xdut.tl6) v(xdut.tl7)
+ v(xdut.tl8) v(xdut.tl9) v(xdut.tl10) v(xdut.tl11) v(xdut.tl12) v(xdut.tl13) v(xdut.tl14)

.control
run

* the record on a 10 ps grid; index of a time is t / 10 ps
linearize v(xdut.clk_g) v(xdut.tl0_q) v(vdd) v(clk) v(en) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(xdut.tm0) v(xdut.tm1) v(xdut.tm2) v(xdut.tm3) v(xdut.tm4) v(xdut.tm5) v(xdut.tm6) v(xdut.tm7)
+ v(xdut.tm8) v(xdut.tm9) v(xdut.tm10) v(xdut.tm11) v(xdut.tm12) v(xdut.tm13) v(xdut.tm14)
+ v(xdut.tl0) v(xdut.tl1) v(xdut.tl2) v(xdut.tl3) v(xdut.tl4) v(xdut.tl5) v(xdut.tl6) v(xdut.tl7)
+ v(xdut.tl8) v(xdut.tl9) v(xdut.tl10) v(xdut.tl11) v(xdut.tl12) v(xdut.tl13) v(xdut.tl14)
let half = v(vdd)[0] / 2

* line delays from the CLK pin: TL0 rises with code 255 (rise 6), falls with 128 (rise 7)
meas tran smoke_clk6 when v(clk)=$&half rise=7
meas tran smoke_clk7 when v(clk)=$&half rise=8
meas tran smoke_tl0_up when v(xdut.tl0)=$&half rise=1
meas tran smoke_tl0_down when v(xdut.tl0)=$&half fall=1
let clk_to_line_rise_ps = (smoke_tl0_up - smoke_clk6) * 1e12
let clk_to_line_fall_ps = (smoke_tl0_down - smoke_clk7) * 1e12
echo clk_to_line_rise_ps = $&clk_to_line_rise_ps
echo clk_to_line_fall_ps = $&clk_to_line_fall_ps
* the rise in parts: CLK input gate, bridges and logic, line driver
meas tran smoke_clk_gate when v(xdut.clk_g)=$&half rise=7
meas tran smoke_bridge_up when v(xdut.tl0_q)=$&half rise=1
let input_gate_ps = (smoke_clk_gate - smoke_clk6) * 1e12
let bridge_ps = (smoke_bridge_up - smoke_clk_gate) * 1e12
let line_driver_ps = (smoke_tl0_up - smoke_bridge_up) * 1e12
echo input_gate_ps = $&input_gate_ps
echo bridge_ps = $&bridge_ps
echo line_driver_ps = $&line_driver_ps

let grid = 1e-11
let period = 4e-9
let t0 = 2e-8
let codes = floor((time[length(time) - 1] - t0) / period - 1.5 + 0.5)
let errors = 0
let checks = 0

* code k: read on the D pins at rise k, on the lines 1 ns after rise k + 1,
* and the previous code on the lines 100 ps before rise k + 1
let previous = -1
let k = 4
while k lt codes
  let at = t0 + k * period
  let code = 0
  let weight = 1
  foreach pin d0 d1 d2 d3 d4 d5 d6 d7
    if v($pin)[floor(at / grid + 0.5)] gt half
      let code = code + weight
    end
    let weight = weight * 2
  end
  * in reset unless EN is high from rise k - 2 to the check
  let enabled = 1
  let back = -2
  while back lt 2
    if v(en)[floor((at + back * period) / grid + 0.5)] lt half
      let enabled = 0
    end
    let back = back + 1
  end
  if v(en)[floor((at + period + 1n) / grid + 0.5)] lt half
    let enabled = 0
  end
  let code = code * enabled
  let msb = floor(code / 16)
  let lsb = code - 16 * msb

  * after rise k + 1: MSB line count and LSB thermometer
  let after = floor((at + period + 1n) / grid + 0.5)
  let count = 0
  foreach line tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14
    if v(xdut.$line)[after] gt half
      let count = count + 1
    end
  end
  if count ne msb
    let errors = errors + 1
    echo "smoke: code $&code at rise $&k: $&count MSB lines high"
  end
  let index = 0
  foreach line tl0 tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14
    let want = lsb gt index
    let have = v(xdut.$line)[after] gt half
    if want ne have
      let errors = errors + 1
      echo "smoke: code $&code at rise $&k: line $line is $&have"
    end
    let index = index + 1
  end
  let checks = checks + 16

  * before rise k + 1: still the previous code, or 0 once EN is low
  if previous ge 0
    let before = floor((at + period - 100p) / grid + 0.5)
    if v(en)[before] lt half
      let previous = 0
    end
    let high = floor(previous / 16)
    let low = previous - 16 * high
    let count = 0
    foreach line tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14
      if v(xdut.$line)[before] gt half
        let count = count + 1
      end
    end
    let wrong = count ne high
    let index = 0
    foreach line tl0 tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14
      let want = low gt index
      let have = v(xdut.$line)[before] gt half
      if want ne have
        let wrong = 1
      end
      let index = index + 1
    end
    if wrong
      let errors = errors + 1
      echo "smoke: lines leave code $&previous before rise $&k + 1"
    end
    let checks = checks + 1
  end
  let previous = code
  let k = k + 1
end

* reset: every line high just before EN falls (code 255), every line low 600 ps after
meas tran smoke_en_fall when v(en)=$&half fall=1
let fall = floor(smoke_en_fall / grid + 0.5)
let high_before = 0
let high_after = 0
foreach line tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tl0 tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14
  if v(xdut.$line)[fall - 10] gt half
    let high_before = high_before + 1
  end
  if v(xdut.$line)[fall + 60] gt half
    let high_after = high_after + 1
  end
end
let errors = errors + (30 - high_before) + high_after
let checks = checks + 60
echo "smoke: $&high_before lines high before EN falls, $&high_after 600 ps after"

echo smoke_checks = $&checks
echo smoke_errors = $&errors
.endc
.end
