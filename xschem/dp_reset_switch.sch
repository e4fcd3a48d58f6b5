v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reset switch across Cf, in two steps} -400 -560 0 0 0.4 0.4 {}
T {Two-step reset across Cf. ARSTW (crossing 0 of a read, and idle) closes the wide gate, which clears the previous read quickly.} -400 -520 0 0 0.25 0.25 {}
T {ARST (crossings 0 and 1, and idle) closes the narrow gate, which stays closed through crossing 1 and opens last.} -400 -490 0 0 0.25 0.25 {}
T {Its time constant with Cf (34 to 45 ns) lets the wide gate's noise die out in crossing 1, and the frozen charge nears kT/Cf.} -400 -460 0 0 0.25 0.25 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -310 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -270 0 0 {name=p3 lab=ARST}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=ARSTW}
C {iopin.sym} -400 -190 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 90 0 0 {name=MNW l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 60 0 0 {name=p7 lab=A}
C {lab_pin.sym} 180 90 0 1 {name=p8 lab=ARSTW}
C {lab_pin.sym} 220 120 0 0 {name=p9 lab=B}
C {lab_pin.sym} 220 90 0 0 {name=p10 lab=VSS}
T {wide gate, 0.4 to 0.8 kohm at 0.45 V: clears the previous read in crossing 0 of a read} 250 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 90 0 0 {name=MPW l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 60 0 0 {name=p11 lab=B}
C {lab_pin.sym} 1080 90 0 1 {name=p12 lab=ARSTWB}
C {lab_pin.sym} 1120 120 0 0 {name=p13 lab=A}
C {lab_pin.sym} 1120 90 0 0 {name=p14 lab=VDD}
T {L 0.3 um avoids the short-channel Vth peak} 1150 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 90 0 0 {name=MIPW l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 60 0 0 {name=p15 lab=VDD}
C {lab_pin.sym} 1980 90 0 1 {name=p16 lab=ARSTW}
C {lab_pin.sym} 2020 120 0 0 {name=p17 lab=ARSTWB}
C {lab_pin.sym} 2020 90 0 0 {name=p18 lab=VDD}
T {inverter of the wide gate} 2050 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 90 0 0 {name=MINW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 60 0 0 {name=p19 lab=ARSTWB}
C {lab_pin.sym} 2880 90 0 1 {name=p20 lab=ARSTW}
C {lab_pin.sym} 2920 120 0 0 {name=p21 lab=VSS}
C {lab_pin.sym} 2920 90 0 0 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=MN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=p23 lab=A}
C {lab_pin.sym} 180 350 0 1 {name=p24 lab=ARST}
C {lab_pin.sym} 220 380 0 0 {name=p25 lab=M}
C {lab_pin.sym} 220 350 0 0 {name=p26 lab=VSS}
T {narrow gate, 3 to 9 kohm at 0.45 V, on the READ side so that half its charge goes to M and the driven VOUT} 250 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 350 0 0 {name=MP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 320 0 0 {name=p27 lab=M}
C {lab_pin.sym} 1080 350 0 1 {name=p28 lab=ARSTB}
C {lab_pin.sym} 1120 380 0 0 {name=p29 lab=A}
C {lab_pin.sym} 1120 350 0 0 {name=p30 lab=VDD}
T {PMOS half of the narrow gate, same size as MN} 1150 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 350 0 0 {name=RS w=0.5e-6 l=66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 320 0 0 {name=p31 lab=M}
C {lab_pin.sym} 2000 380 0 0 {name=p32 lab=B}
T {34 kohm: with the gate the narrow switch is 34 to 45 kohm at 0.45 V at every corner, which a MOS alone (1.5 to 2x spread) is not; gm x R is 40 to 50 against C_L/Cf of 14, so the amplifier follows most of its noise} 2050 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 350 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 320 0 0 {name=p33 lab=VDD}
C {lab_pin.sym} 2880 350 0 1 {name=p34 lab=ARST}
C {lab_pin.sym} 2920 380 0 0 {name=p35 lab=ARSTB}
C {lab_pin.sym} 2920 350 0 0 {name=p36 lab=VDD}
T {inverter of the narrow gate} 2950 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 610 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 580 0 0 {name=p37 lab=ARSTB}
C {lab_pin.sym} 180 610 0 1 {name=p38 lab=ARST}
C {lab_pin.sym} 220 640 0 0 {name=p39 lab=VSS}
C {lab_pin.sym} 220 610 0 0 {name=p40 lab=VSS}
