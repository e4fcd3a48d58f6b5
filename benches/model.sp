datpipe model: characterisation run of the channel for the real-number model
.include $ROOT/spice/dp_channel.spice
.include $ROOT/benches/channel_fixture.spice
.include $ROOT/benches/model_stimulus.spice

* The step may grow to 5 ns between edges, as in the matching bench.
.tran 5n 4.14u uic

.control
save v(vout)
+ v(xdut.xarray.top0) v(xdut.xarray.top1) v(xdut.xarray.top2) v(xdut.xarray.top3)
+ v(xdut.xarray.top4) v(xdut.xarray.top5) v(xdut.xarray.top6) v(xdut.xarray.top7)
+ v(xdut.xarray.top8) v(xdut.xarray.top9) v(xdut.xarray.top10) v(xdut.xarray.top11)
+ v(xdut.xarray.top12) v(xdut.xarray.top13) v(xdut.xarray.top14) v(xdut.xarray.top15)
+ v(xdut.xarray.bot0) v(xdut.xarray.bot1) v(xdut.xarray.bot2) v(xdut.xarray.bot3)
+ v(xdut.xarray.bot4) v(xdut.xarray.bot5) v(xdut.xarray.bot6) v(xdut.xarray.bot7)
+ v(xdut.xarray.bot8) v(xdut.xarray.bot9) v(xdut.xarray.bot10) v(xdut.xarray.bot11)
+ v(xdut.xarray.bot12) v(xdut.xarray.bot13) v(xdut.xarray.bot14) v(xdut.xarray.bot15)
run
set wr_singlescale
set wr_vecnames
wrdata model.txt v(vout)
+ v(xdut.xarray.top0) v(xdut.xarray.top1) v(xdut.xarray.top2) v(xdut.xarray.top3)
+ v(xdut.xarray.top4) v(xdut.xarray.top5) v(xdut.xarray.top6) v(xdut.xarray.top7)
+ v(xdut.xarray.top8) v(xdut.xarray.top9) v(xdut.xarray.top10) v(xdut.xarray.top11)
+ v(xdut.xarray.top12) v(xdut.xarray.top13) v(xdut.xarray.top14) v(xdut.xarray.top15)
+ v(xdut.xarray.bot0) v(xdut.xarray.bot1) v(xdut.xarray.bot2) v(xdut.xarray.bot3)
+ v(xdut.xarray.bot4) v(xdut.xarray.bot5) v(xdut.xarray.bot6) v(xdut.xarray.bot7)
+ v(xdut.xarray.bot8) v(xdut.xarray.bot9) v(xdut.xarray.bot10) v(xdut.xarray.bot11)
+ v(xdut.xarray.bot12) v(xdut.xarray.bot13) v(xdut.xarray.bot14) v(xdut.xarray.bot15)
.endc
.end
