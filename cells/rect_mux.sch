v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rect_mux} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -200 -220 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=b}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=vstore}
C {iopin.sym} -200 -100 0 0 {name=p4 lab=rgnd}
C {ipin.sym} -200 -60 0 0 {name=p5 lab=sel}
C {ipin.sym} -200 -20 0 0 {name=p6 lab=seln}
C {iopin.sym} -200 20 0 0 {name=p7 lab=vss}
T {cascade gate} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=seln}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {short L: low leakage, low rail} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=M2 l=0.2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=a}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=b}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=a}
T {wide: carries mid rail at ss} 200 60 0 0 0.2 0.2 {}
T {well on a: no body effect} 200 80 0 0 0.2 0.2 {}
T {break switches} 480 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=vstore}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=seln}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=a}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vstore}
T {400 ohm at ss, 1 V drive} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M4 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=b}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=rgnd}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vss}
T {400 ohm at ss, leak bound} 680 60 0 0 0.2 0.2 {}
