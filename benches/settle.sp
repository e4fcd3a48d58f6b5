datpipe settle: reads of one cell after a long reset and after the opposite extreme, with writes running
.include $ROOT/spice/dp_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/settle_stimulus.spice

* The step may grow to 5 ns between edges, as in the matching bench.
.tran 5n 6.83u uic

.control
save v(vout) v(clk) v(rtop)
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(vout) v(clk) v(rtop)
.endc
.end
