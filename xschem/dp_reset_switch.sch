v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reset switch across Cf, in two steps} -400 -560 0 0 0.4 0.4 {}
T {Two-step reset across Cf. ARSTW (crossing 0 of a read, and idle) closes the wide gate, which clears the previous read quickly.} -400 -520 0 0 0.25 0.25 {}
T {ARST (crossings 0 and 1, and idle) closes the narrow switch, which stays closed through crossing 1 and opens last.} -400 -490 0 0 0.25 0.25 {}
T {Its time constant with Cf (32 to 44 ns) lets the wide gate's charge and noise die out in crossing 1, and the frozen charge nears kT/Cf.} -400 -460 0 0 0.25 0.25 {}
T {NMOS only: at 0.35 to 0.65 V a PMOS adds no conduction, and with its gate at VDD it leaks about 50 pA into READ at fast_hot.} -400 -430 0 0 0.25 0.25 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -310 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -270 0 0 {name=p3 lab=ARST}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=ARSTW}
C {iopin.sym} -400 -190 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 90 0 0 {name=MNW l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 60 0 0 {name=p7 lab=A}
C {lab_pin.sym} 180 90 0 1 {name=p8 lab=ARSTW}
C {lab_pin.sym} 220 120 0 0 {name=p9 lab=B}
C {lab_pin.sym} 220 90 0 0 {name=p10 lab=VSS}
T {wide gate, 0.7 to 2.9 kohm at 0.45 V: clears the previous read in crossing 0; small, because a tenth of its charge is still on READ when the narrow switch opens. L 0.3 um avoids the short-channel Vth peak} 250 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 90 0 0 {name=RS w=0.5e-6 l=66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 60 0 0 {name=p11 lab=A}
C {lab_pin.sym} 1100 120 0 0 {name=p12 lab=M}
T {on the READ side: the narrow gate's charge then goes to the driven VOUT, and no gate sits on READ. With the gate the narrow switch is 32 to 44 kohm at 0.45 V at every corner, which a MOS alone (1.5 to 2x spread) is not; gm x R is 40 to 50 against C_L/Cf of 14, so the amplifier follows most of its noise} 1150 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 90 0 0 {name=MN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 60 0 0 {name=p13 lab=M}
C {lab_pin.sym} 1980 90 0 1 {name=p14 lab=ARST}
C {lab_pin.sym} 2020 120 0 0 {name=p15 lab=B}
C {lab_pin.sym} 2020 90 0 0 {name=p16 lab=VSS}
T {narrow gate, 0.7 to 2.7 kohm at 0.45 V} 2050 70 0 0 0.2 0.2 {}
