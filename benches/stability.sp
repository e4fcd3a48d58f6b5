datpipe stability: loop gain of the charge amplifier in the read and reset loops
.include $ROOT/spice/dp_channel.spice

* SUPPLIES
vsupply vdd 0 {vdd}
ibias_source vdd ibias 5u

* REFERENCES
* The AC drive rides on VREF_AMP. The amplifier input is a MOS gate, so the loop gain is
* T = V(READ) / (V(VREF_AMP) - V(READ)) with no break inside the channel.
vamp_source vamp_src 0 dc 0.45 ac 1
ramp vamp_src vref_amp 100
vref_source vref_src 0 0.45
rref vref_src vref 100
vb_source vb_src 0 dc 0.5 ac 0
rb vb_src vb 100

* STATIC CONTROLS
* CLK and every WSEL stay low so nothing writes. Cell 0 is selected for the read loop.
* ARST and ARSTW follow VDD through gains that the control block sets.
vclock clk_src 0 0
rclock clk_src clk 50
rin vin vin_src 50
vin_source vin_src 0 0.6
earst arst_src 0 vdd 0 1
rarst arst_src arst 200
earstw arstw_src 0 vdd 0 0
rarstw arstw_src arstw 200
vhigh high_src 0 {vdd}
rrsel0 high_src rsel0 200
rrtop high_src rtop 200
.include $ROOT/benches/idle_selects.spice

* CHANNEL AND ADC LOAD
xdut vdd 0 vin vref vref_amp vb ibias clk
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rtop arst arstw vout dp_channel
cadc vout 0 2p

* DC PATH FOR THE READ LOOP
* With the reset switch open, READ has no DC path and the operating point drifts to a rail. This
* 100 Mohm holds it near VOUT and is 10^4 above the READ node impedance at the loop crossing.
rhold vout xdut.read 100meg
ihold 0 xdut.read dc 0

* TRUE DC OPERATING POINT
* Every operating point below is a DC solution (Newton, with gmin stepping where ngspice needs it),
* never the transient fallback. The nodesets start READ and VOUT at the reset level, where the reset
* switch, or the read loop with rhold, holds them. The held top plates of the unselected cells float between two
* off switches and, at slow_cold, leak only femtoamperes, so without help ngspice's gmin and source
* stepping fail there and it falls back to a transient. rshunt puts 1 Tohm from every node to
* ground as their DC path: 10^4 above rhold, a conductance of 1 pS, and noiseless. The key nodes
* are printed from each operating point and once from a power-up transient, for comparison.
.option rshunt=1e12
.nodeset v(xdut.read)=0.45 v(vout)=0.45

.control
save v(vout) v(vref_amp) v(xdut.read) v(vb) v(xdut.xamp.tail) v(xdut.xamp.foldn) v(xdut.xamp.foldp) v(xdut.xamp.fbn) v(xdut.xamp.sd)
+ @n.xdut.xamp.xm5.nsg13_lv_nmos[ids] @n.xdut.xamp.xm6.nsg13_lv_nmos[ids]

* FOLD BRANCHES
* M5 and M6 are the cascodes, each carrying one fold branch: the sink current minus half the tail.
* Device names follow the leaf netlist (xm5 and xm6 inside xamp), with the kit's inner MOS.

* RESET LOOP, NARROW SWITCH ALONE (ARST high, ARSTW low: the final reset state)
alter earstw gain=0
op
print v(vout) v(xdut.read) v(xdut.xamp.tail) v(xdut.xamp.foldn) v(xdut.xamp.foldp)
let fold_reset = 1e6 * min(@n.xdut.xamp.xm5.nsg13_lv_nmos[ids], @n.xdut.xamp.xm6.nsg13_lv_nmos[ids])
print fold_reset
set fold_reset = $&fold_reset
ac dec 20 1k 10g
let loop = v(xdut.read) / (v(vref_amp) - v(xdut.read))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf_narrow when loop_db=0
meas ac phase_narrow find loop_phase at=ugf_narrow
let pm_narrow_deg = 180 + phase_narrow
print pm_narrow_deg
set pm_narrow = $&pm_narrow_deg

* RESET LOOP, BOTH SWITCHES (crossing 0 of a read)
alter earstw gain=1
op
ac dec 20 1k 10g
let loop = v(xdut.read) / (v(vref_amp) - v(xdut.read))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf_wide when loop_db=0
meas ac phase_wide find loop_phase at=ugf_wide
let pm_wide_deg = 180 + phase_wide
print pm_wide_deg
set pm_wide = $&pm_wide_deg
let pm_reset_deg = $pm_narrow
if $pm_wide < $pm_narrow
  let pm_reset_deg = $pm_wide
end
print pm_reset_deg
set pm_reset = $&pm_reset_deg

* READ LOOP
alter earst gain=0
alter earstw gain=0
op
print v(vout) v(xdut.read) v(vref_amp) v(xdut.xamp.tail) v(xdut.xamp.foldn) v(xdut.xamp.foldp)
let fold_read = 1e6 * min(@n.xdut.xamp.xm5.nsg13_lv_nmos[ids], @n.xdut.xamp.xm6.nsg13_lv_nmos[ids])
print fold_read
set fold_read = $&fold_read

* NOISE BUDGET
* epsilon is the gm of the fold sink and mirror over the pair's, the worse of the two sides.
* c_load_pf is COUT at this corner's capacitor model plus the ADC load.
let epsilon_n = (@n.xdut.xamp.xm3.nsg13_lv_nmos[gm] + @n.xdut.xamp.xm8.nsg13_lv_pmos[gm]) / @n.xdut.xamp.xm1.nsg13_lv_pmos[gm]
let epsilon_p = (@n.xdut.xamp.xm4.nsg13_lv_nmos[gm] + @n.xdut.xamp.xm7.nsg13_lv_pmos[gm]) / @n.xdut.xamp.xm2.nsg13_lv_pmos[gm]
let epsilon = max(epsilon_n, epsilon_p)
let c_load_pf = 1e12 * (@c.xdut.xamp.xcout.c1[capacitance] + @cadc[capacitance])
print epsilon c_load_pf
ac dec 20 1k 10g
let loop = v(xdut.read) / (v(vref_amp) - v(xdut.read))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf_read when loop_db=0
meas ac phase_read find loop_phase at=ugf_read
let pm_read_deg = 180 + phase_read
print pm_read_deg
set pm_read = $&pm_read_deg
set ugf_read_hz = $&ugf_read

* DC GAIN
* Driven from VB with VREF_AMP still, so the input common mode stays put, and read at 10 Hz, a
* decade under the amplifier's own pole. First at the reset level, then with VOUT held at the ends
* and the middle of the read swing by a DC current into READ, which leaves through rhold.
alter vamp_source acmag=0
alter vb_source acmag=1
ac dec 10 10 100
let gain_db = db(v(vout) / (v(vref_amp) - v(xdut.read)))
meas ac dc_gain_db find gain_db at=10
op
let hold_current = (v(vout) - 0.35) / 1e8
alter ihold dc = $&hold_current
op
let vout_035 = v(vout)
print vout_035
ac dec 10 10 100
let gain_db = db(v(vout) / (v(vref_amp) - v(xdut.read)))
meas ac dc_gain_035_db find gain_db at=10
set gain_035 = $&dc_gain_035_db
alter ihold dc = 0

op
let hold_current = (v(vout) - 0.45) / 1e8
alter ihold dc = $&hold_current
op
let vout_045 = v(vout)
print vout_045
ac dec 10 10 100
let gain_db = db(v(vout) / (v(vref_amp) - v(xdut.read)))
meas ac dc_gain_045_db find gain_db at=10
set gain_045 = $&dc_gain_045_db
alter ihold dc = 0

op
let hold_current = (v(vout) - 0.65) / 1e8
alter ihold dc = $&hold_current
op
let vout_065 = v(vout)
print vout_065
ac dec 10 10 100
let gain_db = db(v(vout) / (v(vref_amp) - v(xdut.read)))
meas ac dc_gain_065_db find gain_db at=10
set gain_065 = $&dc_gain_065_db
alter ihold dc = 0
let dc_gain_min_db = $gain_035
if $gain_045 < dc_gain_min_db
  let dc_gain_min_db = $gain_045
end
if $gain_065 < dc_gain_min_db
  let dc_gain_min_db = $gain_065
end
print dc_gain_min_db

* BOOST LOOP
* The output cascode's boost senses FOLDN through a 0 V source in dp_amp (VPN). Its AC value injects
* in series at the sensing gate, where FOLDN (about 1/gm of the cascode) drives a gate of a few fF,
* so T = -V(FOLDN) / V(FBN) is the loop gain. It must cross well above the read loop, or it leaves
* a slow doublet.
alter vb_source acmag=0
alter @v.xdut.xamp.vpn[acmag]=1
ac dec 20 1k 10g
let boost = -v(xdut.xamp.foldn) / v(xdut.xamp.fbn)
let boost_db = db(boost)
let boost_phase = 180 / pi * cph(boost)
meas ac ugf_boost when boost_db=0 cross=last
meas ac phase_boost find boost_phase at=ugf_boost
let pm_boost_deg = 180 + phase_boost
print pm_boost_deg
set pm_boost = $&pm_boost_deg
alter @v.xdut.xamp.vpn[acmag]=0
let boost_over_read = ugf_boost / $ugf_read_hz
print boost_over_read

* TRANSIENT CHECK OF THE OPERATING POINT
* Power-up from zero in the final reset state (ARST high, ARSTW low); its end values sit beside
* those of the first operating point above.
alter vamp_source acmag=1
alter earst gain=1
tran 5n 3u uic
let tran_vout = v(vout)[length(v(vout)) - 1]
let tran_read = v(xdut.read)[length(v(xdut.read)) - 1]
let tran_tail = v(xdut.xamp.tail)[length(v(xdut.xamp.tail)) - 1]
let tran_foldn = v(xdut.xamp.foldn)[length(v(xdut.xamp.foldn)) - 1]
print tran_vout tran_read tran_tail tran_foldn

* WORST LOOP AND LEAST FOLD BRANCH
let phase_margin_deg = $pm_read
if $pm_reset < $pm_read
  let phase_margin_deg = $pm_reset
end
if $pm_boost < phase_margin_deg
  let phase_margin_deg = $pm_boost
end
print phase_margin_deg
let fold_current_ua = $fold_read
if $fold_reset < $fold_read
  let fold_current_ua = $fold_reset
end
print fold_current_ua
.endc
.end
