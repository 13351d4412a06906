tansy conversion at 250 MS/s, two's complement
.include $ROOT/cells/tansy_core.sp
.include $ROOT/cells/tansy.sp
.include $ROOT/benches/dac_fixture.sp
.include $ROOT/build/stimuli/convert_twos.inc

* settled levels only: trap and 250 ps steps read err_lsb within 0.0005 LSB of gear at 50 ps (tt)
.options klu method=trap
.tran 250p {t_stop} 0 250p
.control
set wr_singlescale
set wr_vecnames
* The logic's bridges would cut trtol to 1 and the run would take three times as long;
* breakpoints at every bridge edge keep the events exact.
set xtrtol=20
save v(outp) v(outn) v(clk) i(vterm) v(vterm)
* Raise FMT to VDD
let fmt_high = @vdd[dc]
alter vfmt dc = $&fmt_high
* KLU has no absolute pivot tolerance, so its gmin stepping can stop on a tiny pivot at a
* device-internal node: then take the operating point from a 2 us transient, long enough for
* the VLO follower's gate (245 ns) to settle.
optran 1 1 1 1n 2u 0
run
wrdata out.txt v(outp) v(outn) v(clk) i(vterm) v(vterm)
.endc
.end
