v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=sense}
C {ipin.sym} -200 120 0 0 {name=p4 lab=clk}
C {ipin.sym} -200 160 0 0 {name=p5 lab=phase}
C {ipin.sym} -200 200 0 0 {name=p6 lab=both}
C {iopin.sym} -200 240 0 0 {name=p7 lab=ha}
C {iopin.sym} -200 280 0 0 {name=p8 lab=hb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=clk_n}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=clk}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {minimum logic inverter} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MNc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=clk_n}
C {lab_pin.sym} 440 0 0 1 {name=l6 lab=clk}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
T {minimum logic inverter} 510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=phase_n}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=phase}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {minimum logic inverter} 770 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=MNp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=phase_n}
C {lab_pin.sym} 960 0 0 1 {name=l14 lab=phase}
C {lab_pin.sym} 1000 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=vss}
T {minimum logic inverter} 1030 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MPb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 30 0 1 {name=l17 lab=both_n}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=both}
C {lab_pin.sym} 1260 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=vdd}
T {minimum logic inverter} 1290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=both_n}
C {lab_pin.sym} 1480 0 0 1 {name=l22 lab=both}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
T {minimum logic inverter} 1550 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPsaa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l25 lab=select_a}
C {lab_pin.sym} 180 300 0 1 {name=l26 lab=phase}
C {lab_pin.sym} 220 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l28 lab=vdd}
T {minimum logic gate} 250 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=MPsab l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 330 0 1 {name=l29 lab=select_a}
C {lab_pin.sym} 440 300 0 1 {name=l30 lab=both_n}
C {lab_pin.sym} 480 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 480 300 0 1 {name=l32 lab=vdd}
T {minimum logic gate} 510 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=MNsaa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l33 lab=select_a}
C {lab_pin.sym} 700 300 0 1 {name=l34 lab=phase}
C {lab_pin.sym} 740 330 0 1 {name=l35 lab=sa_mid}
C {lab_pin.sym} 740 300 0 1 {name=l36 lab=vss}
T {minimum logic gate} 770 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 300 0 0 {name=MNsab l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l37 lab=sa_mid}
C {lab_pin.sym} 960 300 0 1 {name=l38 lab=both_n}
C {lab_pin.sym} 1000 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1000 300 0 1 {name=l40 lab=vss}
T {minimum logic gate} 1030 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 300 0 0 {name=MPsba l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 330 0 1 {name=l41 lab=select_b}
C {lab_pin.sym} 1220 300 0 1 {name=l42 lab=phase_n}
C {lab_pin.sym} 1260 270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1260 300 0 1 {name=l44 lab=vdd}
T {minimum logic gate} 1290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MPsbb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l45 lab=select_b}
C {lab_pin.sym} 1480 300 0 1 {name=l46 lab=both_n}
C {lab_pin.sym} 1520 270 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 300 0 1 {name=l48 lab=vdd}
T {minimum logic gate} 1550 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNsba l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l49 lab=select_b}
C {lab_pin.sym} 180 500 0 1 {name=l50 lab=phase_n}
C {lab_pin.sym} 220 530 0 1 {name=l51 lab=sb_mid}
C {lab_pin.sym} 220 500 0 1 {name=l52 lab=vss}
T {minimum logic gate} 250 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 500 0 0 {name=MNsbb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 470 0 1 {name=l53 lab=sb_mid}
C {lab_pin.sym} 440 500 0 1 {name=l54 lab=both_n}
C {lab_pin.sym} 480 530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 480 500 0 1 {name=l56 lab=vss}
T {minimum logic gate} 510 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPtaa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l57 lab=track_a_n}
C {lab_pin.sym} 180 800 0 1 {name=l58 lab=clk_n}
C {lab_pin.sym} 220 770 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 220 800 0 1 {name=l60 lab=vdd}
T {minimum logic gate} 250 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 800 0 0 {name=MPtab l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 830 0 1 {name=l61 lab=track_a_n}
C {lab_pin.sym} 440 800 0 1 {name=l62 lab=select_a}
C {lab_pin.sym} 480 770 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 480 800 0 1 {name=l64 lab=vdd}
T {minimum logic gate} 510 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MNtaa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l65 lab=track_a_n}
C {lab_pin.sym} 700 800 0 1 {name=l66 lab=clk_n}
C {lab_pin.sym} 740 830 0 1 {name=l67 lab=ta_mid}
C {lab_pin.sym} 740 800 0 1 {name=l68 lab=vss}
T {minimum logic gate} 770 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 800 0 0 {name=MNtab l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l69 lab=ta_mid}
C {lab_pin.sym} 960 800 0 1 {name=l70 lab=select_a}
C {lab_pin.sym} 1000 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1000 800 0 1 {name=l72 lab=vss}
T {minimum logic gate} 1030 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 800 0 0 {name=MPtba l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 830 0 1 {name=l73 lab=track_b_n}
C {lab_pin.sym} 1220 800 0 1 {name=l74 lab=clk_n}
C {lab_pin.sym} 1260 770 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1260 800 0 1 {name=l76 lab=vdd}
T {minimum logic gate} 1290 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=MPtbb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l77 lab=track_b_n}
C {lab_pin.sym} 1480 800 0 1 {name=l78 lab=select_b}
C {lab_pin.sym} 1520 770 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1520 800 0 1 {name=l80 lab=vdd}
T {minimum logic gate} 1550 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MNtba l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l81 lab=track_b_n}
C {lab_pin.sym} 180 1000 0 1 {name=l82 lab=clk_n}
C {lab_pin.sym} 220 1030 0 1 {name=l83 lab=tb_mid}
C {lab_pin.sym} 220 1000 0 1 {name=l84 lab=vss}
T {minimum logic gate} 250 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1000 0 0 {name=MNtbb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=l85 lab=tb_mid}
C {lab_pin.sym} 440 1000 0 1 {name=l86 lab=select_b}
C {lab_pin.sym} 480 1030 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 480 1000 0 1 {name=l88 lab=vss}
T {minimum logic gate} 510 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MPta l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1030 0 1 {name=l89 lab=track_a}
C {lab_pin.sym} 700 1000 0 1 {name=l90 lab=track_a_n}
C {lab_pin.sym} 740 970 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 740 1000 0 1 {name=l92 lab=vdd}
T {minimum logic inverter} 770 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1000 0 0 {name=MNta l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l93 lab=track_a}
C {lab_pin.sym} 960 1000 0 1 {name=l94 lab=track_a_n}
C {lab_pin.sym} 1000 1030 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1000 1000 0 1 {name=l96 lab=vss}
T {minimum logic inverter} 1030 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1000 0 0 {name=MPtb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1030 0 1 {name=l97 lab=track_b}
C {lab_pin.sym} 1220 1000 0 1 {name=l98 lab=track_b_n}
C {lab_pin.sym} 1260 970 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1260 1000 0 1 {name=l100 lab=vdd}
T {minimum logic inverter} 1290 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNtb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l101 lab=track_b}
C {lab_pin.sym} 1480 1000 0 1 {name=l102 lab=track_b_n}
C {lab_pin.sym} 1520 1030 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l104 lab=vss}
T {minimum logic inverter} 1550 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1300 0 0 {name=CBa1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 1 {name=l105 lab=top1_a}
C {lab_pin.sym} 200 1330 0 1 {name=l106 lab=track_a}
T {boost cap, 54 fF} 250 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 1300 0 0 {name=CBa2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 460 1270 0 1 {name=l107 lab=top2_a}
C {lab_pin.sym} 460 1330 0 1 {name=l108 lab=track_a_n}
T {boost cap, 54 fF} 510 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1300 0 0 {name=MXa1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 700 1300 0 1 {name=l110 lab=top2_a}
C {lab_pin.sym} 740 1330 0 1 {name=l111 lab=top1_a}
C {lab_pin.sym} 740 1300 0 1 {name=l112 lab=vss}
T {hv: node reaches 2 vdd} 770 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1300 0 0 {name=MXa2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 960 1300 0 1 {name=l114 lab=top1_a}
C {lab_pin.sym} 1000 1330 0 1 {name=l115 lab=top2_a}
C {lab_pin.sym} 1000 1300 0 1 {name=l116 lab=vss}
T {hv: node reaches 2 vdd} 1030 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1300 0 0 {name=MRa1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1220 1300 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1260 1330 0 1 {name=l119 lab=top1_a}
C {lab_pin.sym} 1260 1300 0 1 {name=l120 lab=vss}
T {start-up path for the pump} 1290 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=MRa2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1480 1300 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1520 1330 0 1 {name=l123 lab=top2_a}
C {lab_pin.sym} 1520 1300 0 1 {name=l124 lab=vss}
T {start-up path for the pump} 1550 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1500 0 0 {name=MOa l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l125 lab=gate_a}
C {lab_pin.sym} 180 1500 0 1 {name=l126 lab=track_a_n}
C {lab_pin.sym} 220 1470 0 1 {name=l127 lab=top1_a}
C {lab_pin.sym} 220 1500 0 1 {name=l128 lab=top1_a}
T {hv: passes 2 vdd} 250 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1500 0 0 {name=MDa l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1470 0 1 {name=l129 lab=gate_a}
C {lab_pin.sym} 440 1500 0 1 {name=l130 lab=track_a_n}
C {lab_pin.sym} 480 1530 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 480 1500 0 1 {name=l132 lab=vss}
T {hv: drain at 2 vdd} 510 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1800 0 0 {name=CBb1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 1 {name=l133 lab=top1_b}
C {lab_pin.sym} 200 1830 0 1 {name=l134 lab=track_b}
T {boost cap, 54 fF} 250 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 1800 0 0 {name=CBb2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 460 1770 0 1 {name=l135 lab=top2_b}
C {lab_pin.sym} 460 1830 0 1 {name=l136 lab=track_b_n}
T {boost cap, 54 fF} 510 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1800 0 0 {name=MXb1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1770 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 700 1800 0 1 {name=l138 lab=top2_b}
C {lab_pin.sym} 740 1830 0 1 {name=l139 lab=top1_b}
C {lab_pin.sym} 740 1800 0 1 {name=l140 lab=vss}
T {hv: node reaches 2 vdd} 770 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1800 0 0 {name=MXb2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 960 1800 0 1 {name=l142 lab=top1_b}
C {lab_pin.sym} 1000 1830 0 1 {name=l143 lab=top2_b}
C {lab_pin.sym} 1000 1800 0 1 {name=l144 lab=vss}
T {hv: node reaches 2 vdd} 1030 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1800 0 0 {name=MRb1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1220 1800 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1260 1830 0 1 {name=l147 lab=top1_b}
C {lab_pin.sym} 1260 1800 0 1 {name=l148 lab=vss}
T {start-up path for the pump} 1290 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1800 0 0 {name=MRb2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1480 1800 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1520 1830 0 1 {name=l151 lab=top2_b}
C {lab_pin.sym} 1520 1800 0 1 {name=l152 lab=vss}
T {start-up path for the pump} 1550 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2000 0 0 {name=MOb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2030 0 1 {name=l153 lab=gate_b}
C {lab_pin.sym} 180 2000 0 1 {name=l154 lab=track_b_n}
C {lab_pin.sym} 220 1970 0 1 {name=l155 lab=top1_b}
C {lab_pin.sym} 220 2000 0 1 {name=l156 lab=top1_b}
T {hv: passes 2 vdd} 250 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 2000 0 0 {name=MDb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1970 0 1 {name=l157 lab=gate_b}
C {lab_pin.sym} 440 2000 0 1 {name=l158 lab=track_b_n}
C {lab_pin.sym} 480 2030 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 480 2000 0 1 {name=l160 lab=vss}
T {hv: drain at 2 vdd} 510 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2300 0 0 {name=MSa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2270 0 1 {name=l161 lab=sense}
C {lab_pin.sym} 180 2300 0 1 {name=l162 lab=gate_a}
C {lab_pin.sym} 220 2330 0 1 {name=l163 lab=ha}
C {lab_pin.sym} 220 2300 0 1 {name=l164 lab=vss}
T {hv: gate boosted to 2 vdd} 250 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 2300 0 0 {name=MSb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2270 0 1 {name=l165 lab=sense}
C {lab_pin.sym} 440 2300 0 1 {name=l166 lab=gate_b}
C {lab_pin.sym} 480 2330 0 1 {name=l167 lab=hb}
C {lab_pin.sym} 480 2300 0 1 {name=l168 lab=vss}
T {hv: gate boosted to 2 vdd} 510 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 2300 0 0 {name=CHa model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 720 2270 0 1 {name=l169 lab=ha}
C {lab_pin.sym} 720 2330 0 1 {name=l170 lab=vss}
T {1 pF hold capacitor} 770 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 2300 0 0 {name=CHb model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 980 2270 0 1 {name=l171 lab=hb}
C {lab_pin.sym} 980 2330 0 1 {name=l172 lab=vss}
T {1 pF hold capacitor} 1030 2340 0 0 0.2 0.2 {}
