tansy standby, EN low with CLK running
.include $ROOT/cells/tansy_core.sp
.include $ROOT/cells/tansy.sp
.include $ROOT/benches/dac_fixture.sp

* clock, 250 MHz through 50 ohm; rises at 2 ns, falls at 4 ns + 4 ns k
VCLK stim_clk 0 PULSE(0 {vdd} 1950p 100p 100p 1900p 4000p)
RSRC_CLK stim_clk CLK 50

* enable, low from the start through 50 ohm
VEN stim_en 0 0
RSRC_EN stim_en EN 50

* data, codes 0 and 255 in turn, every bit changing at each CLK fall
VD0 stim_d0 0 PULSE(0 {vdd} 3950p 100p 100p 3900p 8000p)
RSRC_D0 stim_d0 D0 50
VD1 stim_d1 0 PULSE(0 {vdd} 3950p 100p 100p 3900p 8000p)
RSRC_D1 stim_d1 D1 50
VD2 stim_d2 0 PULSE(0 {vdd} 3950p 100p 100p 3900p 8000p)
RSRC_D2 stim_d2 D2 50
VD3 stim_d3 0 PULSE(0 {vdd} 3950p 100p 100p 3900p 8000p)
RSRC_D3 stim_d3 D3 50
VD4 stim_d4 0 PULSE(0 {vdd} 3950p 100p 100p 3900p 8000p)
RSRC_D4 stim_d4 D4 50
VD5 stim_d5 0 PULSE(0 {vdd} 3950p 100p 100p 3900p 8000p)
RSRC_D5 stim_d5 D5 50
VD6 stim_d6 0 PULSE(0 {vdd} 3950p 100p 100p 3900p 8000p)
RSRC_D6 stim_d6 D6 50
VD7 stim_d7 0 PULSE(0 {vdd} 3950p 100p 100p 3900p 8000p)
RSRC_D7 stim_d7 D7 50

.options method=gear rshunt=1e12 klu
.tran 50p 100n 0 50p
.control
set num_threads=1
* The logic's bridges would cut trtol to 1 and the run would take three times as long.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk) v(en) v(vdd) v(vdda) v(vterm) v(ibias) v(outp) v(outn)
save i(vdd) i(vdda) i(vterm) @ibias[current] @ribias[i] @cibias[i]
save v(xdut.xcore.ck) v(xdut.xcore.ckb) v(xdut.xcore.vbn) v(xdut.xcore.vlo)
run

* The VDDA source also feeds the fixture's IBIAS branch, so the branch's own current, which is
* exactly the IBIAS pin's, is recorded to be taken out of the VDDA pin's.
let i_ibias = @ibias[current] + @ribias[i] + @cibias[i]
wrdata out.txt v(clk) v(en) v(vdd) v(vdda) v(vterm) v(ibias) i(vdd) i(vdda) i(vterm) i_ibias
+ v(xdut.xcore.ck) v(xdut.xcore.ckb) v(xdut.xcore.vbn) v(xdut.xcore.vlo) v(outp) v(outn)
.endc
.end
