datpipe droop: cell 0 holds a 0.9 V sample for 3.5 us while the others are written
.include $ROOT/spice/dp_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/droop_stimulus.spice

* The step may grow to 5 ns between edges, as in the matching bench.
.tran 5n 4.35u uic

* The truncation tolerance and solver of the matching bench: 75 s in place of 118 s at typical,
* with the droop within 0.1 uV of it.
.option trtol=20 klu

* The held difference top minus bottom carries the sample, so supply moves on the parked bottom plate cancel.
.meas tran top_start find v(xdut.xarray.top0) at=0.835u
.meas tran bottom_start find v(xdut.xarray.bot0) at=0.835u
.meas tran top_window find v(xdut.xarray.top0) at=2.335u
.meas tran bottom_window find v(xdut.xarray.bot0) at=2.335u
.meas tran top_end find v(xdut.xarray.top0) at=4.335u
.meas tran bottom_end find v(xdut.xarray.bot0) at=4.335u
.meas tran droop_mv param='abs(top_window-bottom_window-top_start+bottom_start)*0.5e3'
.meas tran droop_hold_mv param='abs(top_end-bottom_end-top_start+bottom_start)*0.5e3'
.end
