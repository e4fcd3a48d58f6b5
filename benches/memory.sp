datpipe memory: one mid-scale cell read after a long idle and after trains of reads at 0.9 V and 0.3 V
.include $ROOT/spice/dp_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/memory_stimulus.spice

* The step may grow to 5 ns between edges, as in the matching bench. The run ends half a crossing
* after the ADC instant of the last judged read.
.tran 5n 23.653u uic

* The truncation tolerance and solver of the matching bench.
.option trtol=20 klu

.control
save v(vout)
run
set wr_singlescale
set wr_vecnames
wrdata memory.txt v(vout)
.endc
.end
