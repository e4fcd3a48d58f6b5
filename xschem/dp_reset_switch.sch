v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reset switch across Cf, closed while ARST is high} -400 -520 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ARST}
C {ipin.sym} -440 -320 0 0 {name=p22 lab=ARSTW}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=p6 lab=A}
C {lab_pin.sym} -20 200 0 1 {name=p7 lab=ARST}
C {lab_pin.sym} 20 230 0 0 {name=p8 lab=B}
C {lab_pin.sym} 20 200 0 0 {name=p9 lab=VSS}
T {0.8 kohm at slow_cold, 0.45 V. Wider lowers the amplifier share of the reset noise} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=p10 lab=A}
C {lab_pin.sym} -20 0 0 1 {name=p11 lab=ARSTB}
C {lab_pin.sym} 20 -30 0 0 {name=p12 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=p13 lab=VDD}
T {L 0.3 um avoids the short-channel Vth peak} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=p14 lab=ARSTB}
C {lab_pin.sym} 620 0 0 1 {name=p15 lab=ARST}
C {lab_pin.sym} 660 -30 0 0 {name=p16 lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=p17 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 170 0 0 {name=p18 lab=ARSTB}
C {lab_pin.sym} 620 200 0 1 {name=p19 lab=ARST}
C {lab_pin.sym} 660 230 0 0 {name=p20 lab=VSS}
C {lab_pin.sym} 660 200 0 0 {name=p21 lab=VSS}
