v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two units, each its own mismatch draw} 100 -140 0 0 0.3 0.3 {}
T {unit 0.5 pF, 18.2 x 18.2 um, same as Cs} 100 -110 0 0 0.2 0.2 {}
T {MIM top plate on READ, the virtual ground} 100 -85 0 0 0.2 0.2 {}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=READ}
C {iopin.sym} -200 -20 0 0 {name=p2 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=p3 lab=READ}
C {lab_pin.sym} 100 30 0 0 {name=p4 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=C2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 0 {name=p5 lab=READ}
C {lab_pin.sym} 250 30 0 0 {name=p6 lab=VOUT}
