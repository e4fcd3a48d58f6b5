v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input folded cascode, single ended} -400 -560 0 0 0.4 0.4 {}
T {Biases come from IBIAS alone, so there is no start-up loop.} -400 -520 0 0 0.25 0.25 {}
T {Sinks track the tail: their reference is a replica of the tail at the tail's own V_SD (MTR, MPR) plus a fixed fold current (MF).} -400 -490 0 0 0.25 0.25 {}
T {Boost on the output cascode only (MA0 to MA4): its loop crosses at 65 to 110 MHz, ten times the read loop (5 to 7 MHz), so it leaves no slow doublet.} -400 -460 0 0 0.25 0.25 {}
T {Supply current 220 uA at typical with the 5 uA of IBIAS; DC gain 58 to 77 dB over 0.35 to 0.65 V at the four corners.} -400 -430 0 0 0.25 0.25 {}
C {ipin.sym} -400 -320 0 0 {name=p1 lab=INN}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=INP}
C {opin.sym} -400 -240 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -200 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MT l=1u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=p7 lab=VDD}
C {lab_pin.sym} 180 120 0 1 {name=p8 lab=VBP}
C {lab_pin.sym} 220 150 0 0 {name=p9 lab=TAIL}
C {lab_pin.sym} 220 120 0 0 {name=p10 lab=VDD}
T {tail, 24 units of MBP: 110 uA at slow_hot, 117 uA at typical; wide and 1 um so it keeps its current with 0.16 V across it at slow_cold} 250 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=M1 l=0.25u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 90 0 0 {name=p11 lab=TAIL}
C {lab_pin.sym} 1080 120 0 1 {name=p12 lab=INN}
C {lab_pin.sym} 1120 150 0 0 {name=p13 lab=FOLDN}
C {lab_pin.sym} 1120 120 0 0 {name=p14 lab=TAIL}
T {pair, 55 uA a side, gm 1.05 mS at slow_hot (read loop crossing 5.4 MHz, tau 30 ns); 120 x 0.25 um keeps C_READ near 0.28 pF, bulk on TAIL for headroom} 1150 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 120 0 0 {name=M2 l=0.25u w=120u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 90 0 0 {name=p15 lab=TAIL}
C {lab_pin.sym} 1980 120 0 1 {name=p16 lab=INP}
C {lab_pin.sym} 2020 150 0 0 {name=p17 lab=FOLDP}
C {lab_pin.sym} 2020 120 0 0 {name=p18 lab=TAIL}
T {matches M1} 2050 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 120 0 0 {name=M3 l=4u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 90 0 0 {name=p19 lab=FOLDN}
C {lab_pin.sym} 2880 120 0 1 {name=p20 lab=SG}
C {lab_pin.sym} 2920 150 0 0 {name=p21 lab=VSS}
C {lab_pin.sym} 2920 120 0 0 {name=p22 lab=VSS}
T {fold sink, 4 units of MSR: half tail plus a fold current of 24 to 29 uA; W/L 3 is the highest overdrive that 0.23 V on FOLD allows (epsilon 0.8 with the mirror)} 2950 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=M4 l=4u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 350 0 0 {name=p23 lab=FOLDP}
C {lab_pin.sym} 180 380 0 1 {name=p24 lab=SG}
C {lab_pin.sym} 220 410 0 0 {name=p25 lab=VSS}
C {lab_pin.sym} 220 380 0 0 {name=p26 lab=VSS}
T {matches M3} 250 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 380 0 0 {name=M5 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 350 0 0 {name=p27 lab=OUT}
C {lab_pin.sym} 1080 380 0 1 {name=p28 lab=VG5}
C {lab_pin.sym} 1120 410 0 0 {name=p29 lab=FOLDN}
C {lab_pin.sym} 1120 380 0 0 {name=p30 lab=VSS}
T {output cascode, weak inversion so OUT reaches 0.35 V with 0.23 V on FOLDN; gate from the boost amplifier MA0 to MA4} 1150 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 380 0 0 {name=M6 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 350 0 0 {name=p31 lab=X}
C {lab_pin.sym} 1980 380 0 1 {name=p32 lab=VBNC}
C {lab_pin.sym} 2020 410 0 0 {name=p33 lab=FOLDP}
C {lab_pin.sym} 2020 380 0 0 {name=p34 lab=VSS}
T {matches M5, fixed gate: X is a low-impedance node and needs no boost} 2050 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 380 0 0 {name=M7 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 350 0 0 {name=p35 lab=VDD}
C {lab_pin.sym} 2880 380 0 1 {name=p36 lab=X}
C {lab_pin.sym} 2920 410 0 0 {name=p37 lab=MIRP}
C {lab_pin.sym} 2920 380 0 0 {name=p38 lab=VDD}
T {mirror, W/L 24: gm 0.23 mS at slow_hot; a higher overdrive (W/L 8) starves the rising slew, because X must then drop below FOLDP to pass three times the fold current} 2950 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 640 0 0 {name=M8 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=p39 lab=VDD}
C {lab_pin.sym} 180 640 0 1 {name=p40 lab=X}
C {lab_pin.sym} 220 670 0 0 {name=p41 lab=MIRN}
C {lab_pin.sym} 220 640 0 0 {name=p42 lab=VDD}
T {matches M7} 250 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 640 0 0 {name=M9 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 610 0 0 {name=p43 lab=MIRP}
C {lab_pin.sym} 1080 640 0 1 {name=p44 lab=VBPC}
C {lab_pin.sym} 1120 670 0 0 {name=p45 lab=X}
C {lab_pin.sym} 1120 640 0 0 {name=p46 lab=VDD}
T {low-voltage cascode of the mirror, weak inversion for swing} 1150 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 640 0 0 {name=M10 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 0 {name=p47 lab=MIRN}
C {lab_pin.sym} 1980 640 0 1 {name=p48 lab=VBPC}
C {lab_pin.sym} 2020 670 0 0 {name=p49 lab=OUT}
C {lab_pin.sym} 2020 640 0 0 {name=p50 lab=VDD}
T {matches M9; OUT reaches 0.65 V at 1.08 V} 2050 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 640 0 0 {name=COUT model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 610 0 0 {name=p51 lab=OUT}
C {lab_pin.sym} 2900 670 0 0 {name=p52 lab=VSS}
T {12.2 pF, with the 2 pF ADC load C_L near 14.2 pF: sets the read-loop noise; 13.4 pF at wcs keeps tau at 30 ns at slow_hot} 2950 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=CT model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=p53 lab=TAIL}
C {lab_pin.sym} 200 930 0 0 {name=p54 lab=VDD}
T {5 pF, shunts tail noise above 60 MHz so that less of it reaches READ through Cgs of M1} 250 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=MTR l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=p55 lab=VDD}
C {lab_pin.sym} 1080 900 0 1 {name=p56 lab=VBP}
C {lab_pin.sym} 1120 930 0 0 {name=p57 lab=TR}
C {lab_pin.sym} 1120 900 0 0 {name=p58 lab=VDD}
T {replica of 3 tail units (one eighth of MT)} 1150 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MPR l=0.25u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=p59 lab=TR}
C {lab_pin.sym} 1980 900 0 1 {name=p60 lab=INP}
C {lab_pin.sym} 2020 930 0 0 {name=p61 lab=SG}
C {lab_pin.sym} 2020 900 0 0 {name=p62 lab=TR}
T {replica of a quarter of M2 at the same current density and gate, so TR sits at V(TAIL) and MTR at the tail's own V_SD; carries tail/8} 2050 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 900 0 0 {name=MF l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 870 0 0 {name=p63 lab=VDD}
C {lab_pin.sym} 2880 900 0 1 {name=p64 lab=VBP}
C {lab_pin.sym} 2920 930 0 0 {name=p65 lab=SG}
C {lab_pin.sym} 2920 900 0 0 {name=p66 lab=VDD}
T {fixed fold current, 1.25 units of MBP (6 to 7 uA); four times it is the fold branch current at every corner} 2950 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1160 0 0 {name=MSC l=1u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=p67 lab=SG}
C {lab_pin.sym} 180 1160 0 1 {name=p68 lab=VBNC}
C {lab_pin.sym} 220 1190 0 0 {name=p69 lab=SD}
C {lab_pin.sym} 220 1160 0 0 {name=p70 lab=VSS}
T {replica of M6 at its current density, holds SD at the fold-node voltage so MSR sees the sinks' V_DS} 250 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1160 0 0 {name=MSR l=4u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1130 0 0 {name=p71 lab=SD}
C {lab_pin.sym} 1080 1160 0 1 {name=p72 lab=SG}
C {lab_pin.sym} 1120 1190 0 0 {name=p73 lab=VSS}
C {lab_pin.sym} 1120 1160 0 0 {name=p74 lab=VSS}
T {sink unit, wide-swing cascode mirror into M3 and M4 (1:4): sinks = tail/2 + 4 x I(MF), so they track the tail} 1150 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1160 0 0 {name=MA0 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 0 {name=p75 lab=VDD}
C {lab_pin.sym} 1980 1160 0 1 {name=p76 lab=VBP}
C {lab_pin.sym} 2020 1190 0 0 {name=p77 lab=AS}
C {lab_pin.sym} 2020 1160 0 0 {name=p78 lab=VDD}
T {boost tail, 2 units of MBP, 11 uA} 2050 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1160 0 0 {name=MA1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1130 0 0 {name=p79 lab=AS}
C {lab_pin.sym} 2880 1160 0 1 {name=p80 lab=RN}
C {lab_pin.sym} 2920 1190 0 0 {name=p81 lab=AM}
C {lab_pin.sym} 2920 1160 0 0 {name=p82 lab=AS}
T {boost pair, holds FOLDN at V(RN); its loop crosses at 65 to 110 MHz with 56 to 69 deg, ten times the read loop, and gives 16 to 23 dB} 2950 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1420 0 0 {name=MA2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1390 0 0 {name=p83 lab=AS}
C {lab_pin.sym} 180 1420 0 1 {name=p84 lab=FOLDN}
C {lab_pin.sym} 220 1450 0 0 {name=p85 lab=VG5}
C {lab_pin.sym} 220 1420 0 0 {name=p86 lab=AS}
T {matches MA1} 250 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1420 0 0 {name=MA3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1390 0 0 {name=p87 lab=AM}
C {lab_pin.sym} 1080 1420 0 1 {name=p88 lab=AM}
C {lab_pin.sym} 1120 1450 0 0 {name=p89 lab=VSS}
C {lab_pin.sym} 1120 1420 0 0 {name=p90 lab=VSS}
T {boost mirror, W/L 0.5: low gm so it adds little noise} 1150 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1420 0 0 {name=MA4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1390 0 0 {name=p91 lab=VG5}
C {lab_pin.sym} 1980 1420 0 1 {name=p92 lab=AM}
C {lab_pin.sym} 2020 1450 0 0 {name=p93 lab=VSS}
C {lab_pin.sym} 2020 1420 0 0 {name=p94 lab=VSS}
T {matches MA3} 2050 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1420 0 0 {name=MB0 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1390 0 0 {name=p95 lab=IBIAS}
C {lab_pin.sym} 2880 1420 0 1 {name=p96 lab=IBIAS}
C {lab_pin.sym} 2920 1450 0 0 {name=p97 lab=VSS}
C {lab_pin.sym} 2920 1420 0 0 {name=p98 lab=VSS}
T {unit, sinks IBIAS (5 uA)} 2950 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1680 0 0 {name=MB1 l=4u w=7.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1650 0 0 {name=p99 lab=VBP}
C {lab_pin.sym} 180 1680 0 1 {name=p100 lab=IBIAS}
C {lab_pin.sym} 220 1710 0 0 {name=p101 lab=VSS}
C {lab_pin.sym} 220 1680 0 0 {name=p102 lab=VSS}
T {0.9 unit, trims the tail to 117 uA at typical} 250 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1680 0 0 {name=MBP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1650 0 0 {name=p103 lab=VDD}
C {lab_pin.sym} 1080 1680 0 1 {name=p104 lab=VBP}
C {lab_pin.sym} 1120 1710 0 0 {name=p105 lab=VBP}
C {lab_pin.sym} 1120 1680 0 0 {name=p106 lab=VDD}
T {PMOS unit of MT, MTR, MF, MA0 and MB2} 1150 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1680 0 0 {name=MB2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1650 0 0 {name=p107 lab=VDD}
C {lab_pin.sym} 1980 1680 0 1 {name=p108 lab=VBP}
C {lab_pin.sym} 2020 1710 0 0 {name=p109 lab=VBNC}
C {lab_pin.sym} 2020 1680 0 0 {name=p110 lab=VDD}
T {5 uA into the cascode bias} 2050 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1680 0 0 {name=MCN l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1650 0 0 {name=p111 lab=VBNC}
C {lab_pin.sym} 2880 1680 0 1 {name=p112 lab=VBNC}
C {lab_pin.sym} 2920 1710 0 0 {name=p113 lab=RN}
C {lab_pin.sym} 2920 1680 0 0 {name=p114 lab=VSS}
T {replica of M6 at about its current density, a quarter of its width} 2950 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1940 0 0 {name=RN w=0.5e-6 l=88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1910 0 0 {name=p115 lab=RN}
C {lab_pin.sym} 200 1970 0 0 {name=p116 lab=VSS}
T {46 kohm, 5 uA put FOLDN and FOLDP near 0.22 V, the boost reference} 250 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1940 0 0 {name=MB3 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1910 0 0 {name=p117 lab=VBPC}
C {lab_pin.sym} 1080 1940 0 1 {name=p118 lab=IBIAS}
C {lab_pin.sym} 1120 1970 0 0 {name=p119 lab=VSS}
C {lab_pin.sym} 1120 1940 0 0 {name=p120 lab=VSS}
T {5 uA from the mirror cascode bias} 1150 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1940 0 0 {name=MCP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1910 0 0 {name=p121 lab=RP}
C {lab_pin.sym} 1980 1940 0 1 {name=p122 lab=VBPC}
C {lab_pin.sym} 2020 1970 0 0 {name=p123 lab=VBPC}
C {lab_pin.sym} 2020 1940 0 0 {name=p124 lab=VDD}
T {replica of M9 at a lower current density, so M7 and M8 keep their V_SD} 2050 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 1940 0 0 {name=RP w=0.5e-6 l=115e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 1910 0 0 {name=p125 lab=VDD}
C {lab_pin.sym} 2900 1970 0 0 {name=p126 lab=RP}
T {60 kohm, gives M7 and M8 about 0.27 V} 2950 1920 0 0 0.2 0.2 {}
