datpipe channel: staircase writes and triggered reads with the pointer controller
.include $ROOT/spice/dp_channel.spice
.include $ROOT/spice/dp_pointer.spice
.include $ROOT/benches/channel_stimulus.spice
.include $ROOT/benches/channel_fixture.spice

* CONTROLLER
vdigital vddd 0 {vdd}
vreset reset_src 0 pwl(0 0 50n 0 50.5n {vdd})
rreset reset_src rst_n 1k
xpointer clk rst_n trigger
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rtop arst arstw adc_sample vddd 0 dp_pointer

* Power-up transient, which spares the operating point that converges only by ngspice's fallback.
.tran 1n 5.70u uic

* Measures stay in the post script: with .meas cards beside this control block ngspice runs the
* transient twice, and the Icarus bridge refuses the second start.
.control
* The A devices are bridges and the controller, whose events are breakpoints already, so the
* analog truncation tolerance keeps its default in place of the XSPICE value of 1.
set xtrtol=7
save v(vout) v(clk) v(adc_sample) v(vin) vsupply#branch vdigital#branch
run
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(vout) v(clk) v(adc_sample) v(vin) i(vsupply) i(vdigital)
.endc
.end
