v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vstore}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=vss}
T {detector} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -40 0 0 {name=M1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=vstore}
C {lab_pin.sym} -20 -40 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 -10 0 1 {name=l3 lab=g}
C {lab_pin.sym} 20 -40 0 1 {name=l4 lab=vstore}
T {long L: sets trip near 1.2 V} -40 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M2 l=150u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=g}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=vstore}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {weak sink: 15 nA at ff 1 V} -40 180 0 0 0.2 0.2 {}
T {gain stage} 240 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -40 0 0 {name=M4 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -70 0 1 {name=l9 lab=vstore}
C {lab_pin.sym} 220 -40 0 0 {name=l10 lab=g}
C {lab_pin.sym} 260 -10 0 1 {name=l11 lab=h}
C {lab_pin.sym} 260 -40 0 1 {name=l12 lab=vstore}
T {mirrors M1: pull-up tracks sink} 200 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 120 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 90 0 1 {name=l13 lab=h}
C {lab_pin.sym} 220 120 0 0 {name=l14 lab=g}
C {lab_pin.sym} 260 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 260 120 0 1 {name=l16 lab=vss}
T {hv: threshold adds to trip} 200 180 0 0 0.2 0.2 {}
T {shunt} 480 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 40 0 0 {name=M5 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 10 0 1 {name=l17 lab=vstore}
C {lab_pin.sym} 460 40 0 0 {name=l18 lab=h}
C {lab_pin.sym} 500 70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 500 40 0 1 {name=l20 lab=vstore}
T {hv: pA off, no oxide stress} 440 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 40 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=l21 lab=g}
C {lab_pin.sym} 720 70 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 40 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 10 0 1 {name=l23 lab=h}
C {lab_pin.sym} 840 70 0 1 {name=l24 lab=vss}
T {wire loads} 700 100 0 0 0.2 0.2 {}
