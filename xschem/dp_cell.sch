v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {S_w closes only while WSEL, SCLK and SCLK_D are high and opens first, on the falling SCLK edge} 0 -200 0 0 0.3 0.3 {}
T {The sample switch follows SCLK_D, so it opens after S_w} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=BOT}
C {iopin.sym} -440 -400 0 0 {name=p13 lab=TOP}
C {opin.sym} -400 -360 0 0 {name=p1 lab=EN}
C {opin.sym} -400 -320 0 0 {name=p2 lab=ENB}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=READ}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VREF}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VB}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=WSEL}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=RSEL}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=RTOP}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=SCLK}
C {ipin.sym} -400 0 0 0 {name=p10 lab=SCLK_D}
C {iopin.sym} -400 40 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l13 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l14 lab=BOT}
T {Cs, 0.5 pF unit, MIM plate on TOP} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MSW l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l15 lab=TOP}
C {lab_pin.sym} 280 0 0 1 {name=l16 lab=W_EN}
C {lab_pin.sym} 320 30 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 320 0 0 0 {name=l18 lab=VSS}
T {S_w, about 1.3 kOhm at 0.45 V, slow_cold} 360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MSR l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l19 lab=TOP}
C {lab_pin.sym} 580 0 0 1 {name=l20 lab=R_EN}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=READ}
C {lab_pin.sym} 620 0 0 0 {name=l22 lab=VSS}
T {S_r, 1.2 to 13 kOhm at 0.45 V (ff hot to ss cold). Its gate charge, which the amplifier supplies through Cf when S_r closes, takes back part of the charge that S_w leaves on TOP: at 1.25 um the reads at the four corners lie within 0.6 mV of each other. Small gate, because with VDD on it its tunnelling current flows into READ all through a read: 27 pA at fast_hot} 660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MSVB l=0.3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l23 lab=BOT}
C {lab_pin.sym} 880 0 0 1 {name=l24 lab=RSEL}
C {lab_pin.sym} 920 30 0 0 {name=l25 lab=VB}
C {lab_pin.sym} 920 0 0 0 {name=l26 lab=VSS}
T {S_vb, about 1.5 kOhm at 0.5 V, slow_cold. Its resistance noise enters the read like input noise} 960 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MSH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=BOT}
C {lab_pin.sym} 1180 0 0 1 {name=l28 lab=HOLD_B}
C {lab_pin.sym} 1220 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l30 lab=VDD}
T {S_hold parks BOT at VDD} 1260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l31 lab=W_ENB}
C {lab_pin.sym} -20 250 0 1 {name=l32 lab=WSEL}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 20 250 0 0 {name=l34 lab=VDD}
T {NAND3} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=MPW2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 280 0 0 {name=l35 lab=W_ENB}
C {lab_pin.sym} 280 250 0 1 {name=l36 lab=SCLK}
C {lab_pin.sym} 320 220 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 320 250 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MPW3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 0 {name=l39 lab=W_ENB}
C {lab_pin.sym} 580 250 0 1 {name=l40 lab=SCLK_D}
C {lab_pin.sym} 620 220 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 620 250 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MNW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l43 lab=W_ENB}
C {lab_pin.sym} 880 250 0 1 {name=l44 lab=SCLK}
C {lab_pin.sym} 920 280 0 0 {name=l45 lab=W_N1}
C {lab_pin.sym} 920 250 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l47 lab=W_N1}
C {lab_pin.sym} 1180 250 0 1 {name=l48 lab=SCLK_D}
C {lab_pin.sym} 1220 280 0 0 {name=l49 lab=W_N2}
C {lab_pin.sym} 1220 250 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MNW3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l51 lab=W_N2}
C {lab_pin.sym} 1480 250 0 1 {name=l52 lab=WSEL}
C {lab_pin.sym} 1520 280 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1520 250 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l55 lab=W_EN}
C {lab_pin.sym} -20 500 0 1 {name=l56 lab=W_ENB}
C {lab_pin.sym} 20 470 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 20 500 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MNW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l59 lab=W_EN}
C {lab_pin.sym} 280 500 0 1 {name=l60 lab=W_ENB}
C {lab_pin.sym} 320 530 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 320 500 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l63 lab=ENB}
C {lab_pin.sym} 580 500 0 1 {name=l64 lab=WSEL}
C {lab_pin.sym} 620 470 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 620 500 0 0 {name=l66 lab=VDD}
T {NAND2, drives the TG PMOS gate} 660 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l67 lab=ENB}
C {lab_pin.sym} 880 500 0 1 {name=l68 lab=SCLK_D}
C {lab_pin.sym} 920 470 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 920 500 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l71 lab=ENB}
C {lab_pin.sym} 1180 500 0 1 {name=l72 lab=SCLK_D}
C {lab_pin.sym} 1220 530 0 0 {name=l73 lab=E_N1}
C {lab_pin.sym} 1220 500 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l75 lab=E_N1}
C {lab_pin.sym} 1480 500 0 1 {name=l76 lab=WSEL}
C {lab_pin.sym} 1520 530 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1520 500 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MPE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 0 {name=l79 lab=EN}
C {lab_pin.sym} -20 750 0 1 {name=l80 lab=ENB}
C {lab_pin.sym} 20 720 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 20 750 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=MNE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l83 lab=EN}
C {lab_pin.sym} 280 750 0 1 {name=l84 lab=ENB}
C {lab_pin.sym} 320 780 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 320 750 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=MPH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 780 0 0 {name=l87 lab=H_P1}
C {lab_pin.sym} 580 750 0 1 {name=l88 lab=WSEL}
C {lab_pin.sym} 620 720 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 620 750 0 0 {name=l90 lab=VDD}
T {NOR2} 660 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=MPH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 780 0 0 {name=l91 lab=HOLD}
C {lab_pin.sym} 880 750 0 1 {name=l92 lab=RSEL}
C {lab_pin.sym} 920 720 0 0 {name=l93 lab=H_P1}
C {lab_pin.sym} 920 750 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MNH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l95 lab=HOLD}
C {lab_pin.sym} 1180 750 0 1 {name=l96 lab=WSEL}
C {lab_pin.sym} 1220 780 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1220 750 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=MNH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l99 lab=HOLD}
C {lab_pin.sym} 1480 750 0 1 {name=l100 lab=RSEL}
C {lab_pin.sym} 1520 780 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1520 750 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l103 lab=HOLD_B}
C {lab_pin.sym} -20 1000 0 1 {name=l104 lab=HOLD}
C {lab_pin.sym} 20 970 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l107 lab=HOLD_B}
C {lab_pin.sym} 280 1000 0 1 {name=l108 lab=HOLD}
C {lab_pin.sym} 320 1030 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l111 lab=R_ENB}
C {lab_pin.sym} 580 1000 0 1 {name=l112 lab=RSEL}
C {lab_pin.sym} 620 970 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 620 1000 0 0 {name=l114 lab=VDD}
T {NAND2} 660 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=MPR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l115 lab=R_ENB}
C {lab_pin.sym} 880 1000 0 1 {name=l116 lab=RTOP}
C {lab_pin.sym} 920 970 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 920 1000 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l119 lab=R_ENB}
C {lab_pin.sym} 1180 1000 0 1 {name=l120 lab=RTOP}
C {lab_pin.sym} 1220 1030 0 0 {name=l121 lab=R_N1}
C {lab_pin.sym} 1220 1000 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l123 lab=R_N1}
C {lab_pin.sym} 1480 1000 0 1 {name=l124 lab=RSEL}
C {lab_pin.sym} 1520 1030 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 1520 1000 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MPR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1280 0 0 {name=l127 lab=R_EN}
C {lab_pin.sym} -20 1250 0 1 {name=l128 lab=R_ENB}
C {lab_pin.sym} 20 1220 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 20 1250 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=MNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l131 lab=R_EN}
C {lab_pin.sym} 280 1250 0 1 {name=l132 lab=R_ENB}
C {lab_pin.sym} 320 1280 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 320 1250 0 0 {name=l134 lab=VSS}
