v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input folded cascode, single ended} -400 -560 0 0 0.4 0.4 {}
T {Biases come from IBIAS alone, with no filtered line and no timer. The cascode gates sit on diode-connected lines: VBNC from MCN, VBPC from MCP and RP, and the boost reference SD is the drain of the sink replica (MSC, MSR).} -400 -520 0 0 0.25 0.25 {}
T {Sinks track the tail: their reference is a replica of the tail at the tail's own V_SD (MTR, MPR) plus a fixed fold current (MF).} -400 -490 0 0 0.25 0.25 {}
T {Only the output cascode is boosted (MA0 to MA4 on M5, 2.4 to 2.8 uA), which holds FOLDN at V(SD); M6 drives the low-impedance node X and needs none. The stability bench measures the boost loop through VPN.} -400 -460 0 0 0.25 0.25 {}
T {Channel power 262.1 uW at typical (channel bench); DC gain 67.6 to 78.8 dB over OUT 0.35 to 0.65 V at the four corners, least at slow_hot with OUT at 0.65 V (stability bench).} -400 -430 0 0 0.25 0.25 {}
C {ipin.sym} -400 -320 0 0 {name=p1 lab=INN}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=INP}
C {opin.sym} -400 -240 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -200 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MT l=1u w=224u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 0 {name=p7 lab=TAIL}
C {lab_pin.sym} 180 120 0 1 {name=p8 lab=VBP}
C {lab_pin.sym} 220 90 0 0 {name=p9 lab=VDD}
C {lab_pin.sym} 220 120 0 0 {name=p10 lab=VDD}
T {tail, 28 units of MBP: 129 uA at slow_hot, 148 uA at fast_hot; wide and 1 um so it keeps its current with 0.17 V across it at slow_cold. Its gm sets C_L for the settling limit} 250 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=M1 l=0.22u w=240u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 150 0 0 {name=p11 lab=FOLDN}
C {lab_pin.sym} 1080 120 0 1 {name=p12 lab=INN}
C {lab_pin.sym} 1120 90 0 0 {name=p13 lab=TAIL}
C {lab_pin.sym} 1120 120 0 0 {name=p14 lab=TAIL}
T {pair, 65 uA a side at slow_hot, gm about 1.4 mS (stability bench); 240 x 0.22 um in 18 fingers of 13.3 um, 1.65 times the gate of 160 x 0.2 um, for less flicker; at 0.25 um the lower gm cost more than the flicker gained. C_READ/Cf is 0.24 to 0.29 (noise bench), inside 0.35 pF. Wider fingers raise |Vth|, which the tail cannot spare at slow_cold. Bulk on TAIL for headroom} 1150 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 120 0 0 {name=M2 l=0.22u w=240u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 150 0 0 {name=p15 lab=FOLDP}
C {lab_pin.sym} 1980 120 0 1 {name=p16 lab=INP}
C {lab_pin.sym} 2020 90 0 0 {name=p17 lab=TAIL}
C {lab_pin.sym} 2020 120 0 0 {name=p18 lab=TAIL}
T {matches M1} 2050 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 120 0 0 {name=M3 l=4u w=147.03u ng=39 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 90 0 0 {name=p19 lab=FOLDN}
C {lab_pin.sym} 2880 120 0 1 {name=p20 lab=SG}
C {lab_pin.sym} 2920 150 0 0 {name=p21 lab=VSS}
C {lab_pin.sym} 2920 120 0 0 {name=p22 lab=VSS}
T {fold sink, 13 units of MSR at the same 3.77 um finger: half tail plus 13 x I(MF). W/L 37 at L 4 um keeps it out of triode with the fold node near 0.2 V, which leaves M5 room with OUT at 0.35 V; at W/L 18 it needed 0.22 V at slow_hot and M5 went into triode} 2950 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=M4 l=4u w=147.03u ng=39 m=1 model=sg13_lv_nmos spiceprefix=X}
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
T {output cascode, W/L 32 in weak inversion so OUT reaches 0.35 V with the fold node near 0.2 V; gate from the boost MA0 to MA4. At 64 um, with more gate on VG5, the boost came back too slowly from the slewing of a reset at slow_hot and the next read landed 1.2 mV off} 1150 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 380 0 0 {name=M6 l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 350 0 0 {name=p31 lab=X}
C {lab_pin.sym} 1980 380 0 1 {name=p32 lab=VBNC}
C {lab_pin.sym} 2020 410 0 0 {name=p33 lab=FOLDP}
C {lab_pin.sym} 2020 380 0 0 {name=p34 lab=VSS}
T {matches M5; gate on VBNC. It drives X, a low-impedance node, so it needs no boost; without one the read loop crosses about 8% lower} 2050 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 380 0 0 {name=M7 l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 410 0 0 {name=p35 lab=MIRP}
C {lab_pin.sym} 2880 380 0 1 {name=p36 lab=X}
C {lab_pin.sym} 2920 350 0 0 {name=p37 lab=VDD}
C {lab_pin.sym} 2920 380 0 0 {name=p38 lab=VDD}
T {mirror, W/L 6 at L 2 um: gm 0.11 to 0.12 mS, about 0.08 of the pair gm; four times the gate of 6 x 1 um for half its flicker. A lower W/L slows the rising slew, because X must drop further to pass three times the fold current} 2950 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 640 0 0 {name=M8 l=2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=p39 lab=MIRN}
C {lab_pin.sym} 180 640 0 1 {name=p40 lab=X}
C {lab_pin.sym} 220 610 0 0 {name=p41 lab=VDD}
C {lab_pin.sym} 220 640 0 0 {name=p42 lab=VDD}
T {matches M7} 250 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 640 0 0 {name=M9 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=p43 lab=X}
C {lab_pin.sym} 1080 640 0 1 {name=p44 lab=VBPC}
C {lab_pin.sym} 1120 610 0 0 {name=p45 lab=MIRP}
C {lab_pin.sym} 1120 640 0 0 {name=p46 lab=VDD}
T {low-voltage cascode of the mirror, wide for weak inversion, so M8 at W/L 6 and M10 both fit under OUT at 0.65 V} 1150 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 640 0 0 {name=M10 l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=p47 lab=OUT}
C {lab_pin.sym} 1980 640 0 1 {name=p48 lab=VBPC}
C {lab_pin.sym} 2020 610 0 0 {name=p49 lab=MIRN}
C {lab_pin.sym} 2020 640 0 0 {name=p50 lab=VDD}
T {matches M9; OUT reaches 0.65 V at 1.08 V} 2050 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 640 0 0 {name=COUT model=cap_cmim w=110e-6 l=110e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 610 0 0 {name=p51 lab=OUT}
C {lab_pin.sym} 2900 670 0 0 {name=p52 lab=VSS}
T {18.2 pF: with the 2 pF ADC load C_L is about 20.2 pF at typical, 22 pF at wcs and 18.4 pF at bcs, which sets the read-loop noise. At 19.7 pF the slow_hot read settled in 284 ns, because the unboosted mirror side and the wider sinks cost about 8% of the read loop's crossing} 2950 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=CT model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=p53 lab=TAIL}
C {lab_pin.sym} 200 930 0 0 {name=p54 lab=VDD}
T {5 pF, shunts tail noise above 60 MHz so that less of it reaches READ through Cgs of M1} 250 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=MTR l=1u w=8.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 930 0 0 {name=p55 lab=TR}
C {lab_pin.sym} 1080 900 0 1 {name=p56 lab=VBP}
C {lab_pin.sym} 1120 870 0 0 {name=p57 lab=VDD}
C {lab_pin.sym} 1120 900 0 0 {name=p58 lab=VDD}
T {replica of one twenty-sixth of the tail, 28/26 of a unit} 1150 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MPR l=0.22u w=18.46u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=p59 lab=SG}
C {lab_pin.sym} 1980 900 0 1 {name=p60 lab=INP}
C {lab_pin.sym} 2020 870 0 0 {name=p61 lab=TR}
C {lab_pin.sym} 2020 900 0 0 {name=p62 lab=TR}
T {replica of M2 at 1/13 of its width, same current density and gate, so TR sits at V(TAIL) and MTR at the tail's own V_SD; carries tail/26} 2050 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 900 0 0 {name=MF l=1u w=2.17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 930 0 0 {name=p63 lab=SG}
C {lab_pin.sym} 2880 900 0 1 {name=p64 lab=VBP}
C {lab_pin.sym} 2920 870 0 0 {name=p65 lab=VDD}
C {lab_pin.sym} 2920 900 0 0 {name=p66 lab=VDD}
T {fixed fold current, 0.27 units of MBP (1.4 to 1.6 uA); with the sink mirror matched finger for finger, each fold branch carries 16.4 to 22.1 uA (stability bench)} 2950 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1160 0 0 {name=MSC l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1130 0 0 {name=p67 lab=SG}
C {lab_pin.sym} 180 1160 0 1 {name=p68 lab=VBNC}
C {lab_pin.sym} 220 1190 0 0 {name=p69 lab=SD}
C {lab_pin.sym} 220 1160 0 0 {name=p70 lab=VSS}
T {replica of M6 at its current density, on VBNC like M6, so SD sits at the voltage of FOLDP and MSR sees the sinks' V_DS} 250 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1160 0 0 {name=MSR l=4u w=11.31u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1130 0 0 {name=p71 lab=SD}
C {lab_pin.sym} 1080 1160 0 1 {name=p72 lab=SG}
C {lab_pin.sym} 1120 1190 0 0 {name=p73 lab=VSS}
C {lab_pin.sym} 1120 1160 0 0 {name=p74 lab=VSS}
T {sink unit, three fingers of the same 3.77 um as M3: wide-swing cascode mirror into M3 and M4 (1:13), sinks = tail/2 + 13 x I(MF), so they track the tail. With unequal fingers the mirror lost up to 13% at slow_cold} 1150 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1160 0 0 {name=MA0 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1190 0 0 {name=p75 lab=AS}
C {lab_pin.sym} 1980 1160 0 1 {name=p76 lab=VBP}
C {lab_pin.sym} 2020 1130 0 0 {name=p77 lab=VDD}
C {lab_pin.sym} 2020 1160 0 0 {name=p78 lab=VDD}
T {boost tail, 1.5 units of MBP (7 to 8 uA): the loop crosses at 42 to 54 MHz, 6.9 to 8.5 times the read loop, with 62 to 70 deg (stability bench). At half a unit the boost group was 61 uV at the input at slow_hot (noise bench) and MA2 sat in triode at the hot corners} 2050 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1160 0 0 {name=MA1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1190 0 0 {name=p79 lab=AM}
C {lab_pin.sym} 2880 1160 0 1 {name=p80 lab=SD}
C {lab_pin.sym} 2920 1130 0 0 {name=p81 lab=AS}
C {lab_pin.sym} 2920 1160 0 0 {name=p82 lab=AS}
T {boost pair, holds FOLDN at V(SD), the replica of the fold node. W/L 4 at 1 um, so its V_SG keeps MA2 out of triode with VG5 high at the hot corners, where 8 x 0.5 um did not} 2950 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1420 0 0 {name=MA2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1450 0 0 {name=p83 lab=VG5}
C {lab_pin.sym} 180 1420 0 1 {name=p84 lab=FBN}
C {lab_pin.sym} 220 1390 0 0 {name=p85 lab=AS}
C {lab_pin.sym} 220 1420 0 0 {name=p86 lab=AS}
T {matches MA1} 250 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1420 0 0 {name=MA3 l=1.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1390 0 0 {name=p87 lab=AM}
C {lab_pin.sym} 1080 1420 0 1 {name=p88 lab=AM}
C {lab_pin.sym} 1120 1450 0 0 {name=p89 lab=VSS}
C {lab_pin.sym} 1120 1420 0 0 {name=p90 lab=VSS}
T {boost mirror, W/L 0.83: low gm so it adds little noise, and AM sits near VG5 so both halves of the pair keep their V_SD} 1150 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1420 0 0 {name=MA4 l=1.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1390 0 0 {name=p91 lab=VG5}
C {lab_pin.sym} 1980 1420 0 1 {name=p92 lab=AM}
C {lab_pin.sym} 2020 1450 0 0 {name=p93 lab=VSS}
C {lab_pin.sym} 2020 1420 0 0 {name=p94 lab=VSS}
T {matches MA3} 2050 1400 0 0 0.2 0.2 {}
C {vsource.sym} 2900 1420 0 0 {name=VPN value=0 savecurrent=false}
C {lab_pin.sym} 2900 1390 0 0 {name=p95 lab=FBN}
C {lab_pin.sym} 2900 1450 0 0 {name=p96 lab=FOLDN}
T {0 V: the boost senses FOLDN through it; the stability bench drives its AC value to measure that loop} 2950 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1680 0 0 {name=MB0 l=4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1650 0 0 {name=p97 lab=IBIAS}
C {lab_pin.sym} 180 1680 0 1 {name=p98 lab=IBIAS}
C {lab_pin.sym} 220 1710 0 0 {name=p99 lab=VSS}
C {lab_pin.sym} 220 1680 0 0 {name=p100 lab=VSS}
T {unit, sinks IBIAS (5 uA)} 250 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1680 0 0 {name=MB1 l=4u w=7.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1650 0 0 {name=p101 lab=VBP}
C {lab_pin.sym} 1080 1680 0 1 {name=p102 lab=IBIAS}
C {lab_pin.sym} 1120 1710 0 0 {name=p103 lab=VSS}
C {lab_pin.sym} 1120 1680 0 0 {name=p104 lab=VSS}
T {0.9 unit, 4.5 uA into MBP} 1150 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1680 0 0 {name=MBP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1710 0 0 {name=p105 lab=VBP}
C {lab_pin.sym} 1980 1680 0 1 {name=p106 lab=VBP}
C {lab_pin.sym} 2020 1650 0 0 {name=p107 lab=VDD}
C {lab_pin.sym} 2020 1680 0 0 {name=p108 lab=VDD}
T {PMOS unit of MT, MTR, MF, MA0 and MB2} 2050 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1680 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1710 0 0 {name=p109 lab=VBNC}
C {lab_pin.sym} 2880 1680 0 1 {name=p110 lab=VBP}
C {lab_pin.sym} 2920 1650 0 0 {name=p111 lab=VDD}
C {lab_pin.sym} 2920 1680 0 0 {name=p112 lab=VDD}
T {2.5 uA into the cascode bias diode MCN, half a unit; the 5 uA it gave up pay for the boost} 2950 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1940 0 0 {name=MCN l=4u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1910 0 0 {name=p113 lab=VBNC}
C {lab_pin.sym} 180 1940 0 1 {name=p114 lab=VBNC}
C {lab_pin.sym} 220 1970 0 0 {name=p115 lab=VSS}
C {lab_pin.sym} 220 1940 0 0 {name=p116 lab=VSS}
T {cascode bias diode at W/L 0.3, so VBNC sits about 0.2 V above a cascode's V_GS and the fold nodes near 0.2 V. Its 1/gm with the gates on VBNC makes a time constant of a few ns, so a kick from X has gone long before the next read} 250 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1940 0 0 {name=MB3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1910 0 0 {name=p117 lab=VBPC}
C {lab_pin.sym} 1080 1940 0 1 {name=p118 lab=IBIAS}
C {lab_pin.sym} 1120 1970 0 0 {name=p119 lab=VSS}
C {lab_pin.sym} 1120 1940 0 0 {name=p120 lab=VSS}
T {2.5 uA from the mirror cascode bias, half a unit} 1150 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1940 0 0 {name=MCP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=p121 lab=VBPC}
C {lab_pin.sym} 1980 1940 0 1 {name=p122 lab=VBPC}
C {lab_pin.sym} 2020 1910 0 0 {name=p123 lab=RP}
C {lab_pin.sym} 2020 1940 0 0 {name=p124 lab=VDD}
T {replica of M9 at a lower current density, so M7 and M8 keep their V_SD} 2050 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 1940 0 0 {name=RP w=0.5e-6 l=270e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 1910 0 0 {name=p125 lab=VDD}
C {lab_pin.sym} 2900 1970 0 0 {name=p126 lab=RP}
T {120 kohm, gives M7 and M8 about 0.28 V} 2950 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=MKN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=p127 lab=FOLDN}
C {lab_pin.sym} 180 2200 0 1 {name=p128 lab=FOLDN}
C {lab_pin.sym} 220 2230 0 0 {name=p129 lab=VSS}
C {lab_pin.sym} 220 2200 0 0 {name=p130 lab=VSS}
T {fold clamp, off in normal operation: it catches the excess when the pair puts the whole tail into one fold node during a reset, so FOLDN never rises far and the cascode recovers within crossing 0 of the reset} 250 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2200 0 0 {name=MKP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2170 0 0 {name=p131 lab=FOLDP}
C {lab_pin.sym} 1080 2200 0 1 {name=p132 lab=FOLDP}
C {lab_pin.sym} 1120 2230 0 0 {name=p133 lab=VSS}
C {lab_pin.sym} 1120 2200 0 0 {name=p134 lab=VSS}
T {matches MKN} 1150 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2200 0 0 {name=CBP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2170 0 0 {name=p135 lab=VBP}
C {lab_pin.sym} 2000 2230 0 0 {name=p136 lab=VSS}
T {2 pF on VBP, to VSS: with the diode MBP and the gates on VBP, a low-pass at about 2 MHz for the noise of MBP, MB1 and MB0 that reaches READ through the tail. To VSS, because VBP then starts at 0 V and MBP charges it at power-up} 2050 2180 0 0 0.2 0.2 {}
