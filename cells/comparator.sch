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
C {ipin.sym} -200 200 0 0 {name=p6 lab=pbias}
C {opin.sym} -200 240 0 0 {name=p7 lab=decision}
C {iopin.sym} -200 280 0 0 {name=p8 lab=intp}
C {iopin.sym} -200 320 0 0 {name=p9 lab=intn}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MT1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l9 lab=tail_source}
C {lab_pin.sym} 180 300 0 1 {name=l10 lab=pbias}
C {lab_pin.sym} 220 270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l12 lab=vdd}
T {short L: about 40 unit currents} 250 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=MT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 330 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 440 300 0 1 {name=l14 lab=enable_n}
C {lab_pin.sym} 480 270 0 1 {name=l15 lab=tail_source}
C {lab_pin.sym} 480 300 0 1 {name=l16 lab=vdd}
T {enable switch, low drop} 510 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M1a l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l17 lab=intp}
C {lab_pin.sym} 180 600 0 1 {name=l18 lab=inp}
C {lab_pin.sym} 220 570 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 220 600 0 1 {name=l20 lab=vdd}
T {large area: offset sigma} 250 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 600 0 0 {name=M2a l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 630 0 1 {name=l21 lab=intn}
C {lab_pin.sym} 440 600 0 1 {name=l22 lab=inn}
C {lab_pin.sym} 480 570 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 480 600 0 1 {name=l24 lab=vdd}
T {large area: offset sigma} 510 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=M2b l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l25 lab=intn}
C {lab_pin.sym} 700 600 0 1 {name=l26 lab=inn}
C {lab_pin.sym} 740 570 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 740 600 0 1 {name=l28 lab=vdd}
T {second half, common centroid} 770 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 600 0 0 {name=M1b l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 630 0 1 {name=l29 lab=intp}
C {lab_pin.sym} 960 600 0 1 {name=l30 lab=inp}
C {lab_pin.sym} 1000 570 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1000 600 0 1 {name=l32 lab=vdd}
T {second half, common centroid} 1030 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 180 900 0 1 {name=l34 lab=outn}
C {lab_pin.sym} 220 870 0 1 {name=l35 lab=intp}
C {lab_pin.sym} 220 900 0 1 {name=l36 lab=intp}
T {body on source: lower Vt} 250 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 900 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 930 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 440 900 0 1 {name=l38 lab=outp}
C {lab_pin.sym} 480 870 0 1 {name=l39 lab=intn}
C {lab_pin.sym} 480 900 0 1 {name=l40 lab=intn}
T {body on source: lower Vt} 510 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 700 900 0 1 {name=l42 lab=outn}
C {lab_pin.sym} 740 930 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 740 900 0 1 {name=l44 lab=vss}
T {long L: low Vt for headroom} 770 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 900 0 0 {name=M6 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 960 900 0 1 {name=l46 lab=outp}
C {lab_pin.sym} 1000 930 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1000 900 0 1 {name=l48 lab=vss}
T {long L: low Vt for headroom} 1030 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l49 lab=intp}
C {lab_pin.sym} 180 1200 0 1 {name=l50 lab=enable_n}
C {lab_pin.sym} 220 1230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l52 lab=vss}
T {reset, minimum load} 250 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l53 lab=intn}
C {lab_pin.sym} 440 1200 0 1 {name=l54 lab=enable_n}
C {lab_pin.sym} 480 1230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 480 1200 0 1 {name=l56 lab=vss}
T {reset, minimum load} 510 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 700 1200 0 1 {name=l58 lab=enable_n}
C {lab_pin.sym} 740 1230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 740 1200 0 1 {name=l60 lab=vss}
T {reset, minimum load} 770 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1200 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 960 1200 0 1 {name=l62 lab=enable_n}
C {lab_pin.sym} 1000 1230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1000 1200 0 1 {name=l64 lab=vss}
T {reset, minimum load} 1030 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1200 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 1220 1200 0 1 {name=l66 lab=enable_n}
C {lab_pin.sym} 1260 1230 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1260 1200 0 1 {name=l68 lab=vss}
T {tail reset: same state each strobe} 1290 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=MPp l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l69 lab=low_p}
C {lab_pin.sym} 180 1500 0 1 {name=l70 lab=outp}
C {lab_pin.sym} 220 1470 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 220 1500 0 1 {name=l72 lab=vdd}
T {weak: threshold near 0.25 V} 250 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1500 0 0 {name=MNp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1470 0 1 {name=l73 lab=low_p}
C {lab_pin.sym} 440 1500 0 1 {name=l74 lab=outp}
C {lab_pin.sym} 480 1530 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 480 1500 0 1 {name=l76 lab=vss}
T {strong: threshold near 0.25 V} 510 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=MPn l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 1 {name=l77 lab=low_n}
C {lab_pin.sym} 700 1500 0 1 {name=l78 lab=outn}
C {lab_pin.sym} 740 1470 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 740 1500 0 1 {name=l80 lab=vdd}
T {weak: threshold near 0.25 V} 770 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1500 0 0 {name=MNn l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 1 {name=l81 lab=low_n}
C {lab_pin.sym} 960 1500 0 1 {name=l82 lab=outn}
C {lab_pin.sym} 1000 1530 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1000 1500 0 1 {name=l84 lab=vss}
T {strong: threshold near 0.25 V} 1030 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=MPhp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 1 {name=l85 lab=high_p}
C {lab_pin.sym} 180 1800 0 1 {name=l86 lab=low_p}
C {lab_pin.sym} 220 1770 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 220 1800 0 1 {name=l88 lab=vdd}
T {minimum logic inverter} 250 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1800 0 0 {name=MNhp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1770 0 1 {name=l89 lab=high_p}
C {lab_pin.sym} 440 1800 0 1 {name=l90 lab=low_p}
C {lab_pin.sym} 480 1830 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 480 1800 0 1 {name=l92 lab=vss}
T {minimum logic inverter} 510 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1800 0 0 {name=MPhn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1830 0 1 {name=l93 lab=high_n}
C {lab_pin.sym} 700 1800 0 1 {name=l94 lab=low_n}
C {lab_pin.sym} 740 1770 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 740 1800 0 1 {name=l96 lab=vdd}
T {minimum logic inverter} 770 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1800 0 0 {name=MNhn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 1 {name=l97 lab=high_n}
C {lab_pin.sym} 960 1800 0 1 {name=l98 lab=low_n}
C {lab_pin.sym} 1000 1830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1000 1800 0 1 {name=l100 lab=vss}
T {minimum logic inverter} 1030 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1800 0 0 {name=MPsxa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1830 0 1 {name=l101 lab=set_n}
C {lab_pin.sym} 1220 1800 0 1 {name=l102 lab=high_n}
C {lab_pin.sym} 1260 1770 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1260 1800 0 1 {name=l104 lab=vdd}
T {set only while outp is low} 1290 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MPsxb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 1 {name=l105 lab=set_n}
C {lab_pin.sym} 1480 1800 0 1 {name=l106 lab=low_p}
C {lab_pin.sym} 1520 1770 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1520 1800 0 1 {name=l108 lab=vdd}
T {set only while outp is low} 1550 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MNsxa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l109 lab=set_n}
C {lab_pin.sym} 180 2000 0 1 {name=l110 lab=high_n}
C {lab_pin.sym} 220 2030 0 1 {name=l111 lab=sx_mid}
C {lab_pin.sym} 220 2000 0 1 {name=l112 lab=vss}
T {set only while outp is low} 250 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2000 0 0 {name=MNsxb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1970 0 1 {name=l113 lab=sx_mid}
C {lab_pin.sym} 440 2000 0 1 {name=l114 lab=low_p}
C {lab_pin.sym} 480 2030 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 480 2000 0 1 {name=l116 lab=vss}
T {set only while outp is low} 510 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2000 0 0 {name=MPrxa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2030 0 1 {name=l117 lab=reset_n}
C {lab_pin.sym} 700 2000 0 1 {name=l118 lab=high_p}
C {lab_pin.sym} 740 1970 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 740 2000 0 1 {name=l120 lab=vdd}
T {reset only while outn is low} 770 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2000 0 0 {name=MPrxb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2030 0 1 {name=l121 lab=reset_n}
C {lab_pin.sym} 960 2000 0 1 {name=l122 lab=low_n}
C {lab_pin.sym} 1000 1970 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1000 2000 0 1 {name=l124 lab=vdd}
T {reset only while outn is low} 1030 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2000 0 0 {name=MNrxa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1970 0 1 {name=l125 lab=reset_n}
C {lab_pin.sym} 1220 2000 0 1 {name=l126 lab=high_p}
C {lab_pin.sym} 1260 2030 0 1 {name=l127 lab=rx_mid}
C {lab_pin.sym} 1260 2000 0 1 {name=l128 lab=vss}
T {reset only while outn is low} 1290 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MNrxb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l129 lab=rx_mid}
C {lab_pin.sym} 1480 2000 0 1 {name=l130 lab=low_n}
C {lab_pin.sym} 1520 2030 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1520 2000 0 1 {name=l132 lab=vss}
T {reset only while outn is low} 1550 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2300 0 0 {name=MPqa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2330 0 1 {name=l133 lab=held}
C {lab_pin.sym} 180 2300 0 1 {name=l134 lab=held_n}
C {lab_pin.sym} 220 2270 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 220 2300 0 1 {name=l136 lab=vdd}
T {set input at the foot} 250 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2300 0 0 {name=MPqb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2330 0 1 {name=l137 lab=held}
C {lab_pin.sym} 440 2300 0 1 {name=l138 lab=set_n}
C {lab_pin.sym} 480 2270 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 480 2300 0 1 {name=l140 lab=vdd}
T {set input at the foot} 510 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2300 0 0 {name=MNqa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2270 0 1 {name=l141 lab=held}
C {lab_pin.sym} 700 2300 0 1 {name=l142 lab=held_n}
C {lab_pin.sym} 740 2330 0 1 {name=l143 lab=q_mid}
C {lab_pin.sym} 740 2300 0 1 {name=l144 lab=vss}
T {set input at the foot} 770 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2300 0 0 {name=MNqb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2270 0 1 {name=l145 lab=q_mid}
C {lab_pin.sym} 960 2300 0 1 {name=l146 lab=set_n}
C {lab_pin.sym} 1000 2330 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1000 2300 0 1 {name=l148 lab=vss}
T {set input at the foot} 1030 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2300 0 0 {name=MPra l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2330 0 1 {name=l149 lab=held_n}
C {lab_pin.sym} 1220 2300 0 1 {name=l150 lab=held}
C {lab_pin.sym} 1260 2270 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1260 2300 0 1 {name=l152 lab=vdd}
T {reset input at the foot} 1290 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2300 0 0 {name=MPrb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2330 0 1 {name=l153 lab=held_n}
C {lab_pin.sym} 1480 2300 0 1 {name=l154 lab=reset_n}
C {lab_pin.sym} 1520 2270 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1520 2300 0 1 {name=l156 lab=vdd}
T {reset input at the foot} 1550 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2500 0 0 {name=MNra l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2470 0 1 {name=l157 lab=held_n}
C {lab_pin.sym} 180 2500 0 1 {name=l158 lab=held}
C {lab_pin.sym} 220 2530 0 1 {name=l159 lab=r_mid}
C {lab_pin.sym} 220 2500 0 1 {name=l160 lab=vss}
T {reset input at the foot} 250 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2500 0 0 {name=MNrb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2470 0 1 {name=l161 lab=r_mid}
C {lab_pin.sym} 440 2500 0 1 {name=l162 lab=reset_n}
C {lab_pin.sym} 480 2530 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 480 2500 0 1 {name=l164 lab=vss}
T {reset input at the foot} 510 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=MPo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2830 0 1 {name=l165 lab=decision}
C {lab_pin.sym} 180 2800 0 1 {name=l166 lab=held_n}
C {lab_pin.sym} 220 2770 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 220 2800 0 1 {name=l168 lab=vdd}
T {output buffer, minimum} 250 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2800 0 0 {name=MNo l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2770 0 1 {name=l169 lab=decision}
C {lab_pin.sym} 440 2800 0 1 {name=l170 lab=held_n}
C {lab_pin.sym} 480 2830 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 480 2800 0 1 {name=l172 lab=vss}
T {output buffer, minimum} 510 2840 0 0 0.2 0.2 {}
