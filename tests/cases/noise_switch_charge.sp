noise case: charge through a 10 kohm switch across 0.5 pF, whose answer is kT/C
* The noise bench's reset-term method on a circuit with a known answer: the 0 V source sits in
* series with the resistor, its current is integrated on 1 F, and the charge over C is kT/C.
.subckt switch a b
vsense a m 0
rswitch m b 10k
.ends switch
xswitch top 0 switch
chold top 0 0.5p
fcharge 0 charge v.xswitch.vsense 1
ccharge charge 0 1
vdrive drive 0 dc 0 ac 1
rdrive drive 0 1 noisy=0
.option rshunt=1e12
.temp 85
.control
set wr_singlescale
set wr_vecnames
noise v(charge) vdrive dec 100 10k 10g 1
print all > noise_reset_generators.txt
setplot previous
wrdata noise_reset.txt onoise_spectrum
.endc
.end
