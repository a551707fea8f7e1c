v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {opin.sym} -400 -280 0 0 {name=p4 lab=nbias}
C {opin.sym} -400 -240 0 0 {name=p5 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=1.25u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {wider: unit at vdd/2 matches} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=4u w=1u m=4 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=ns}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {four units: ratio 4} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 model=rppd w=0.5e-6 l=4650u b=0 body=vss m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=ns}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=vss}
T {rppd: low TC, 2.4 Mohm} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M3 l=4u w=1u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=vdd}
T {unit PMOS diode} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=4u w=1u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vdd}
T {unit PMOS mirror} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M5 l=2u w=0.15u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l19 lab=nbias}
C {lab_pin.sym} -20 250 0 0 {name=l20 lab=en_b}
C {lab_pin.sym} 20 280 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l22 lab=vss}
T {off: nbias to vss, low leak} 40 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M6 l=2u w=0.15u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 250 0 0 {name=l24 lab=en}
C {lab_pin.sym} 320 280 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 320 250 0 1 {name=l26 lab=vdd}
T {off: pbias to vdd, low leak} 340 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=M7 l=0.13u w=0.3u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 250 0 0 {name=l28 lab=en}
C {lab_pin.sym} 620 280 0 1 {name=l29 lab=en_b}
C {lab_pin.sym} 620 250 0 1 {name=l30 lab=vdd}
T {minimum inverter} 640 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=M8 l=0.13u w=0.15u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l31 lab=en_b}
C {lab_pin.sym} 880 250 0 0 {name=l32 lab=en}
C {lab_pin.sym} 920 280 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l34 lab=vss}
T {minimum inverter} 940 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l35 lab=en}
C {lab_pin.sym} 1200 280 0 1 {name=l36 lab=nbias}
T {en edge lifts nbias} 1240 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l37 lab=en_b}
C {lab_pin.sym} 0 530 0 1 {name=l38 lab=pbias}
T {en_b edge pulls pbias down} 40 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l39 lab=nbias}
C {lab_pin.sym} 300 530 0 1 {name=l40 lab=vss}
T {nbias wire estimate} 340 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l41 lab=pbias}
C {lab_pin.sym} 600 530 0 1 {name=l42 lab=vss}
T {pbias wire estimate} 640 545 0 0 0.2 0.2 {}
