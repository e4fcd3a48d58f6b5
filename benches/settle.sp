datpipe settle: reads of one cell after a long reset and after the opposite extreme, with writes running
.include $ROOT/spice/dp_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/settle_stimulus.spice

* The step may grow to 5 ns between edges. Against a run at reltol=1e-4, the matching bench's
* reads moved by up to 0.10 mV with 1 ns steps and 0.08 mV with 5 ns steps, at reltol=1e-3.
.tran 5n 6.83u uic

.control
save v(vout) v(clk) v(rtop)
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(vout) v(clk) v(rtop)
.endc
.end
