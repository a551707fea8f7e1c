v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rect_unit} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=rf}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=in}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -60 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 -70 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF: swing at x above 0.9} 400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=M1 l=0.5u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clamp diode, L for low Vt} -90 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 100 0 0 {name=M2 l=0.5u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {peak diode, small gate load} 600 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 190 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {0.5 pF: low ripple, fast settling} 735 235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 380 100 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {wire load on x} 395 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -160 0 0 {name=l1 lab=rf}
C {lab_pin.sym} 20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 -40 0 1 {name=l3 lab=vss}
C {lab_wire.sym} 330 40 0 0 {name=l4 lab=x}
C {lab_pin.sym} 580 100 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 800 160 0 1 {name=l6 lab=out}
C {lab_pin.sym} 320 280 0 0 {name=l7 lab=vss}
N 20 -160 280 -160 {}
N 280 -160 280 -100 {}
N 20 -100 80 -100 {}
N 80 -100 120 -100 {}
N 120 -100 120 -70 {}
N 80 -100 80 -40 {}
N 120 -10 120 40 {}
N 120 40 280 40 {}
N 280 -40 280 40 {}
N 280 40 330 40 {}
N 330 40 380 40 {}
N 380 40 540 40 {}
N 380 40 380 70 {}
N 540 40 580 40 {}
N 580 40 580 70 {}
N 540 40 540 100 {}
N 580 130 580 160 {}
N 580 160 720 160 {}
N 720 160 800 160 {}
N 320 280 380 280 {}
N 380 130 380 280 {}
N 380 280 720 280 {}
N 720 280 720 220 {}
