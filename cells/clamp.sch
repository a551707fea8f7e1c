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
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -80 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drop at M3's leak sets the trip} -190 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 40 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as M1, body on its own source} -190 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 160 0 0 {name=M3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off: 2 pA cold, 2.7 nA hot lifts the drop} -190 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 160 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {wire load} 275 188 0 0 0.2 0.2 {}
T {comparator} 380 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -80 0 0 {name=M5 l=150u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {5 to 7 nA at the trip, holds h up at power-up} 480 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -80 0 0 {name=l1 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 160 0 0 {name=M4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small gate keeps g light} 480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 110 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
T {wire load} 615 138 0 0 0.2 0.2 {}
T {driver and shunt} 700 -210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -80 0 0 {name=M6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {lifts the shunt gate} 780 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 160 0 0 {name=M7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the shunt off} 780 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 40 0 0 {name=M8 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.5 mA at 1.4 V, slow_cold} 985 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -140 0 1 {name=l2 lab=vstore}
C {lab_pin.sym} 1000 260 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 200 90 0 0 {name=l4 lab=g}
C {lab_wire.sym} 530 40 0 0 {name=l5 lab=h}
C {lab_wire.sym} 840 40 0 0 {name=l6 lab=k}
N 120 -140 460 -140 {}
N 460 -140 760 -140 {}
N 760 -140 960 -140 {}
N 960 -140 1000 -140 {}
N 120 -140 120 -110 {}
N 120 -110 120 -80 {}
N 120 -50 120 -20 {}
N 120 -20 120 10 {}
N 80 -80 80 -20 {}
N 80 -20 120 -20 {}
N 120 10 120 40 {}
N 120 70 120 90 {}
N 120 90 120 130 {}
N 80 40 80 90 {}
N 80 90 120 90 {}
N 120 160 120 190 {}
N 120 190 120 260 {}
N 80 160 80 260 {}
N 120 90 200 90 {}
N 200 90 260 90 {}
N 260 90 420 90 {}
N 260 90 260 130 {}
N 260 190 260 260 {}
N 420 90 420 160 {}
N 460 160 460 190 {}
N 460 190 460 260 {}
N 460 -140 460 -110 {}
N 460 -110 460 -80 {}
N 420 -80 380 -80 {}
N 460 -50 460 40 {}
N 460 40 460 130 {}
N 460 40 530 40 {}
N 530 40 600 40 {}
N 600 40 720 40 {}
N 600 40 600 80 {}
N 600 140 600 260 {}
N 760 -140 760 -110 {}
N 760 -110 760 -80 {}
N 720 -80 720 40 {}
N 720 40 720 160 {}
N 760 -50 760 40 {}
N 760 40 760 130 {}
N 760 160 760 190 {}
N 760 190 760 260 {}
N 760 40 840 40 {}
N 840 40 920 40 {}
N 960 -140 960 10 {}
N 960 40 960 70 {}
N 960 70 960 260 {}
N 80 260 120 260 {}
N 120 260 260 260 {}
N 260 260 460 260 {}
N 460 260 600 260 {}
N 600 260 760 260 {}
N 760 260 960 260 {}
N 960 260 1000 260 {}
