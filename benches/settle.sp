datpipe settle: reads of one cell after a long reset and after the opposite extreme, with writes running
.include $ROOT/spice/dp_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/settle_stimulus.spice

* The step may grow to 5 ns between edges, as in the matching bench.
.tran 5n 6.83u uic

* The truncation tolerance and solver of the matching bench: 117 s in place of 183 s at typical,
* settling 195.4 ns where the tolerance of 7 gives 195.9 ns and a run at reltol=1e-4 with 1 ns
* steps 196.1 ns.
.option trtol=20 klu

.control
save v(vout) v(clk) v(rtop)
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(vout) v(clk) v(rtop)
.endc
.end
