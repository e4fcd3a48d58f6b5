datpipe write: input step swept against the switch opening, WSEL up to 2 ns late
.include $ROOT/spice/dp_array.spice
.include $ROOT/benches/write_stimulus.spice

* SUPPLY AND REFERENCES
* The 5 pF capacitors stand in for the decoupling that dp_channel places on VREF and VB.
vsupply vdd 0 {vdd}
vref_source vref_src 0 {0.45+0}
rref vref_src vref 100
cref vref 0 5p
vb_source vb_src 0 {0.5+0}
rb vb_src vb 100
cb vb 0 5p

* READ AND VOUT
* No amplifier here, so both ends of the feedback capacitor are held near 0.45 V.
vhold_source hold_src 0 {0.45+0}
rread hold_src read 1k
rvout hold_src vout 1k
cadc vout 0 2p

* CLOCK AND INPUT
vclock clk_src 0 pulse(0 {vdd} 0 0.3n 0.3n 47.775n 96.15n)
rclock clk_src clk 50
rin vin_src vin 50

* DC PATH FOR FLOATING NODES
* Every top plate floats at power-up, held only by off switches. On the extracted array the
* operating point then converges only through ngspice's transient fallback. A 1 Tohm shunt on
* every node lets gmin stepping reach it and leaks under 1 pA, 0.3 uV on a cell in the 200 ns
* between a write and the last sample of it that the bench takes.
.option rshunt=1e12

* ARRAY
xarray vin read vout vref vb clk
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rtop vdd 0 dp_array

.control
* Only ports and the labelled TOP and BOT nets of the array are probed, so the same deck runs on
* the extracted layout.
save v(clk) v(vin_src) v(vdd)
+ v(xarray.top0) v(xarray.bot0)
+ v(xarray.top1) v(xarray.bot1)
+ v(xarray.top2) v(xarray.bot2)
+ v(xarray.top3) v(xarray.bot3)
+ v(xarray.top4) v(xarray.bot4)
+ v(xarray.top5) v(xarray.bot5)
+ v(xarray.top6) v(xarray.bot6)
+ v(xarray.top7) v(xarray.bot7)
+ v(xarray.top8) v(xarray.bot8)
+ v(xarray.top9) v(xarray.bot9)
+ v(xarray.top10) v(xarray.bot10)
+ v(xarray.top11) v(xarray.bot11)
+ v(xarray.top12) v(xarray.bot12)
+ v(xarray.top13) v(xarray.bot13)
+ v(xarray.top14) v(xarray.bot14)
+ v(xarray.top15) v(xarray.bot15)
run

* WAVES FOR THE MEASUREMENT
let clk = v(clk)
let vin_src = v(vin_src)
let vdd = v(vdd)
let diff0 = v(xarray.top0) - v(xarray.bot0)
let diff1 = v(xarray.top1) - v(xarray.bot1)
let diff2 = v(xarray.top2) - v(xarray.bot2)
let diff3 = v(xarray.top3) - v(xarray.bot3)
let diff4 = v(xarray.top4) - v(xarray.bot4)
let diff5 = v(xarray.top5) - v(xarray.bot5)
let diff6 = v(xarray.top6) - v(xarray.bot6)
let diff7 = v(xarray.top7) - v(xarray.bot7)
let diff8 = v(xarray.top8) - v(xarray.bot8)
let diff9 = v(xarray.top9) - v(xarray.bot9)
let diff10 = v(xarray.top10) - v(xarray.bot10)
let diff11 = v(xarray.top11) - v(xarray.bot11)
let diff12 = v(xarray.top12) - v(xarray.bot12)
let diff13 = v(xarray.top13) - v(xarray.bot13)
let diff14 = v(xarray.top14) - v(xarray.bot14)
let diff15 = v(xarray.top15) - v(xarray.bot15)
set wr_singlescale
set wr_vecnames
wrdata write.txt clk vin_src vdd
+ diff0 diff1 diff2 diff3 diff4 diff5 diff6 diff7 diff8 diff9 diff10 diff11 diff12 diff13 diff14 diff15
.endc
.end
