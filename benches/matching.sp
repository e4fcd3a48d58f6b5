datpipe matching: every cell written and read at 0.3 V and 0.9 V at the controller timing
.include $ROOT/spice/dp_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/matching_stimulus.spice

* The step may grow to 5 ns between edges. Against a run at reltol=1e-4, the matching bench's
* reads moved by up to 0.10 mV with 1 ns steps and 0.08 mV with 5 ns steps, at reltol=1e-3.
.tran 5n 23.64u uic

* Most steps follow the clock and select edges, and the 900 extracted and schematic transistors'
* model equations take 84% of the run. A truncation tolerance of 20 in place of ngspice's 7 and
* the KLU solver take sample 1 at typical from 577 s to 358 s. Against a run at reltol=1e-4 with
* 1 ns steps (gain spread 0.152%, pedestal 0.028 mV rms), it gives 0.142% and 0.036 mV, where
* the tolerance of 7 gave 0.143% and 0.027 mV; the reads differ from that run by 0.09 to 0.10 mV
* peak to peak over the cells (0.04 to 0.08 mV at 7). KLU alone changes no read by 0.1 uV.
.option trtol=20 klu

.control
save v(vout)
run
set wr_singlescale
set wr_vecnames
wrdata matching.txt v(vout)
.endc
.end
