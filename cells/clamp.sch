v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=vstore}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=vss}
T {detector} 40 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -80 0 0 {name=M1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L: sets trip near 1.2 V} -140 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 80 0 0 {name=M2 l=150u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak sink: 15 nA at ff 1 V} -130 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 80 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {wire load} 275 108 0 0 0.2 0.2 {}
T {gain stage} 380 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -80 0 0 {name=M4 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirrors M1: pull-up tracks sink} 510 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 80 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv: threshold adds to trip} 480 128 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 60 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {wire load} 675 100 0 0 0.2 0.2 {}
T {shunt} 800 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 0 0 0 {name=M5 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv: pA off, no oxide stress} 910 -5 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 -140 0 1 {name=l1 lab=vstore}
C {lab_pin.sym} 940 160 0 1 {name=l2 lab=vss}
C {lab_wire.sym} 200 20 0 0 {name=l3 lab=g}
C {lab_wire.sym} 620 0 0 0 {name=l4 lab=h}
N 40 -140 120 -140 {}
N 120 -140 460 -140 {}
N 460 -140 840 -140 {}
N 840 -140 940 -140 {}
N 40 -140 40 80 {}
N 40 80 80 80 {}
N 120 -140 120 -110 {}
N 120 -110 120 -80 {}
N 120 -50 120 -20 {}
N 120 -20 120 20 {}
N 120 20 120 50 {}
N 80 -80 80 -20 {}
N 80 -20 120 -20 {}
N 120 80 120 110 {}
N 120 110 120 160 {}
N 120 20 200 20 {}
N 200 20 260 20 {}
N 260 20 420 20 {}
N 260 20 260 50 {}
N 260 110 260 160 {}
N 460 -140 460 -110 {}
N 460 -110 460 -80 {}
N 420 -80 420 20 {}
N 420 20 420 80 {}
N 460 -50 460 0 {}
N 460 0 460 50 {}
N 460 80 460 110 {}
N 460 110 460 160 {}
N 460 0 620 0 {}
N 620 0 660 0 {}
N 660 0 800 0 {}
N 660 0 660 30 {}
N 660 90 660 160 {}
N 840 -140 840 -30 {}
N 840 -30 840 0 {}
N 840 30 840 160 {}
N 120 160 260 160 {}
N 260 160 460 160 {}
N 460 160 660 160 {}
N 660 160 840 160 {}
N 840 160 940 160 {}
