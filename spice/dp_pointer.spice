.subckt dp_pointer SCLK RST_N TRIGGER WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8
+ WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15 RSEL0 RSEL1 RSEL2 RSEL3 RSEL4
+ RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15 RTOP
+ ARST ARSTW ADC_SAMPLE VDD VSS

* INPUTS
* The bridges are referred to ground, so VSS must sit at 0 V.
ain [SCLK RST_N TRIGGER] [sclk_d rst_n_d trigger_d] pointer_in
.model pointer_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* CONTROLLER
* The d_cosim delay stands for the routed controller's output delay after SCLK
* at the typical corner, 0.57 to 0.92 ns through its clock tree, clock gates
* and flops, and takes the latest. ivlng runs one Icarus engine per process, so
* a deck can hold only one dp_pointer.
* BUSY, READ_ADDR and REJECTS stay digital (busy_d, read_addr*_d, rejects*_d).
acontroller [sclk_d rst_n_d trigger_d]
+ [wsel0_d wsel1_d wsel2_d wsel3_d wsel4_d wsel5_d wsel6_d wsel7_d wsel8_d
+ wsel9_d wsel10_d wsel11_d wsel12_d wsel13_d wsel14_d wsel15_d rsel0_d rsel1_d
+ rsel2_d rsel3_d rsel4_d rsel5_d rsel6_d rsel7_d rsel8_d rsel9_d rsel10_d
+ rsel11_d rsel12_d rsel13_d rsel14_d rsel15_d rtop_d arst_d arstw_d adc_sample_d
+ busy_d read_addr0_d read_addr1_d read_addr2_d read_addr3_d
+ rejects0_d rejects1_d rejects2_d rejects3_d rejects4_d rejects5_d rejects6_d rejects7_d]
+ pointer_rtl
.model pointer_rtl d_cosim simulation="ivlng" delay=920p
+ sim_args=["$ROOT/build/controller/dp_controller_cosim.vvp"]

* BRIDGES
adac [wsel0_d wsel1_d wsel2_d wsel3_d wsel4_d wsel5_d wsel6_d wsel7_d wsel8_d
+ wsel9_d wsel10_d wsel11_d wsel12_d wsel13_d wsel14_d wsel15_d rsel0_d rsel1_d
+ rsel2_d rsel3_d rsel4_d rsel5_d rsel6_d rsel7_d rsel8_d rsel9_d rsel10_d
+ rsel11_d rsel12_d rsel13_d rsel14_d rsel15_d rtop_d arst_d arstw_d adc_sample_d]
+ [wsel0_a wsel1_a wsel2_a wsel3_a wsel4_a wsel5_a wsel6_a wsel7_a wsel8_a
+ wsel9_a wsel10_a wsel11_a wsel12_a wsel13_a wsel14_a wsel15_a rsel0_a rsel1_a
+ rsel2_a rsel3_a rsel4_a rsel5_a rsel6_a rsel7_a rsel8_a rsel9_a rsel10_a
+ rsel11_a rsel12_a rsel13_a rsel14_a rsel15_a rtop_a arst_a arstw_a adc_sample_a]
+ pointer_out
.model pointer_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)

* OUTPUT BUFFERS
xbuf_wsel0 WSEL0 wsel0_a VDD VSS sg13g2_buf_1
xbuf_wsel1 WSEL1 wsel1_a VDD VSS sg13g2_buf_1
xbuf_wsel2 WSEL2 wsel2_a VDD VSS sg13g2_buf_1
xbuf_wsel3 WSEL3 wsel3_a VDD VSS sg13g2_buf_1
xbuf_wsel4 WSEL4 wsel4_a VDD VSS sg13g2_buf_1
xbuf_wsel5 WSEL5 wsel5_a VDD VSS sg13g2_buf_1
xbuf_wsel6 WSEL6 wsel6_a VDD VSS sg13g2_buf_1
xbuf_wsel7 WSEL7 wsel7_a VDD VSS sg13g2_buf_1
xbuf_wsel8 WSEL8 wsel8_a VDD VSS sg13g2_buf_1
xbuf_wsel9 WSEL9 wsel9_a VDD VSS sg13g2_buf_1
xbuf_wsel10 WSEL10 wsel10_a VDD VSS sg13g2_buf_1
xbuf_wsel11 WSEL11 wsel11_a VDD VSS sg13g2_buf_1
xbuf_wsel12 WSEL12 wsel12_a VDD VSS sg13g2_buf_1
xbuf_wsel13 WSEL13 wsel13_a VDD VSS sg13g2_buf_1
xbuf_wsel14 WSEL14 wsel14_a VDD VSS sg13g2_buf_1
xbuf_wsel15 WSEL15 wsel15_a VDD VSS sg13g2_buf_1
xbuf_rsel0 RSEL0 rsel0_a VDD VSS sg13g2_buf_1
xbuf_rsel1 RSEL1 rsel1_a VDD VSS sg13g2_buf_1
xbuf_rsel2 RSEL2 rsel2_a VDD VSS sg13g2_buf_1
xbuf_rsel3 RSEL3 rsel3_a VDD VSS sg13g2_buf_1
xbuf_rsel4 RSEL4 rsel4_a VDD VSS sg13g2_buf_1
xbuf_rsel5 RSEL5 rsel5_a VDD VSS sg13g2_buf_1
xbuf_rsel6 RSEL6 rsel6_a VDD VSS sg13g2_buf_1
xbuf_rsel7 RSEL7 rsel7_a VDD VSS sg13g2_buf_1
xbuf_rsel8 RSEL8 rsel8_a VDD VSS sg13g2_buf_1
xbuf_rsel9 RSEL9 rsel9_a VDD VSS sg13g2_buf_1
xbuf_rsel10 RSEL10 rsel10_a VDD VSS sg13g2_buf_1
xbuf_rsel11 RSEL11 rsel11_a VDD VSS sg13g2_buf_1
xbuf_rsel12 RSEL12 rsel12_a VDD VSS sg13g2_buf_1
xbuf_rsel13 RSEL13 rsel13_a VDD VSS sg13g2_buf_1
xbuf_rsel14 RSEL14 rsel14_a VDD VSS sg13g2_buf_1
xbuf_rsel15 RSEL15 rsel15_a VDD VSS sg13g2_buf_1
xbuf_rtop RTOP rtop_a VDD VSS sg13g2_buf_2
xbuf_arst ARST arst_a VDD VSS sg13g2_buf_2
xbuf_arstw ARSTW arstw_a VDD VSS sg13g2_buf_2
xbuf_adc_sample ADC_SAMPLE adc_sample_a VDD VSS sg13g2_buf_1

.ends dp_pointer
