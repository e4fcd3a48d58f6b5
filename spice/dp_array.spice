.subckt dp_array VIN READ VOUT VREF VB CLK
+ WSEL0 WSEL1 WSEL2 WSEL3 WSEL4 WSEL5 WSEL6 WSEL7 WSEL8 WSEL9 WSEL10 WSEL11 WSEL12 WSEL13 WSEL14 WSEL15
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15
+ RTOP VDD VSS

* CLOCK
xclock CLK SCLK SCLK_D VDD VSS dp_clock_buffer

* CELLS
xcell0 BOT0 TOP0 EN0 ENB0 READ VREF VB WSEL0 RSEL0 RTOP SCLK SCLK_D VDD VSS dp_cell
xin0 VIN BOT0 EN0 ENB0 VDD VSS dp_sample_switch
xcell1 BOT1 TOP1 EN1 ENB1 READ VREF VB WSEL1 RSEL1 RTOP SCLK SCLK_D VDD VSS dp_cell
xin1 VIN BOT1 EN1 ENB1 VDD VSS dp_sample_switch
xcell2 BOT2 TOP2 EN2 ENB2 READ VREF VB WSEL2 RSEL2 RTOP SCLK SCLK_D VDD VSS dp_cell
xin2 VIN BOT2 EN2 ENB2 VDD VSS dp_sample_switch
xcell3 BOT3 TOP3 EN3 ENB3 READ VREF VB WSEL3 RSEL3 RTOP SCLK SCLK_D VDD VSS dp_cell
xin3 VIN BOT3 EN3 ENB3 VDD VSS dp_sample_switch
xcell4 BOT4 TOP4 EN4 ENB4 READ VREF VB WSEL4 RSEL4 RTOP SCLK SCLK_D VDD VSS dp_cell
xin4 VIN BOT4 EN4 ENB4 VDD VSS dp_sample_switch
xcell5 BOT5 TOP5 EN5 ENB5 READ VREF VB WSEL5 RSEL5 RTOP SCLK SCLK_D VDD VSS dp_cell
xin5 VIN BOT5 EN5 ENB5 VDD VSS dp_sample_switch
xcell6 BOT6 TOP6 EN6 ENB6 READ VREF VB WSEL6 RSEL6 RTOP SCLK SCLK_D VDD VSS dp_cell
xin6 VIN BOT6 EN6 ENB6 VDD VSS dp_sample_switch
xcell7 BOT7 TOP7 EN7 ENB7 READ VREF VB WSEL7 RSEL7 RTOP SCLK SCLK_D VDD VSS dp_cell
xin7 VIN BOT7 EN7 ENB7 VDD VSS dp_sample_switch
xcell8 BOT8 TOP8 EN8 ENB8 READ VREF VB WSEL8 RSEL8 RTOP SCLK SCLK_D VDD VSS dp_cell
xin8 VIN BOT8 EN8 ENB8 VDD VSS dp_sample_switch
xcell9 BOT9 TOP9 EN9 ENB9 READ VREF VB WSEL9 RSEL9 RTOP SCLK SCLK_D VDD VSS dp_cell
xin9 VIN BOT9 EN9 ENB9 VDD VSS dp_sample_switch
xcell10 BOT10 TOP10 EN10 ENB10 READ VREF VB WSEL10 RSEL10 RTOP SCLK SCLK_D VDD VSS dp_cell
xin10 VIN BOT10 EN10 ENB10 VDD VSS dp_sample_switch
xcell11 BOT11 TOP11 EN11 ENB11 READ VREF VB WSEL11 RSEL11 RTOP SCLK SCLK_D VDD VSS dp_cell
xin11 VIN BOT11 EN11 ENB11 VDD VSS dp_sample_switch
xcell12 BOT12 TOP12 EN12 ENB12 READ VREF VB WSEL12 RSEL12 RTOP SCLK SCLK_D VDD VSS dp_cell
xin12 VIN BOT12 EN12 ENB12 VDD VSS dp_sample_switch
xcell13 BOT13 TOP13 EN13 ENB13 READ VREF VB WSEL13 RSEL13 RTOP SCLK SCLK_D VDD VSS dp_cell
xin13 VIN BOT13 EN13 ENB13 VDD VSS dp_sample_switch
xcell14 BOT14 TOP14 EN14 ENB14 READ VREF VB WSEL14 RSEL14 RTOP SCLK SCLK_D VDD VSS dp_cell
xin14 VIN BOT14 EN14 ENB14 VDD VSS dp_sample_switch
xcell15 BOT15 TOP15 EN15 ENB15 READ VREF VB WSEL15 RSEL15 RTOP SCLK SCLK_D VDD VSS dp_cell
xin15 VIN BOT15 EN15 ENB15 VDD VSS dp_sample_switch

* END DUMMIES
* Selects are tied low, so S_hold parks each dummy bottom plate at VDD while its top plate loads READ.
xdummy0 BOT_DUMMY0 TOP_DUMMY0 EN_DUMMY0 ENB_DUMMY0 READ VREF VB VSS VSS VSS SCLK SCLK_D VDD VSS dp_cell
xindummy0 VIN BOT_DUMMY0 EN_DUMMY0 ENB_DUMMY0 VDD VSS dp_sample_switch
xdummy1 BOT_DUMMY1 TOP_DUMMY1 EN_DUMMY1 ENB_DUMMY1 READ VREF VB VSS VSS VSS SCLK SCLK_D VDD VSS dp_cell
xindummy1 VIN BOT_DUMMY1 EN_DUMMY1 ENB_DUMMY1 VDD VSS dp_sample_switch

* FEEDBACK CAPACITOR
xfeedback READ VOUT dp_feedback_cap

.ends dp_array
