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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPi0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=trim0_n}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=trim0}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {bit complement, minimum} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MNi0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=trim0_n}
C {lab_pin.sym} 440 0 0 1 {name=l6 lab=trim0}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
T {bit complement, minimum} 510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=trim1_n}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=trim1}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {bit complement, minimum} 770 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=MNi1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=trim1_n}
C {lab_pin.sym} 960 0 0 1 {name=l14 lab=trim1}
C {lab_pin.sym} 1000 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=vss}
T {bit complement, minimum} 1030 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MPi2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=l17 lab=trim2_n}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=trim2}
C {lab_pin.sym} 1260 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=vdd}
T {bit complement, minimum} 1290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNi2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=trim2_n}
C {lab_pin.sym} 1480 0 0 1 {name=l22 lab=trim2}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {bit complement, minimum} 1550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPi3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l25 lab=trim3_n}
C {lab_pin.sym} 180 200 0 1 {name=l26 lab=trim3}
C {lab_pin.sym} 220 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=vdd}
T {bit complement, minimum} 250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=MNi3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l29 lab=trim3_n}
C {lab_pin.sym} 440 200 0 1 {name=l30 lab=trim3}
C {lab_pin.sym} 480 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 480 200 0 1 {name=l32 lab=vss}
T {bit complement, minimum} 510 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MPi4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l33 lab=trim4_n}
C {lab_pin.sym} 700 200 0 1 {name=l34 lab=trim4}
C {lab_pin.sym} 740 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 740 200 0 1 {name=l36 lab=vdd}
T {bit complement, minimum} 770 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=MNi4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l37 lab=trim4_n}
C {lab_pin.sym} 960 200 0 1 {name=l38 lab=trim4}
C {lab_pin.sym} 1000 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1000 200 0 1 {name=l40 lab=vss}
T {bit complement, minimum} 1030 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=CPB l=1.56u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l41 lab=intp}
C {lab_pin.sym} 180 500 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 220 530 0 1 {name=l43 lab=intp}
C {lab_pin.sym} 220 500 0 1 {name=l44 lab=vss}
T {ballast, sets the fine step} 250 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 500 0 0 {name=CNB l=1.56u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 470 0 1 {name=l45 lab=intn}
C {lab_pin.sym} 440 500 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 480 530 0 1 {name=l47 lab=intn}
C {lab_pin.sym} 480 500 0 1 {name=l48 lab=vss}
T {ballast, sets the fine step} 510 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=CP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 470 0 1 {name=l49 lab=intp}
C {lab_pin.sym} 700 500 0 1 {name=l50 lab=trim0}
C {lab_pin.sym} 740 530 0 1 {name=l51 lab=intp}
C {lab_pin.sym} 740 500 0 1 {name=l52 lab=vss}
T {1 unit gate caps} 770 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 500 0 0 {name=CN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l53 lab=intn}
C {lab_pin.sym} 960 500 0 1 {name=l54 lab=trim0_n}
C {lab_pin.sym} 1000 530 0 1 {name=l55 lab=intn}
C {lab_pin.sym} 1000 500 0 1 {name=l56 lab=vss}
T {1 unit gate caps} 1030 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 500 0 0 {name=CP1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 470 0 1 {name=l57 lab=intp}
C {lab_pin.sym} 1220 500 0 1 {name=l58 lab=trim1}
C {lab_pin.sym} 1260 530 0 1 {name=l59 lab=intp}
C {lab_pin.sym} 1260 500 0 1 {name=l60 lab=vss}
T {2 unit gate caps} 1290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=CN1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l61 lab=intn}
C {lab_pin.sym} 1480 500 0 1 {name=l62 lab=trim1_n}
C {lab_pin.sym} 1520 530 0 1 {name=l63 lab=intn}
C {lab_pin.sym} 1520 500 0 1 {name=l64 lab=vss}
T {2 unit gate caps} 1550 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=CP2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l65 lab=intp}
C {lab_pin.sym} 180 700 0 1 {name=l66 lab=trim2}
C {lab_pin.sym} 220 730 0 1 {name=l67 lab=intp}
C {lab_pin.sym} 220 700 0 1 {name=l68 lab=vss}
T {4 unit gate caps} 250 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 700 0 0 {name=CN2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 670 0 1 {name=l69 lab=intn}
C {lab_pin.sym} 440 700 0 1 {name=l70 lab=trim2_n}
C {lab_pin.sym} 480 730 0 1 {name=l71 lab=intn}
C {lab_pin.sym} 480 700 0 1 {name=l72 lab=vss}
T {4 unit gate caps} 510 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 700 0 0 {name=CP3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=l73 lab=intp}
C {lab_pin.sym} 700 700 0 1 {name=l74 lab=trim3}
C {lab_pin.sym} 740 730 0 1 {name=l75 lab=intp}
C {lab_pin.sym} 740 700 0 1 {name=l76 lab=vss}
T {8 unit gate caps} 770 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 700 0 0 {name=CN3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 670 0 1 {name=l77 lab=intn}
C {lab_pin.sym} 960 700 0 1 {name=l78 lab=trim3_n}
C {lab_pin.sym} 1000 730 0 1 {name=l79 lab=intn}
C {lab_pin.sym} 1000 700 0 1 {name=l80 lab=vss}
T {8 unit gate caps} 1030 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 700 0 0 {name=CP4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 670 0 1 {name=l81 lab=intp}
C {lab_pin.sym} 1220 700 0 1 {name=l82 lab=trim4}
C {lab_pin.sym} 1260 730 0 1 {name=l83 lab=intp}
C {lab_pin.sym} 1260 700 0 1 {name=l84 lab=vss}
T {16 unit gate caps} 1290 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=CN4 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l85 lab=intn}
C {lab_pin.sym} 1480 700 0 1 {name=l86 lab=trim4_n}
C {lab_pin.sym} 1520 730 0 1 {name=l87 lab=intn}
C {lab_pin.sym} 1520 700 0 1 {name=l88 lab=vss}
T {16 unit gate caps} 1550 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPp34a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l89 lab=p_top_n}
C {lab_pin.sym} 180 1000 0 1 {name=l90 lab=trim4}
C {lab_pin.sym} 220 970 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 220 1000 0 1 {name=l92 lab=vdd}
T {minimum decode gate} 250 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1000 0 0 {name=MPp34b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1030 0 1 {name=l93 lab=p_top_n}
C {lab_pin.sym} 440 1000 0 1 {name=l94 lab=trim3}
C {lab_pin.sym} 480 970 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 480 1000 0 1 {name=l96 lab=vdd}
T {minimum decode gate} 510 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1000 0 0 {name=MNp34a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l97 lab=p_top_n}
C {lab_pin.sym} 700 1000 0 1 {name=l98 lab=trim4}
C {lab_pin.sym} 740 1030 0 1 {name=l99 lab=p34_mid}
C {lab_pin.sym} 740 1000 0 1 {name=l100 lab=vss}
T {minimum decode gate} 770 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1000 0 0 {name=MNp34b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l101 lab=p34_mid}
C {lab_pin.sym} 960 1000 0 1 {name=l102 lab=trim3}
C {lab_pin.sym} 1000 1030 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1000 1000 0 1 {name=l104 lab=vss}
T {minimum decode gate} 1030 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1000 0 0 {name=MPp21a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1030 0 1 {name=l105 lab=p21_mid}
C {lab_pin.sym} 1220 1000 0 1 {name=l106 lab=trim2}
C {lab_pin.sym} 1260 970 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1260 1000 0 1 {name=l108 lab=vdd}
T {minimum decode gate} 1290 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MPp21b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l109 lab=p_low_n}
C {lab_pin.sym} 1480 1000 0 1 {name=l110 lab=trim1}
C {lab_pin.sym} 1520 970 0 1 {name=l111 lab=p21_mid}
C {lab_pin.sym} 1520 1000 0 1 {name=l112 lab=vdd}
T {minimum decode gate} 1550 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MNp21a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l113 lab=p_low_n}
C {lab_pin.sym} 180 1200 0 1 {name=l114 lab=trim2}
C {lab_pin.sym} 220 1230 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l116 lab=vss}
T {minimum decode gate} 250 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1200 0 0 {name=MNp21b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l117 lab=p_low_n}
C {lab_pin.sym} 440 1200 0 1 {name=l118 lab=trim1}
C {lab_pin.sym} 480 1230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 480 1200 0 1 {name=l120 lab=vss}
T {minimum decode gate} 510 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MPpea l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1230 0 1 {name=l121 lab=pe_mid}
C {lab_pin.sym} 700 1200 0 1 {name=l122 lab=p_top_n}
C {lab_pin.sym} 740 1170 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 740 1200 0 1 {name=l124 lab=vdd}
T {minimum decode gate} 770 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1200 0 0 {name=MPpeb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1230 0 1 {name=l125 lab=p_enable}
C {lab_pin.sym} 960 1200 0 1 {name=l126 lab=p_low_n}
C {lab_pin.sym} 1000 1170 0 1 {name=l127 lab=pe_mid}
C {lab_pin.sym} 1000 1200 0 1 {name=l128 lab=vdd}
T {minimum decode gate} 1030 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1200 0 0 {name=MNpea l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l129 lab=p_enable}
C {lab_pin.sym} 1220 1200 0 1 {name=l130 lab=p_top_n}
C {lab_pin.sym} 1260 1230 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1260 1200 0 1 {name=l132 lab=vss}
T {minimum decode gate} 1290 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNpeb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l133 lab=p_enable}
C {lab_pin.sym} 1480 1200 0 1 {name=l134 lab=p_low_n}
C {lab_pin.sym} 1520 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l136 lab=vss}
T {minimum decode gate} 1550 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPpe l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l137 lab=p_enable_n}
C {lab_pin.sym} 180 1400 0 1 {name=l138 lab=p_enable}
C {lab_pin.sym} 220 1370 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 220 1400 0 1 {name=l140 lab=vdd}
T {minimum decode gate} 250 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1400 0 0 {name=MNpe l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1370 0 1 {name=l141 lab=p_enable_n}
C {lab_pin.sym} 440 1400 0 1 {name=l142 lab=p_enable}
C {lab_pin.sym} 480 1430 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 480 1400 0 1 {name=l144 lab=vss}
T {minimum decode gate} 510 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=MPp2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1430 0 1 {name=l145 lab=p2_mid}
C {lab_pin.sym} 700 1400 0 1 {name=l146 lab=p_top_n}
C {lab_pin.sym} 740 1370 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 740 1400 0 1 {name=l148 lab=vdd}
T {minimum decode gate} 770 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1400 0 0 {name=MPp2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1430 0 1 {name=l149 lab=p_step2}
C {lab_pin.sym} 960 1400 0 1 {name=l150 lab=trim2_n}
C {lab_pin.sym} 1000 1370 0 1 {name=l151 lab=p2_mid}
C {lab_pin.sym} 1000 1400 0 1 {name=l152 lab=vdd}
T {minimum decode gate} 1030 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1400 0 0 {name=MNp2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1370 0 1 {name=l153 lab=p_step2}
C {lab_pin.sym} 1220 1400 0 1 {name=l154 lab=p_top_n}
C {lab_pin.sym} 1260 1430 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1260 1400 0 1 {name=l156 lab=vss}
T {minimum decode gate} 1290 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=MNp2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l157 lab=p_step2}
C {lab_pin.sym} 1480 1400 0 1 {name=l158 lab=trim2_n}
C {lab_pin.sym} 1520 1430 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1520 1400 0 1 {name=l160 lab=vss}
T {minimum decode gate} 1550 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MPp1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l161 lab=p1_mid}
C {lab_pin.sym} 180 1600 0 1 {name=l162 lab=p_top_n}
C {lab_pin.sym} 220 1570 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 220 1600 0 1 {name=l164 lab=vdd}
T {minimum decode gate} 250 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1600 0 0 {name=MPp1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1630 0 1 {name=l165 lab=p_step1}
C {lab_pin.sym} 440 1600 0 1 {name=l166 lab=trim1_n}
C {lab_pin.sym} 480 1570 0 1 {name=l167 lab=p1_mid}
C {lab_pin.sym} 480 1600 0 1 {name=l168 lab=vdd}
T {minimum decode gate} 510 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=MNp1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=l169 lab=p_step1}
C {lab_pin.sym} 700 1600 0 1 {name=l170 lab=p_top_n}
C {lab_pin.sym} 740 1630 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 740 1600 0 1 {name=l172 lab=vss}
T {minimum decode gate} 770 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1600 0 0 {name=MNp1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 1 {name=l173 lab=p_step1}
C {lab_pin.sym} 960 1600 0 1 {name=l174 lab=trim1_n}
C {lab_pin.sym} 1000 1630 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1000 1600 0 1 {name=l176 lab=vss}
T {minimum decode gate} 1030 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1600 0 0 {name=MPp0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1630 0 1 {name=l177 lab=p0_mid}
C {lab_pin.sym} 1220 1600 0 1 {name=l178 lab=p_enable_n}
C {lab_pin.sym} 1260 1570 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1260 1600 0 1 {name=l180 lab=vdd}
T {minimum decode gate} 1290 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MPp0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1630 0 1 {name=l181 lab=p_step0}
C {lab_pin.sym} 1480 1600 0 1 {name=l182 lab=trim0_n}
C {lab_pin.sym} 1520 1570 0 1 {name=l183 lab=p0_mid}
C {lab_pin.sym} 1520 1600 0 1 {name=l184 lab=vdd}
T {minimum decode gate} 1550 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MNp0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l185 lab=p_step0}
C {lab_pin.sym} 180 1800 0 1 {name=l186 lab=p_enable_n}
C {lab_pin.sym} 220 1830 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 220 1800 0 1 {name=l188 lab=vss}
T {minimum decode gate} 250 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1800 0 0 {name=MNp0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1770 0 1 {name=l189 lab=p_step0}
C {lab_pin.sym} 440 1800 0 1 {name=l190 lab=trim0_n}
C {lab_pin.sym} 480 1830 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 480 1800 0 1 {name=l192 lab=vss}
T {minimum decode gate} 510 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=Kp2 l=2.60u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 1 {name=l193 lab=intp}
C {lab_pin.sym} 180 2100 0 1 {name=l194 lab=p_step2}
C {lab_pin.sym} 220 2130 0 1 {name=l195 lab=intp}
C {lab_pin.sym} 220 2100 0 1 {name=l196 lab=vss}
T {long L: four coarse units} 250 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2100 0 0 {name=Kp1 l=1.30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2070 0 1 {name=l197 lab=intp}
C {lab_pin.sym} 440 2100 0 1 {name=l198 lab=p_step1}
C {lab_pin.sym} 480 2130 0 1 {name=l199 lab=intp}
C {lab_pin.sym} 480 2100 0 1 {name=l200 lab=vss}
T {long L: two coarse units} 510 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2100 0 0 {name=Kp0 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2070 0 1 {name=l201 lab=intp}
C {lab_pin.sym} 700 2100 0 1 {name=l202 lab=p_step0}
C {lab_pin.sym} 740 2130 0 1 {name=l203 lab=intp}
C {lab_pin.sym} 740 2100 0 1 {name=l204 lab=vss}
T {long L: one coarse unit} 770 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2100 0 0 {name=Kpm l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2070 0 1 {name=l205 lab=intn}
C {lab_pin.sym} 960 2100 0 1 {name=l206 lab=p_enable}
C {lab_pin.sym} 1000 2130 0 1 {name=l207 lab=intn}
C {lab_pin.sym} 1000 2100 0 1 {name=l208 lab=vss}
T {long L: one coarse unit} 1030 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=MPn34a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2430 0 1 {name=l209 lab=n_top_n}
C {lab_pin.sym} 180 2400 0 1 {name=l210 lab=trim4_n}
C {lab_pin.sym} 220 2370 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 220 2400 0 1 {name=l212 lab=vdd}
T {minimum decode gate} 250 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2400 0 0 {name=MPn34b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2430 0 1 {name=l213 lab=n_top_n}
C {lab_pin.sym} 440 2400 0 1 {name=l214 lab=trim3_n}
C {lab_pin.sym} 480 2370 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 480 2400 0 1 {name=l216 lab=vdd}
T {minimum decode gate} 510 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2400 0 0 {name=MNn34a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 1 {name=l217 lab=n_top_n}
C {lab_pin.sym} 700 2400 0 1 {name=l218 lab=trim4_n}
C {lab_pin.sym} 740 2430 0 1 {name=l219 lab=n34_mid}
C {lab_pin.sym} 740 2400 0 1 {name=l220 lab=vss}
T {minimum decode gate} 770 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2400 0 0 {name=MNn34b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2370 0 1 {name=l221 lab=n34_mid}
C {lab_pin.sym} 960 2400 0 1 {name=l222 lab=trim3_n}
C {lab_pin.sym} 1000 2430 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1000 2400 0 1 {name=l224 lab=vss}
T {minimum decode gate} 1030 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2400 0 0 {name=MPn21a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2430 0 1 {name=l225 lab=n21_mid}
C {lab_pin.sym} 1220 2400 0 1 {name=l226 lab=trim2_n}
C {lab_pin.sym} 1260 2370 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1260 2400 0 1 {name=l228 lab=vdd}
T {minimum decode gate} 1290 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MPn21b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2430 0 1 {name=l229 lab=n_low_n}
C {lab_pin.sym} 1480 2400 0 1 {name=l230 lab=trim1_n}
C {lab_pin.sym} 1520 2370 0 1 {name=l231 lab=n21_mid}
C {lab_pin.sym} 1520 2400 0 1 {name=l232 lab=vdd}
T {minimum decode gate} 1550 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=MNn21a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l233 lab=n_low_n}
C {lab_pin.sym} 180 2600 0 1 {name=l234 lab=trim2_n}
C {lab_pin.sym} 220 2630 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 220 2600 0 1 {name=l236 lab=vss}
T {minimum decode gate} 250 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2600 0 0 {name=MNn21b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2570 0 1 {name=l237 lab=n_low_n}
C {lab_pin.sym} 440 2600 0 1 {name=l238 lab=trim1_n}
C {lab_pin.sym} 480 2630 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 480 2600 0 1 {name=l240 lab=vss}
T {minimum decode gate} 510 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2600 0 0 {name=MPnea l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2630 0 1 {name=l241 lab=ne_mid}
C {lab_pin.sym} 700 2600 0 1 {name=l242 lab=n_top_n}
C {lab_pin.sym} 740 2570 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 740 2600 0 1 {name=l244 lab=vdd}
T {minimum decode gate} 770 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2600 0 0 {name=MPneb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2630 0 1 {name=l245 lab=n_enable}
C {lab_pin.sym} 960 2600 0 1 {name=l246 lab=n_low_n}
C {lab_pin.sym} 1000 2570 0 1 {name=l247 lab=ne_mid}
C {lab_pin.sym} 1000 2600 0 1 {name=l248 lab=vdd}
T {minimum decode gate} 1030 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2600 0 0 {name=MNnea l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2570 0 1 {name=l249 lab=n_enable}
C {lab_pin.sym} 1220 2600 0 1 {name=l250 lab=n_top_n}
C {lab_pin.sym} 1260 2630 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 1260 2600 0 1 {name=l252 lab=vss}
T {minimum decode gate} 1290 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2600 0 0 {name=MNneb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 1 {name=l253 lab=n_enable}
C {lab_pin.sym} 1480 2600 0 1 {name=l254 lab=n_low_n}
C {lab_pin.sym} 1520 2630 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1520 2600 0 1 {name=l256 lab=vss}
T {minimum decode gate} 1550 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=MPne l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2830 0 1 {name=l257 lab=n_enable_n}
C {lab_pin.sym} 180 2800 0 1 {name=l258 lab=n_enable}
C {lab_pin.sym} 220 2770 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 220 2800 0 1 {name=l260 lab=vdd}
T {minimum decode gate} 250 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2800 0 0 {name=MNne l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2770 0 1 {name=l261 lab=n_enable_n}
C {lab_pin.sym} 440 2800 0 1 {name=l262 lab=n_enable}
C {lab_pin.sym} 480 2830 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 480 2800 0 1 {name=l264 lab=vss}
T {minimum decode gate} 510 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2800 0 0 {name=MPn2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2830 0 1 {name=l265 lab=n2_mid}
C {lab_pin.sym} 700 2800 0 1 {name=l266 lab=n_top_n}
C {lab_pin.sym} 740 2770 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 740 2800 0 1 {name=l268 lab=vdd}
T {minimum decode gate} 770 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2800 0 0 {name=MPn2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 2830 0 1 {name=l269 lab=n_step2}
C {lab_pin.sym} 960 2800 0 1 {name=l270 lab=trim2}
C {lab_pin.sym} 1000 2770 0 1 {name=l271 lab=n2_mid}
C {lab_pin.sym} 1000 2800 0 1 {name=l272 lab=vdd}
T {minimum decode gate} 1030 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 2800 0 0 {name=MNn2a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2770 0 1 {name=l273 lab=n_step2}
C {lab_pin.sym} 1220 2800 0 1 {name=l274 lab=n_top_n}
C {lab_pin.sym} 1260 2830 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1260 2800 0 1 {name=l276 lab=vss}
T {minimum decode gate} 1290 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2800 0 0 {name=MNn2b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 1 {name=l277 lab=n_step2}
C {lab_pin.sym} 1480 2800 0 1 {name=l278 lab=trim2}
C {lab_pin.sym} 1520 2830 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1520 2800 0 1 {name=l280 lab=vss}
T {minimum decode gate} 1550 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3000 0 0 {name=MPn1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3030 0 1 {name=l281 lab=n1_mid}
C {lab_pin.sym} 180 3000 0 1 {name=l282 lab=n_top_n}
C {lab_pin.sym} 220 2970 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 220 3000 0 1 {name=l284 lab=vdd}
T {minimum decode gate} 250 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 3000 0 0 {name=MPn1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 3030 0 1 {name=l285 lab=n_step1}
C {lab_pin.sym} 440 3000 0 1 {name=l286 lab=trim1}
C {lab_pin.sym} 480 2970 0 1 {name=l287 lab=n1_mid}
C {lab_pin.sym} 480 3000 0 1 {name=l288 lab=vdd}
T {minimum decode gate} 510 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3000 0 0 {name=MNn1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2970 0 1 {name=l289 lab=n_step1}
C {lab_pin.sym} 700 3000 0 1 {name=l290 lab=n_top_n}
C {lab_pin.sym} 740 3030 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 740 3000 0 1 {name=l292 lab=vss}
T {minimum decode gate} 770 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 3000 0 0 {name=MNn1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2970 0 1 {name=l293 lab=n_step1}
C {lab_pin.sym} 960 3000 0 1 {name=l294 lab=trim1}
C {lab_pin.sym} 1000 3030 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 1000 3000 0 1 {name=l296 lab=vss}
T {minimum decode gate} 1030 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 3000 0 0 {name=MPn0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 3030 0 1 {name=l297 lab=n0_mid}
C {lab_pin.sym} 1220 3000 0 1 {name=l298 lab=n_enable_n}
C {lab_pin.sym} 1260 2970 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1260 3000 0 1 {name=l300 lab=vdd}
T {minimum decode gate} 1290 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3000 0 0 {name=MPn0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3030 0 1 {name=l301 lab=n_step0}
C {lab_pin.sym} 1480 3000 0 1 {name=l302 lab=trim0}
C {lab_pin.sym} 1520 2970 0 1 {name=l303 lab=n0_mid}
C {lab_pin.sym} 1520 3000 0 1 {name=l304 lab=vdd}
T {minimum decode gate} 1550 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3200 0 0 {name=MNn0a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 1 {name=l305 lab=n_step0}
C {lab_pin.sym} 180 3200 0 1 {name=l306 lab=n_enable_n}
C {lab_pin.sym} 220 3230 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 220 3200 0 1 {name=l308 lab=vss}
T {minimum decode gate} 250 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 3200 0 0 {name=MNn0b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3170 0 1 {name=l309 lab=n_step0}
C {lab_pin.sym} 440 3200 0 1 {name=l310 lab=trim0}
C {lab_pin.sym} 480 3230 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 480 3200 0 1 {name=l312 lab=vss}
T {minimum decode gate} 510 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3500 0 0 {name=Kn2 l=2.60u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3470 0 1 {name=l313 lab=intn}
C {lab_pin.sym} 180 3500 0 1 {name=l314 lab=n_step2}
C {lab_pin.sym} 220 3530 0 1 {name=l315 lab=intn}
C {lab_pin.sym} 220 3500 0 1 {name=l316 lab=vss}
T {long L: four coarse units} 250 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 3500 0 0 {name=Kn1 l=1.30u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3470 0 1 {name=l317 lab=intn}
C {lab_pin.sym} 440 3500 0 1 {name=l318 lab=n_step1}
C {lab_pin.sym} 480 3530 0 1 {name=l319 lab=intn}
C {lab_pin.sym} 480 3500 0 1 {name=l320 lab=vss}
T {long L: two coarse units} 510 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3500 0 0 {name=Kn0 l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3470 0 1 {name=l321 lab=intn}
C {lab_pin.sym} 700 3500 0 1 {name=l322 lab=n_step0}
C {lab_pin.sym} 740 3530 0 1 {name=l323 lab=intn}
C {lab_pin.sym} 740 3500 0 1 {name=l324 lab=vss}
T {long L: one coarse unit} 770 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 3500 0 0 {name=Knm l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 3470 0 1 {name=l325 lab=intp}
C {lab_pin.sym} 960 3500 0 1 {name=l326 lab=n_enable}
C {lab_pin.sym} 1000 3530 0 1 {name=l327 lab=intp}
C {lab_pin.sym} 1000 3500 0 1 {name=l328 lab=vss}
T {long L: one coarse unit} 1030 3540 0 0 0.2 0.2 {}
