v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wide transmission gate, VIN to the bottom plate} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p0 lab=VIN}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=BOT}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=ENB}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=VIN}
C {lab_pin.sym} -20 0 0 1 {name=l7 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=BOT}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=VSS}
T {L = 0.5 um for the lower threshold at 1.08 V, -20 C; R_in about 1.5 kOhm worst at slow_cold, VIN near 0.6 V} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=BOT}
C {lab_pin.sym} 280 0 0 1 {name=l11 lab=ENB}
C {lab_pin.sym} 320 -30 0 0 {name=l12 lab=VIN}
C {lab_pin.sym} 320 0 0 0 {name=l13 lab=VDD}
T {L = 0.2 um, twice the NMOS width; carries the top of the range alone at slow_cold} 360 -40 0 0 0.2 0.2 {}
