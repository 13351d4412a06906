tansy SFDR and power with a full-scale tone near fs/10
.include $ROOT/cells/tansy_core.sp
.include $ROOT/cells/tansy.sp
.include $ROOT/benches/dac_fixture.sp
.include $ROOT/build/stimuli/sfdr13.inc

* trap reads SFDR within 0.03 dB of gear, the same worst spur, and power within 0.03 % (tt)
.options klu method=trap
.tran 50p {t_stop} 0 50p
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
save v(outp) v(outn) v(clk) i(vdda) i(vdd)
* KLU has no absolute pivot tolerance, so its gmin stepping can stop on a tiny pivot at a
* device-internal node: then take the operating point from a 2 us transient, long enough for
* the VLO follower's gate (245 ns) to settle.
optran 1 1 1 1n 2u 0
run
wrdata out.txt v(outp) v(outn) v(clk) i(vdda) i(vdd)
.endc
.end
