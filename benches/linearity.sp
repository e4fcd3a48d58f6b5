datpipe linearity: cell 0 written and read at nine levels
.include $ROOT/spice/dp_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/linearity_stimulus.spice

* The step may grow to 5 ns between edges, as in the matching bench.
.tran 5n 6.59u uic

* The truncation tolerance and solver of the matching bench: 100 s in place of 162 s at typical.
* A run at reltol=1e-4 with 1 ns steps reads within 10 uV of it (INL 0.0099% against 0.0105%),
* where the tolerance of 7 reads up to 0.14 mV low (INL 0.0237%).
.option trtol=20 klu

.control
save v(vout)
run
set wr_singlescale
set wr_vecnames
wrdata linearity.txt v(vout)
.endc
.end
