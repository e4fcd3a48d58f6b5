datpipe noise: reset and read-loop noise of the channel from .noise, an estimate
.include $ROOT/spice/dp_channel.spice

* ngspice devices are silent in transient and there is no periodic noise analysis, so this bench
* estimates the sampled noise from .noise in two frozen configurations. The write term is kT/Cs,
* computed by the post script at the run temperature.

* SUPPLIES
vsupply vdd 0 {vdd}
ibias_source vdd ibias 5u

* REFERENCES
vamp_source vamp_src 0 dc 0.45 ac 1
ramp vamp_src vref_amp 100
vref_source vref_src 0 0.45
rref vref_src vref 100
vb_source vb_src 0 0.5
rb vb_src vb 100

* STATIC CONTROLS
* ARST and the cell 0 read select follow VDD through gains that the control block sets. ARSTW
* stays low: the wide reset gate is open in both configurations.
vclock clk_src 0 0
rclock clk_src clk 50
rin vin vin_src 50
vin_source vin_src 0 0.6
earst arst_src 0 vdd 0 0
rarst arst_src arst 200
rarstw 0 arstw 200
eselect select_src 0 vdd 0 0
rrsel0 select_src rsel0 200
rrtop select_src rtop 200
rwsel0 0 wsel0 200
rwsel1 0 wsel1 200
rwsel2 0 wsel2 200
rwsel3 0 wsel3 200
rwsel4 0 wsel4 200
rwsel5 0 wsel5 200
rwsel6 0 wsel6 200
rwsel7 0 wsel7 200
rwsel8 0 wsel8 200
rwsel9 0 wsel9 200
rwsel10 0 wsel10 200
rwsel11 0 wsel11 200
rwsel12 0 wsel12 200
rwsel13 0 wsel13 200
rwsel14 0 wsel14 200
rwsel15 0 wsel15 200
rrsel1 0 rsel1 200
rrsel2 0 rsel2 200
rrsel3 0 rsel3 200
rrsel4 0 rsel4 200
rrsel5 0 rsel5 200
rrsel6 0 rsel6 200
rrsel7 0 rsel7 200
rrsel8 0 rsel8 200
rrsel9 0 rsel9 200
rrsel10 0 rsel10 200
rrsel11 0 rsel11 200
rrsel12 0 rsel12 200
rrsel13 0 rsel13 200
rrsel14 0 rsel14 200
rrsel15 0 rsel15 200

* CHANNEL AND ADC LOAD
xdut vdd 0 vin vref vref_amp vb ibias clk
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rtop arst arstw vout dp_channel
cadc vout 0 2p

* DC PATH FOR READ
* Holds the floating READ node near VOUT for the operating point. It is noiseless because its
* thermal noise would otherwise dominate the read term below 100 kHz.
rhold vout xdut.read 100meg noisy=0

* TRUE DC OPERATING POINT
* Every operating point below is a DC solution (Newton, with gmin stepping where ngspice needs it),
* never the transient fallback. The nodesets start READ and VOUT at the reset level, where the
* reset switch or the read loop with rhold holds them. The held top plates of the unselected cells
* float between two off switches and, at slow_cold, leak only femtoamperes, so without help
* ngspice's gmin and source stepping fail there and it falls back to a transient. rshunt puts 1
* Tohm from every node to ground as their DC path: 10^4 above rhold, a conductance of 1 pS, and
* noiseless. The key nodes are printed from each operating point and once from a power-up
* transient, for comparison.
.option rshunt=1e12
.nodeset v(xdut.read)=0.45 v(vout)=0.45

* FROZEN CHARGE ON READ
* nfrozen = (1 + C_READ/Cf) V(READ) - V(VOUT), the charge left on READ when S_rst opens, over Cf.
* The gain of efrozen_read is set once C_READ/Cf is known.
efrozen_read frozen_read 0 xdut.read 0 1
efrozen nfrozen frozen_read vout 0 -1

.control
save all

* C_READ OVER CF
* READ bus as left by the reset, no cell selected and S_rst open. READ follows VREF_AMP and VOUT
* rises by (1 + C_READ/Cf), after the bench hold resistor is taken out of the Cf branch.
ac lin 1 100k 100k
let ratio = v(vout) / v(xdut.read) - 1
let omega = 2 * pi * frequency
let c_read_ratio = real(ratio * (1 - j(1) / (omega * 100e6 * 1e-12)))
print c_read_ratio
let frozen_gain = 1 + c_read_ratio
alter efrozen_read gain = frozen_gain

set wr_singlescale
set wr_vecnames

* RESET CONFIGURATION
* The narrow switch alone (ARST high, ARSTW low), the state in which the reset charge freezes.
alter earst gain = 1
op
print v(vout) v(xdut.read) v(xdut.xamp.tail) v(xdut.xamp.foldn) v(xdut.xamp.foldp)
noise v(nfrozen) vamp_source dec 20 10k 10g
setplot previous
wrdata noise_reset.txt onoise_spectrum

* READ CONFIGURATION
alter earst gain = 0
alter eselect gain = 1
op
print v(vout) v(xdut.read) v(xdut.xamp.tail) v(xdut.xamp.foldn) v(xdut.xamp.foldp)
noise v(vout) vamp_source dec 20 10k 10g
setplot previous
wrdata noise_read.txt onoise_spectrum

* TRANSIENT CHECK OF THE OPERATING POINT
* Power-up from zero in the reset configuration; its end values sit beside the reset operating
* point above.
alter eselect gain = 0
alter earst gain = 1
tran 5n 3u uic
let tran_vout = v(vout)[length(v(vout)) - 1]
let tran_read = v(xdut.read)[length(v(xdut.read)) - 1]
let tran_tail = v(xdut.xamp.tail)[length(v(xdut.xamp.tail)) - 1]
let tran_foldn = v(xdut.xamp.foldn)[length(v(xdut.xamp.foldn)) - 1]
print tran_vout tran_read tran_tail tran_foldn
.endc
.end
