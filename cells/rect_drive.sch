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
T {group 0} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=sel0}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=seln0}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
T {drives two muxes, 60 fF} -40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=seln0}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=sel0}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=rgnd}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=vss}
T {low rail on rgnd} -40 140 0 0 0.2 0.2 {}
T {group 1} 240 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -60 0 0 {name=l10 lab=sel1}
C {lab_pin.sym} 260 -30 0 1 {name=l11 lab=seln1}
C {lab_pin.sym} 260 -60 0 1 {name=l12 lab=vdd}
T {drives two muxes, 60 fF} 200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 80 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 50 0 1 {name=l13 lab=seln1}
C {lab_pin.sym} 220 80 0 0 {name=l14 lab=sel1}
C {lab_pin.sym} 260 110 0 1 {name=l15 lab=rgnd}
C {lab_pin.sym} 260 80 0 1 {name=l16 lab=vss}
T {low rail on rgnd} 200 140 0 0 0.2 0.2 {}
T {group 2} 480 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -60 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -90 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 460 -60 0 0 {name=l18 lab=sel2}
C {lab_pin.sym} 500 -30 0 1 {name=l19 lab=seln2}
C {lab_pin.sym} 500 -60 0 1 {name=l20 lab=vdd}
T {drives two muxes, 60 fF} 440 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 80 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 50 0 1 {name=l21 lab=seln2}
C {lab_pin.sym} 460 80 0 0 {name=l22 lab=sel2}
C {lab_pin.sym} 500 110 0 1 {name=l23 lab=rgnd}
C {lab_pin.sym} 500 80 0 1 {name=l24 lab=vss}
T {low rail on rgnd} 440 140 0 0 0.2 0.2 {}
T {group 3} 720 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -60 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -90 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 700 -60 0 0 {name=l26 lab=sel3}
C {lab_pin.sym} 740 -30 0 1 {name=l27 lab=seln3}
C {lab_pin.sym} 740 -60 0 1 {name=l28 lab=vdd}
T {drives one mux, 30 fF} 680 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 80 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 50 0 1 {name=l29 lab=seln3}
C {lab_pin.sym} 700 80 0 0 {name=l30 lab=sel3}
C {lab_pin.sym} 740 110 0 1 {name=l31 lab=rgnd}
C {lab_pin.sym} 740 80 0 1 {name=l32 lab=vss}
T {low rail on rgnd} 680 140 0 0 0.2 0.2 {}
