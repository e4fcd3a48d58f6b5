datpipe flop power: an idle sg13g2_dfrbpq_1 clocked at 10.4 MHz, tt, 1.2 V, 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27
.param vdd=1.2 period=96.15n

* SUPPLIES
* Each flop has a supply of its own, so its current holds no driver's or load's share.
vdrive vdrive 0 {vdd}
vlow vlow 0 {vdd}
vhigh vhigh 0 {vdd}

* CLOCK
* A 0.2 ns edge through a clock buffer that drives both flops over about 20 um of wire.
vsource source 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period})
xclock clk source vdrive 0 sg13g2_buf_1
cwire clk 0 3f

* DATA AND RESET
* Tie cells hold the inputs, one flop storing 0 and the other 1.
xtie_low low vdrive 0 sg13g2_tielo
xtie_high high vdrive 0 sg13g2_tiehi
xtie_reset reset_b vdrive 0 sg13g2_tiehi

* FLOPS
* Each output drives a kit inverter and 3 fF of wire.
xlow qlow clk low reset_b vlow 0 sg13g2_dfrbpq_1
xload_low ylow qlow vdrive 0 sg13g2_inv_1
cload_low qlow 0 3f
xhigh qhigh clk high reset_b vhigh 0 sg13g2_dfrbpq_1
xload_high yhigh qhigh vdrive 0 sg13g2_inv_1
cload_high qhigh 0 3f

* The step is left to the truncation error, at most 50 ps between edges.
.tran 50p {24*period}

* AVERAGES
* Four crossings settle the flop storing 1, and the average runs over the next 20 whole periods.
.meas tran current_low avg i(vlow) from={4*period} to={24*period}
.meas tran current_high avg i(vhigh) from={4*period} to={24*period}
.meas tran q_low find v(qlow) at={24*period}
.meas tran q_high find v(qhigh) at={24*period}
.meas tran energy_low_fj param='-current_low*vdd*period*1e15'
.meas tran energy_high_fj param='-current_high*vdd*period*1e15'
.meas tran power_low_uw param='-current_low*vdd*1e6'
.meas tran power_high_uw param='-current_high*vdd*1e6'

* Run it as ngspice -b benches/flop_power.sp, which loads the kit's PSP model before the netlist
* is read and then runs the transient once.
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1
.endc
.end
