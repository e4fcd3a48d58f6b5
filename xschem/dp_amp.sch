v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input folded cascode, single ended} -400 -560 0 0 0.4 0.4 {}
T {Biases come from IBIAS alone, so there is no start-up loop.} -400 -520 0 0 0.25 0.25 {}
T {MA0..MA4 regulate the output cascode, which lifts the gain from about 55 dB to over 70 dB.} -400 -490 0 0 0.25 0.25 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INN}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=INP}
C {opin.sym} -400 -320 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=1u w=144u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p7 lab=TAIL}
C {lab_pin.sym} -20 0 0 1 {name=p8 lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=p9 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=p10 lab=VDD}
T {tail 100 uA, 18 units of MBP} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1 l=0.25u w=150u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=p11 lab=FOLDN}
C {lab_pin.sym} -20 200 0 1 {name=p12 lab=INN}
C {lab_pin.sym} 20 170 0 0 {name=p13 lab=TAIL}
C {lab_pin.sym} 20 200 0 0 {name=p14 lab=TAIL}
T {50 uA, gm 1 mS at slow_hot, bulk on TAIL for headroom. L 0.25 um keeps Cgs low, because it couples TAIL noise into READ} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=M2 l=0.25u w=150u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=p15 lab=FOLDP}
C {lab_pin.sym} 300 200 0 1 {name=p16 lab=INP}
C {lab_pin.sym} 340 170 0 0 {name=p17 lab=TAIL}
C {lab_pin.sym} 340 200 0 0 {name=p18 lab=TAIL}
T {matches M1} 370 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M3 l=4u w=88u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p19 lab=FOLDN}
C {lab_pin.sym} -20 600 0 1 {name=p20 lab=IBIAS}
C {lab_pin.sym} 20 630 0 0 {name=p21 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=p22 lab=VSS}
T {fold sink 11 units, 55 uA, long for noise and ro} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 600 0 0 {name=M4 l=4u w=88u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=p23 lab=FOLDP}
C {lab_pin.sym} 300 600 0 1 {name=p24 lab=IBIAS}
C {lab_pin.sym} 340 630 0 0 {name=p25 lab=VSS}
C {lab_pin.sym} 340 600 0 0 {name=p26 lab=VSS}
T {matches M3} 370 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=p27 lab=OUT}
C {lab_pin.sym} -20 400 0 1 {name=p28 lab=VG5}
C {lab_pin.sym} 20 430 0 0 {name=p29 lab=FOLDN}
C {lab_pin.sym} 20 400 0 0 {name=p30 lab=VSS}
T {output cascode, weak inversion for swing} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 400 0 0 {name=M6 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 370 0 0 {name=p31 lab=X}
C {lab_pin.sym} 300 400 0 1 {name=p32 lab=VBNC}
C {lab_pin.sym} 340 430 0 0 {name=p33 lab=FOLDP}
C {lab_pin.sym} 340 400 0 0 {name=p34 lab=VSS}
T {matches M5} 370 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M7 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=p35 lab=MIRP}
C {lab_pin.sym} 620 0 0 1 {name=p36 lab=X}
C {lab_pin.sym} 660 -30 0 0 {name=p37 lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=p38 lab=VDD}
T {mirror, wide for low vdsat} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M8 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=p39 lab=MIRN}
C {lab_pin.sym} 940 0 0 1 {name=p40 lab=X}
C {lab_pin.sym} 980 -30 0 0 {name=p41 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=p42 lab=VDD}
T {matches M7} 1010 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=M9 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=p43 lab=X}
C {lab_pin.sym} 620 200 0 1 {name=p44 lab=VBPC}
C {lab_pin.sym} 660 170 0 0 {name=p45 lab=MIRP}
C {lab_pin.sym} 660 200 0 0 {name=p46 lab=VDD}
T {low-voltage cascode mirror} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M10 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=p47 lab=OUT}
C {lab_pin.sym} 940 200 0 1 {name=p48 lab=VBPC}
C {lab_pin.sym} 980 170 0 0 {name=p49 lab=MIRN}
C {lab_pin.sym} 980 200 0 0 {name=p50 lab=VDD}
T {matches M9} 1010 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 600 0 0 {name=COUT model=cap_cmim w=85.6e-6 l=85.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=p51 lab=OUT}
C {lab_pin.sym} 960 630 0 0 {name=p52 lab=VSS}
T {11 pF, sets the load for noise, with the pair gm scaled to keep the read loop near 5 MHz} 1010 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MA0 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=p53 lab=AS}
C {lab_pin.sym} 1260 0 0 1 {name=p54 lab=VBP}
C {lab_pin.sym} 1300 -30 0 0 {name=p55 lab=VDD}
C {lab_pin.sym} 1300 0 0 0 {name=p56 lab=VDD}
T {5 uA} 1330 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=MA1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=p57 lab=AM}
C {lab_pin.sym} 1260 200 0 1 {name=p58 lab=RN}
C {lab_pin.sym} 1300 170 0 0 {name=p59 lab=AS}
C {lab_pin.sym} 1300 200 0 0 {name=p60 lab=AS}
T {boost pair, FOLDN held at V(RN)} 1330 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MA2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=p61 lab=VG5}
C {lab_pin.sym} 1580 200 0 1 {name=p62 lab=FOLDN}
C {lab_pin.sym} 1620 170 0 0 {name=p63 lab=AS}
C {lab_pin.sym} 1620 200 0 0 {name=p64 lab=AS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=MA3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=p65 lab=AM}
C {lab_pin.sym} 1260 400 0 1 {name=p66 lab=AM}
C {lab_pin.sym} 1300 430 0 0 {name=p67 lab=VSS}
C {lab_pin.sym} 1300 400 0 0 {name=p68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MA4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=p69 lab=VG5}
C {lab_pin.sym} 1580 400 0 1 {name=p70 lab=AM}
C {lab_pin.sym} 1620 430 0 0 {name=p71 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=p72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 600 0 0 {name=MB0 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 0 {name=p73 lab=IBIAS}
C {lab_pin.sym} 1900 600 0 1 {name=p74 lab=IBIAS}
C {lab_pin.sym} 1940 630 0 0 {name=p75 lab=VSS}
C {lab_pin.sym} 1940 600 0 0 {name=p76 lab=VSS}
T {unit, sinks IBIAS} 1970 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 600 0 0 {name=MB1 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 570 0 0 {name=p77 lab=VBP}
C {lab_pin.sym} 2220 600 0 1 {name=p78 lab=IBIAS}
C {lab_pin.sym} 2260 630 0 0 {name=p79 lab=VSS}
C {lab_pin.sym} 2260 600 0 0 {name=p80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MBP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=p81 lab=VBP}
C {lab_pin.sym} 2220 0 0 1 {name=p82 lab=VBP}
C {lab_pin.sym} 2260 -30 0 0 {name=p83 lab=VDD}
C {lab_pin.sym} 2260 0 0 0 {name=p84 lab=VDD}
T {PMOS unit} 2290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=MB2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 30 0 0 {name=p85 lab=VBNC}
C {lab_pin.sym} 2540 0 0 1 {name=p86 lab=VBP}
C {lab_pin.sym} 2580 -30 0 0 {name=p87 lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=p88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 400 0 0 {name=MCN l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 370 0 0 {name=p89 lab=VBNC}
C {lab_pin.sym} 2540 400 0 1 {name=p90 lab=VBNC}
C {lab_pin.sym} 2580 430 0 0 {name=p91 lab=RN}
C {lab_pin.sym} 2580 400 0 0 {name=p92 lab=VSS}
T {replica of M6 at half current} 2610 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2580 600 0 0 {name=RN w=0.5e-6 l=80e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2580 570 0 0 {name=p93 lab=RN}
C {lab_pin.sym} 2580 630 0 0 {name=p94 lab=VSS}
T {42 kohm, 5 uA puts FOLDN and FOLDP near 0.21 V} 2630 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 600 0 0 {name=MB3 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 570 0 0 {name=p95 lab=VBPC}
C {lab_pin.sym} 2860 600 0 1 {name=p96 lab=IBIAS}
C {lab_pin.sym} 2900 630 0 0 {name=p97 lab=VSS}
C {lab_pin.sym} 2900 600 0 0 {name=p98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 200 0 0 {name=MCP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 230 0 0 {name=p99 lab=VBPC}
C {lab_pin.sym} 2860 200 0 1 {name=p100 lab=VBPC}
C {lab_pin.sym} 2900 170 0 0 {name=p101 lab=RP}
C {lab_pin.sym} 2900 200 0 0 {name=p102 lab=VDD}
T {replica of M9 at half current} 2930 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 -200 0 0 {name=RP w=0.5e-6 l=90e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -230 0 0 {name=p103 lab=VDD}
C {lab_pin.sym} 2900 -170 0 0 {name=p104 lab=RP}
T {47 kohm, gives M7 and M8 about 0.24 V} 2950 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 -200 0 0 {name=CT model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=p105 lab=TAIL}
C {lab_pin.sym} 320 -170 0 0 {name=p106 lab=VDD}
T {5 pF, shunts tail noise above 60 MHz so that less of it reaches READ through Cgs of M1} 370 -220 0 0 0.2 0.2 {}
