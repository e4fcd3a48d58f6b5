v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SCLK_D lags SCLK by the poly and MIM RC, which holds it above 3 ns at fast_hot} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=CLK}
C {opin.sym} -400 -360 0 0 {name=p1 lab=SCLK}
C {opin.sym} -400 -320 0 0 {name=p2 lab=SCLK_D}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=CLK_B}
C {lab_pin.sym} -20 0 0 1 {name=l6 lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=CLK_B}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=CLK}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=SCLK}
C {lab_pin.sym} 580 0 0 1 {name=l14 lab=CLK_B}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {drives 18 cells and the SCLK wire, about 0.15 pF} 660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l17 lab=SCLK}
C {lab_pin.sym} 880 0 0 1 {name=l18 lab=CLK_B}
C {lab_pin.sym} 920 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R1 w=0.5e-6 l=36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l21 lab=SCLK}
C {lab_pin.sym} 0 280 0 0 {name=l22 lab=DLY}
T {about 18.6 kOhm} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l23 lab=DLY}
C {lab_pin.sym} 300 280 0 0 {name=l24 lab=VSS}
T {about 0.29 pF, RC near 5.5 ns} 360 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 0 {name=l25 lab=DLY_B}
C {lab_pin.sym} 580 250 0 1 {name=l26 lab=DLY}
C {lab_pin.sym} 620 220 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 250 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l29 lab=DLY_B}
C {lab_pin.sym} 880 250 0 1 {name=l30 lab=DLY}
C {lab_pin.sym} 920 280 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 250 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l33 lab=SCLK_D}
C {lab_pin.sym} -20 500 0 1 {name=l34 lab=DLY_B}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l37 lab=SCLK_D}
C {lab_pin.sym} 280 500 0 1 {name=l38 lab=DLY_B}
C {lab_pin.sym} 320 530 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 500 0 0 {name=l40 lab=VSS}
