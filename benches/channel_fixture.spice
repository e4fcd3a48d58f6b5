* SUPPLIES
vsupply vdd 0 {vdd}
ibias_source vdd ibias 5u

* REFERENCES
vref_source vref_src 0 0.45
rref vref_src vref 100
vamp_source vamp_src 0 0.45
ramp vamp_src vref_amp 100
vb_source vb_src 0 0.5
rb vb_src vb 100

* CLOCK AND INPUT
vclock clk_src 0 pulse(0 {vdd} 0 0.3n 0.3n 47.775n 96.15n)
rclock clk_src clk 50
rin vin_src vin 50

* CHANNEL AND ADC LOAD
xdut vdd 0 vin vref vref_amp vb ibias clk
+ wsel0 wsel1 wsel2 wsel3 wsel4 wsel5 wsel6 wsel7 wsel8 wsel9 wsel10 wsel11 wsel12 wsel13 wsel14 wsel15
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7 rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rtop arst arstw vout dp_channel
cadc vout 0 2p
