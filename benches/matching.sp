datpipe matching: every cell written and read at 0.3 V and 0.9 V at the controller timing
.include $ROOT/spice/dp_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/matching_stimulus.spice

* The step may grow to 5 ns between edges. Against a run at reltol=1e-4, the matching bench's
* reads moved by up to 0.10 mV with 1 ns steps and 0.08 mV with 5 ns steps, at reltol=1e-3.
.tran 5n 23.64u uic

.control
save v(vout)
run
set wr_singlescale
set wr_vecnames
wrdata matching.txt v(vout)
.endc
.end
