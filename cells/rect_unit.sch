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
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=rf}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=x}
T {150 fF: swing at x above 0.9} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.5u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=in}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=vss}
T {clamp diode, L for low Vt} 160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.5u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=x}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=vss}
T {peak diode, small gate load} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l11 lab=out}
C {lab_pin.sym} 600 30 0 1 {name=l12 lab=vss}
T {0.5 pF: low ripple, fast settling} 560 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=x}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=vss}
T {wire load on x} 760 60 0 0 0.2 0.2 {}
