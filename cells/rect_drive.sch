v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rect_drive} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=rgnd}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p4 lab=sel0}
C {ipin.sym} -200 -60 0 0 {name=p5 lab=sel1}
C {ipin.sym} -200 -20 0 0 {name=p6 lab=sel2}
C {ipin.sym} -200 20 0 0 {name=p7 lab=sel3}
C {opin.sym} -200 60 0 0 {name=p8 lab=seln0}
C {opin.sym} -200 100 0 0 {name=p9 lab=seln1}
C {opin.sym} -200 140 0 0 {name=p10 lab=seln2}
C {opin.sym} -200 180 0 0 {name=p11 lab=seln3}
T {group 0} -40 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two muxes, 60 fF} 95 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low rail on rgnd} 95 60 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=sel0}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=seln0}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
T {group 1} 240 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -60 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two muxes, 60 fF} 375 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low rail on rgnd} 375 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=sel1}
C {lab_pin.sym} 360 0 0 1 {name=l5 lab=seln1}
C {lab_pin.sym} 300 60 0 1 {name=l6 lab=vss}
T {group 2} 520 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -60 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives two muxes, 60 fF} 655 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low rail on rgnd} 655 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 0 0 0 {name=l7 lab=sel2}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=seln2}
C {lab_pin.sym} 580 60 0 1 {name=l9 lab=vss}
T {group 3} 800 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -60 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives one mux, 30 fF} 935 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 60 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low rail on rgnd} 935 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=sel3}
C {lab_pin.sym} 920 0 0 1 {name=l11 lab=seln3}
C {lab_pin.sym} 860 60 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -40 -120 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -40 120 0 0 {name=l14 lab=rgnd}
N 20 -120 20 -90 {}
N 20 -90 20 -60 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 80 0 {}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N -60 0 -20 0 {}
N 20 90 20 120 {}
N 300 -120 300 -90 {}
N 300 -90 300 -60 {}
N 300 -30 300 0 {}
N 300 0 300 30 {}
N 300 0 360 0 {}
N 260 -60 260 0 {}
N 260 0 260 60 {}
N 220 0 260 0 {}
N 300 90 300 120 {}
N 580 -120 580 -90 {}
N 580 -90 580 -60 {}
N 580 -30 580 0 {}
N 580 0 580 30 {}
N 580 0 640 0 {}
N 540 -60 540 0 {}
N 540 0 540 60 {}
N 500 0 540 0 {}
N 580 90 580 120 {}
N 860 -120 860 -90 {}
N 860 -90 860 -60 {}
N 860 -30 860 0 {}
N 860 0 860 30 {}
N 860 0 920 0 {}
N 820 -60 820 0 {}
N 820 0 820 60 {}
N 780 0 820 0 {}
N 860 90 860 120 {}
N -40 -120 20 -120 {}
N 20 -120 300 -120 {}
N 300 -120 580 -120 {}
N 580 -120 860 -120 {}
N -40 120 20 120 {}
N 20 120 300 120 {}
N 300 120 580 120 {}
N 580 120 860 120 {}
