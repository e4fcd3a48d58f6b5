datpipe settle: read of a 0.9 V sample with writes running, ADC instant swept
.include $ROOT/spice/dp_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/settle_stimulus.spice

.tran 1n 1.93u uic

.control
save v(vout) v(clk) v(rtop)
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(vout) v(clk) v(rtop)
.endc
.end
