datpipe linearity: cell 0 written and read at nine levels
.include $ROOT/spice/dp_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/linearity_stimulus.spice

* The step may grow to 5 ns between edges, as in the matching bench.
.tran 5n 6.59u uic

.control
save v(vout)
run
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(vout)
.endc
.end
