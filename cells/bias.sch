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
T {beta multiplier} 380 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 1 {name=M1 l=4u w=1.25u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {wider: unit at vdd/2 matches} 370 -82 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=M2 l=4u w=1u m=4 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {four units: ratio 4} 630 -82 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 620 -20 0 0 {name=R1 model=rppd w=0.5e-6 l=4650u b=0 body=vss m=1 spiceprefix=X}
T {rppd: low TC, 2.4 Mohm} 635 30 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -270 0 0 {name=M3 l=4u w=1u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {unit PMOS diode} 630 -232 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -270 0 1 {name=M4 l=4u w=1u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {unit PMOS mirror} 370 -232 0 1 0.16 0.16 {}
C {lab_pin.sym} 320 -300 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 380 -270 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 620 -270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 380 -120 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 380 -90 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 620 10 0 0 {name=l7 lab=vss}
C {lab_wire.sym} 620 -70 0 0 {name=l8 lab=ns}
T {power-down and start-up} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -120 0 0 {name=M5 l=2u w=0.15u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {off: nbias to vss, low leak} 70 -82 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -270 0 0 {name=M6 l=2u w=0.15u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {off: pbias to vdd, low leak} 850 -232 0 0 0.16 0.16 {}
C {lab_pin.sym} 60 -120 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 60 -90 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 840 -270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 800 -270 0 0 {name=l12 lab=en}
C {lab_pin.sym} -20 -190 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 1000 -180 0 1 {name=l14 lab=pbias}
T {enable inverter} -280 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 60 0 0 {name=M7 l=0.13u w=0.3u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} -170 98 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 190 0 0 {name=M8 l=0.13u w=0.15u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter} -170 228 0 0 0.16 0.16 {}
C {lab_pin.sym} -180 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -180 60 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -180 190 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -180 220 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -280 130 0 0 {name=l19 lab=en}
C {lab_wire.sym} 400 130 0 0 {name=l20 lab=en_b}
C {sg13g2_pr/cap_cmim.sym} 140 -220 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {en edge lifts nbias} 150 -175 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 930 60 1 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {en_b edge pulls pbias down} 880 90 0 0 0.16 0.16 {}
C {lab_pin.sym} 140 -280 0 1 {name=l21 lab=en}
C {sg13g2_pr/cap_cpara.sym} 240 -160 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
T {nbias wire estimate} 255 -112 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 740 -150 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
T {pbias wire estimate} 755 -102 0 0 0.16 0.16 {}
C {lab_pin.sym} 240 -130 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 740 -120 0 1 {name=l23 lab=vss}
N 320 -300 380 -300 {}
N 380 -300 620 -300 {}
N 620 -300 840 -300 {}
N 420 -270 540 -270 {}
N 540 -270 580 -270 {}
N 620 -240 620 -210 {}
N 620 -210 620 -180 {}
N 620 -180 620 -150 {}
N 620 -210 540 -210 {}
N 540 -210 540 -270 {}
N 380 -240 380 -190 {}
N 380 -190 380 -150 {}
N 380 -190 460 -190 {}
N 460 -190 460 -120 {}
N 420 -120 460 -120 {}
N 460 -120 580 -120 {}
N 620 -90 620 -70 {}
N 620 -70 620 -50 {}
N 380 -190 240 -190 {}
N 240 -190 140 -190 {}
N 140 -190 60 -190 {}
N 60 -190 -20 -190 {}
N 60 -190 60 -150 {}
N 140 -250 140 -280 {}
N 20 -120 0 -120 {}
N 0 -120 0 130 {}
N 620 -180 740 -180 {}
N 740 -180 840 -180 {}
N 840 -180 900 -180 {}
N 900 -180 1000 -180 {}
N 840 -240 840 -180 {}
N 900 -180 900 60 {}
N -220 60 -240 60 {}
N -240 60 -240 130 {}
N -240 130 -240 190 {}
N -240 190 -220 190 {}
N -280 130 -240 130 {}
N -180 90 -180 130 {}
N -180 130 -180 160 {}
N -180 130 0 130 {}
N 0 130 400 130 {}
N 400 130 960 130 {}
N 960 130 960 60 {}
