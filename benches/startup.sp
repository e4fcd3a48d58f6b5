datpipe startup: power-up of the channel in idle, and the time its reset level takes to settle
.include $ROOT/spice/dp_channel.spice

* The channel is powered up twice, with the supply ramped from 0 to VDD in 100 ns and in 10 us,
* and every node starts at 0 V. The controller holds the channel in idle, as after its own
* reset, so VOUT is the reset level: VREF_AMP plus the amplifier's offset, which settles only
* when every bias line has. The post script reads the time from the supply reaching its level
* until VOUT and VBP stay within their bands of their final values.

* SUPPLIES
* IBIAS comes from the chip reference, which rises with the supply, so it follows the same ramp.
.param supply_ramp=100n
vsupply vdd 0 pwl(0 0 {supply_ramp} {vdd})
ibias_source vdd ibias pwl(0 0 {supply_ramp} 5u)

* REFERENCES
vamp_source vamp_src 0 dc 0.45 ac 1
ramp vamp_src vref_amp 100
vref_source vref_src 0 0.45
rref vref_src vref 100
vb_source vb_src 0 0.5
rb vb_src vb 100

* CONTROLS AS THE CONTROLLER LEAVES THEM IN IDLE
* Both reset switches closed and no cell selected, so VOUT sits at the reset level.
vclock clk_src 0 0
rclock clk_src clk 50
rin vin vin_src 50
vin_source vin_src 0 0.6
earst arst_src 0 vdd 0 1
rarst arst_src arst 200
earstw arstw_src 0 vdd 0 1
rarstw arstw_src arstw 200
eselect select_src 0 vdd 0 0
rrsel0 select_src rsel0 200
rrtop select_src rtop 200
.include $ROOT/benches/idle_selects.spice

* CHANNEL AND ADC LOAD
xdut vdd 0 vin vref vref_amp vb ibias clk
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rtop arst arstw vout dp_channel
cadc vout 0 2p

.control
set wr_singlescale
set wr_vecnames
* Each run goes 4 us past the end of its ramp, long enough that the reset level is still for the
* last 2 us, which the post script asks before it takes a figure.
save v(vout) v(vdd) v(ibias) v(xdut.xamp.vbp)
tran 5n 4.1u uic
wrdata startup_fast.txt v(vout) v(vdd) v(ibias) v(xdut.xamp.vbp)
alterparam supply_ramp=10u
reset
save v(vout) v(vdd) v(ibias) v(xdut.xamp.vbp)
tran 5n 14u uic
wrdata startup_slow.txt v(vout) v(vdd) v(ibias) v(xdut.xamp.vbp)
.endc
.end
