v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=intp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=intn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=trim0}
C {ipin.sym} -200 200 0 0 {name=p6 lab=trim1}
C {ipin.sym} -200 240 0 0 {name=p7 lab=trim2}
C {ipin.sym} -200 280 0 0 {name=p8 lab=trim3}
C {ipin.sym} -200 320 0 0 {name=p9 lab=trim4}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=CN0 l=0.13u w=0.15u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=trim0}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=intn}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=trim0}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {3 units, channel on intn} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=CN1 l=0.13u w=0.15u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=trim1}
C {lab_pin.sym} 440 0 0 1 {name=l6 lab=intn}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=trim1}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
T {6 units, channel on intn} 510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=CN2 l=0.13u w=0.15u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=trim2}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=intn}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=trim2}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {12 units, channel on intn} 770 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=CN3 l=0.13u w=0.15u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=trim3}
C {lab_pin.sym} 960 0 0 1 {name=l14 lab=intn}
C {lab_pin.sym} 1000 30 0 1 {name=l15 lab=trim3}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=vss}
T {24 units, channel on intn} 1030 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=CN4 l=0.13u w=0.15u ng=1 m=48 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 lab=trim4}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=intn}
C {lab_pin.sym} 1260 30 0 1 {name=l19 lab=trim4}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=vss}
T {48 units, channel on intn} 1290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=CPH l=0.13u w=0.15u ng=1 m=48 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 180 300 0 1 {name=l22 lab=intp}
C {lab_pin.sym} 220 330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l24 lab=vss}
T {48 units: matches a high bit} 250 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=CPL l=0.13u w=0.15u ng=1 m=45 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 440 300 0 1 {name=l26 lab=intp}
C {lab_pin.sym} 480 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 480 300 0 1 {name=l28 lab=vss}
T {45 units: matches a low bit} 510 340 0 0 0.2 0.2 {}
