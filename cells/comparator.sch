v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 120 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 160 0 0 {name=p5 lab=strobe}
C {opin.sym} -200 200 0 0 {name=p6 lab=decision}
C {iopin.sym} -200 240 0 0 {name=p7 lab=intp}
C {iopin.sym} -200 280 0 0 {name=p8 lab=intn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPs l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=enable_n}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=strobe}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {strobe inverter, minimum} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MNs l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=enable_n}
C {lab_pin.sym} 440 0 0 1 {name=l6 lab=strobe}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
T {strobe inverter, minimum} 510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MT l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=enable_n}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {long L: limits the tail current} 770 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M1a l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l13 lab=intp}
C {lab_pin.sym} 180 300 0 1 {name=l14 lab=inp}
C {lab_pin.sym} 220 270 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 220 300 0 1 {name=l16 lab=vdd}
T {12 um2 per side: offset sigma} 250 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=M2a l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 330 0 1 {name=l17 lab=intn}
C {lab_pin.sym} 440 300 0 1 {name=l18 lab=inn}
C {lab_pin.sym} 480 270 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 480 300 0 1 {name=l20 lab=vdd}
T {12 um2 per side: offset sigma} 510 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=M2b l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 330 0 1 {name=l21 lab=intn}
C {lab_pin.sym} 700 300 0 1 {name=l22 lab=inn}
C {lab_pin.sym} 740 270 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 740 300 0 1 {name=l24 lab=vdd}
T {second half, common centroid} 770 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 300 0 0 {name=M1b l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 330 0 1 {name=l25 lab=intp}
C {lab_pin.sym} 960 300 0 1 {name=l26 lab=inp}
C {lab_pin.sym} 1000 270 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1000 300 0 1 {name=l28 lab=vdd}
T {second half, common centroid} 1030 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 180 600 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 220 570 0 1 {name=l31 lab=intp}
C {lab_pin.sym} 220 600 0 1 {name=l32 lab=vdd}
T {0.5 um2: latch offset} 250 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 600 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 630 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 440 600 0 1 {name=l34 lab=outp}
C {lab_pin.sym} 480 570 0 1 {name=l35 lab=intn}
C {lab_pin.sym} 480 600 0 1 {name=l36 lab=vdd}
T {0.5 um2: latch offset} 510 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 700 600 0 1 {name=l38 lab=outn}
C {lab_pin.sym} 740 630 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 740 600 0 1 {name=l40 lab=vss}
T {0.5 um2: latch offset} 770 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 600 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 960 600 0 1 {name=l42 lab=outp}
C {lab_pin.sym} 1000 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1000 600 0 1 {name=l44 lab=vss}
T {0.5 um2: latch offset} 1030 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l45 lab=intp}
C {lab_pin.sym} 180 900 0 1 {name=l46 lab=enable_n}
C {lab_pin.sym} 220 930 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l48 lab=vss}
T {reset, minimum load} 250 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 900 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 870 0 1 {name=l49 lab=intn}
C {lab_pin.sym} 440 900 0 1 {name=l50 lab=enable_n}
C {lab_pin.sym} 480 930 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 480 900 0 1 {name=l52 lab=vss}
T {reset, minimum load} 510 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 700 900 0 1 {name=l54 lab=enable_n}
C {lab_pin.sym} 740 930 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 740 900 0 1 {name=l56 lab=vss}
T {reset, minimum load} 770 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 900 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 960 900 0 1 {name=l58 lab=enable_n}
C {lab_pin.sym} 1000 930 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1000 900 0 1 {name=l60 lab=vss}
T {reset, minimum load} 1030 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 900 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 870 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 1220 900 0 1 {name=l62 lab=enable_n}
C {lab_pin.sym} 1260 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1260 900 0 1 {name=l64 lab=vss}
T {tail reset: no drift on the hold nodes} 1290 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPqa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l65 lab=q_mid}
C {lab_pin.sym} 180 1200 0 1 {name=l66 lab=outp}
C {lab_pin.sym} 220 1170 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 220 1200 0 1 {name=l68 lab=vdd}
T {minimum latch gate} 250 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1200 0 0 {name=MPqb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1230 0 1 {name=l69 lab=decision}
C {lab_pin.sym} 440 1200 0 1 {name=l70 lab=held_n}
C {lab_pin.sym} 480 1170 0 1 {name=l71 lab=q_mid}
C {lab_pin.sym} 480 1200 0 1 {name=l72 lab=vdd}
T {minimum latch gate} 510 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MNqa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l73 lab=decision}
C {lab_pin.sym} 700 1200 0 1 {name=l74 lab=outp}
C {lab_pin.sym} 740 1230 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 740 1200 0 1 {name=l76 lab=vss}
T {minimum latch gate} 770 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1200 0 0 {name=MNqb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l77 lab=decision}
C {lab_pin.sym} 960 1200 0 1 {name=l78 lab=held_n}
C {lab_pin.sym} 1000 1230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1000 1200 0 1 {name=l80 lab=vss}
T {minimum latch gate} 1030 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1200 0 0 {name=MPra l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1230 0 1 {name=l81 lab=r_mid}
C {lab_pin.sym} 1220 1200 0 1 {name=l82 lab=outn}
C {lab_pin.sym} 1260 1170 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1260 1200 0 1 {name=l84 lab=vdd}
T {minimum latch gate} 1290 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPrb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l85 lab=held_n}
C {lab_pin.sym} 1480 1200 0 1 {name=l86 lab=decision}
C {lab_pin.sym} 1520 1170 0 1 {name=l87 lab=r_mid}
C {lab_pin.sym} 1520 1200 0 1 {name=l88 lab=vdd}
T {minimum latch gate} 1550 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MNra l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l89 lab=held_n}
C {lab_pin.sym} 180 1400 0 1 {name=l90 lab=outn}
C {lab_pin.sym} 220 1430 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 220 1400 0 1 {name=l92 lab=vss}
T {minimum latch gate} 250 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1400 0 0 {name=MNrb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1370 0 1 {name=l93 lab=held_n}
C {lab_pin.sym} 440 1400 0 1 {name=l94 lab=decision}
C {lab_pin.sym} 480 1430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 480 1400 0 1 {name=l96 lab=vss}
T {minimum latch gate} 510 1440 0 0 0.2 0.2 {}
