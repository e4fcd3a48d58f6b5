datpipe matching: every cell written and read at 0.3 V and 0.9 V at the controller timing
.include $ROOT/spice/dp_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/matching_stimulus.spice

.tran 1n 23.64u uic

.control
save v(vout)
run
set wr_singlescale
set wr_vecnames
wrdata matching.txt v(vout)
.endc
.end
