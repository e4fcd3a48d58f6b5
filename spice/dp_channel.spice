.include dp_array.spice

.subckt dp_channel VDD VSS VIN VREF VREF_AMP VB IBIAS CLK
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15
+ RTOP ARST ARSTW VOUT

* ARRAY AND FEEDBACK CAPACITOR
xarray VIN READ VOUT VREF VB CLK
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15
+ RTOP VDD VSS dp_array

* AMPLIFIER AND RESET
xamp READ VREF_AMP VOUT IBIAS VDD VSS dp_amp
xreset RSTA VOUT ARST ARSTW VDD VSS dp_reset_switch
* 0 V in series with the reset switch: the noise bench integrates the charge that passes it
vrst_sense READ RSTA 0

* REFERENCE DECOUPLING
* 58 x 58 um MIM, 5 pF on each reference pin
xdecref VREF VSS cap_cmim w=58u l=58u
xdecamp VREF_AMP VSS cap_cmim w=58u l=58u
xdecvb VB VSS cap_cmim w=58u l=58u
.ends dp_channel
