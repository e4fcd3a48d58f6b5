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
.include $ROOT/benches/idle_selects.spice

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
* noiseless. The key nodes are printed from each operating point; the start-up bench shows the
* same reset level reached from power-up.
.option rshunt=1e12
.nodeset v(xdut.read)=0.45 v(vout)=0.45

* CHARGE THROUGH THE RESET SWITCH
* The charge left on READ when S_rst opens is the charge that has passed the switch: its current,
* from the 0 V source in series with it in dp_channel, integrated on 1 F. V(charge) is that charge
* in coulombs, and its .noise output over Cs is the reset term at the input.
fcharge 0 charge v.xdut.vrst_sense 1
ccharge charge 0 1

* CAPACITANCE PROBE
* An AC current into READ, off except in the Cf measurement below.
icf_probe 0 xdut.read dc 0 ac 0

.control
save all
set wr_singlescale
set wr_vecnames

* C_READ OVER CF
* READ bus as left by the reset, no cell selected and S_rst open. READ follows VREF_AMP and VOUT
* rises by (1 + C_READ/Cf), after the bench hold resistor is taken out of the Cf branch.
ac lin 1 100k 100k
let ratio = v(vout) / v(xdut.read) - 1
let omega = 2 * pi * frequency
let c_read_ratio = real(ratio * (1 - j(1) / (omega * 100e6 * 1e-12)))
set c_read_value = "$&c_read_ratio"

* CF
* The same state with 1 A AC into READ: it flows through Cf and rhold, and through C_READ by the
* little that READ moves. The admittance 1 / (V(READ) - V(VOUT) + C_READ/Cf V(READ)) is
* 1/rhold + j omega Cf.
alter @vamp_source[acmag] = 0
alter @icf_probe[acmag] = 1
ac lin 1 100k 100k
let omega = 2 * pi * frequency
let c_read_ratio = $c_read_value
let cf = imag(1 / (v(xdut.read) - v(vout) + c_read_ratio * v(xdut.read))) / omega
set cf_value = "$&cf"
alter @icf_probe[acmag] = 0

* CS
* Cell 0 selected for read with S_rst open, and 1 V AC on VB: the charge that Cs passes into READ
* goes to Cf, rhold and C_READ, and Cs is that current over j omega (V(VB) - V(READ)).
alter eselect gain = 1
alter @vb_source[acmag] = 1
ac lin 1 100k 100k
let omega = 2 * pi * frequency
let c_read_ratio = $c_read_value
let cf = $cf_value
let into_read = (v(xdut.read) - v(vout)) * (j(1) * omega * cf + 1 / 100e6) + j(1) * omega * cf * c_read_ratio * v(xdut.read)
let cs = real(into_read / (j(1) * omega * (v(vb) - v(xdut.read))))
alter @vb_source[acmag] = 0
alter eselect gain = 0
print c_read_ratio cf cs > capacitances.txt
alter @vamp_source[acmag] = 1

* RESET CONFIGURATION
* The narrow switch alone (ARST high, ARSTW low), the state in which the reset charge freezes. The
* output is the charge through the switch. The last argument makes ngspice integrate every noise
* generator over the band, into the plot that is current after the analysis.
alter earst gain = 1
op
print v(vout) v(xdut.read) v(xdut.xamp.tail) v(xdut.xamp.foldn) v(xdut.xamp.foldp)
noise v(charge) vamp_source dec 100 10k 10g 1
print all > noise_reset_generators.txt
setplot previous
wrdata noise_reset.txt onoise_spectrum

* READ CONFIGURATION
alter earst gain = 0
alter eselect gain = 1
op
print v(vout) v(xdut.read) v(xdut.xamp.tail) v(xdut.xamp.foldn) v(xdut.xamp.foldp)
noise v(vout) vamp_source dec 100 10k 10g 1
print all > noise_read_generators.txt
setplot previous
wrdata noise_read.txt onoise_spectrum

.endc
.end
