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
T {break to vstore} 150 -215 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -150 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {400 ohm at ss, 1 V drive} 450 -150 0 0 0.2 0.2 {}
T {cascade gate} 0 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {short L: low leakage, low rail} 228 48 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 1 {name=M2 l=0.3u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide: carries mid rail at ss} 550 -55 0 0 0.2 0.2 {}
T {well on a: no body effect} 550 -35 0 0 0.2 0.2 {}
T {0.3u: half the off leak at 1.08 V, gate area kept} 550 15 0 0 0.2 0.2 {}
T {break to rgnd} 150 195 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 150 0 1 {name=M4 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {400 ohm at ss, leak bound} 410 162 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 -210 0 1 {name=l1 lab=vstore}
C {lab_pin.sym} 40 -40 0 0 {name=l2 lab=seln}
C {lab_pin.sym} 140 -80 0 0 {name=l3 lab=a}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 140 80 0 0 {name=l5 lab=b}
C {lab_pin.sym} 660 100 0 1 {name=l6 lab=sel}
C {lab_pin.sym} 360 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 360 210 0 1 {name=l8 lab=rgnd}
N 360 -210 360 -180 {}
N 360 -180 360 -150 {}
N 360 -120 360 -80 {}
N 140 -80 220 -80 {}
N 220 -80 360 -80 {}
N 360 -80 500 -80 {}
N 500 -80 500 -30 {}
N 220 -80 220 -30 {}
N 500 -30 500 0 {}
N 220 30 220 80 {}
N 140 80 220 80 {}
N 220 80 360 80 {}
N 360 80 500 80 {}
N 500 80 500 30 {}
N 360 80 360 120 {}
N 360 180 360 210 {}
N 540 0 600 0 {}
N 600 0 600 100 {}
N 600 100 600 150 {}
N 600 150 400 150 {}
N 600 100 660 100 {}
N 100 -150 320 -150 {}
N 100 -150 100 -40 {}
N 100 -40 100 0 {}
N 100 0 180 0 {}
N 40 -40 100 -40 {}
