tansy start-up from EN
.include $ROOT/cells/tansy_core.sp
.include $ROOT/cells/tansy.sp
.include $ROOT/benches/dac_fixture.sp
.include $ROOT/build/stimuli/startup.inc

* trap reads start_ns within 0.02 ns of gear at tt and takes two thirds of the time
.options klu method=trap
.tran 50p {t_stop} 0 50p
.control
set wr_singlescale
set wr_vecnames
* The logic's bridges would cut trtol to 1 and the run would take three times as long;
* breakpoints at every bridge edge keep the events exact.
set xtrtol=7
save v(outp) v(outn) v(clk) v(en)
* KLU has no absolute pivot tolerance, so its gmin stepping can stop on a tiny pivot at a
* device-internal node: then take the operating point from a 2 us transient, long enough for
* the VLO follower's gate (245 ns) to settle.
optran 1 1 1 1n 2u 0
run
wrdata out.txt v(outp) v(outn) v(clk) v(en)
.endc
.end
