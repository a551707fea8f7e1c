v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=nbias}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=pbias}
C {opin.sym} -400 -200 0 0 {name=p6 lab=strobe}
C {opin.sym} -400 -160 0 0 {name=p7 lab=lclk}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=clk_strobe_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {minimum clk inverter} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=clk_strobe_b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {minimum clk inverter} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 w=1u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=starve1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {four PMOS units: about 50 ns} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=delay1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=clk_strobe_b}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=starve1}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {switch for starved rise} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=delay1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=clk_strobe_b}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {fast reset, outleaks starve} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C1 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l21 lab=delay1}
C {lab_pin.sym} 1500 30 0 1 {name=l22 lab=vss}
T {sets strobe delay} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M6 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l23 lab=early_b}
C {lab_pin.sym} -20 250 0 0 {name=l24 lab=delay1}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=vdd}
T {weak: slow input ramp} 40 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M7 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l27 lab=early_b}
C {lab_pin.sym} 280 250 0 0 {name=l28 lab=delay1}
C {lab_pin.sym} 320 280 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l30 lab=vss}
T {weak: slow input ramp} 340 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=M8 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l31 lab=early}
C {lab_pin.sym} 580 250 0 0 {name=l32 lab=early_b}
C {lab_pin.sym} 620 220 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 250 0 1 {name=l34 lab=vdd}
T {minimum inverter} 640 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=M9 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l35 lab=early}
C {lab_pin.sym} 880 250 0 0 {name=l36 lab=early_b}
C {lab_pin.sym} 920 280 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l38 lab=vss}
T {minimum inverter} 940 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M10 w=1u l=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=l39 lab=starve2}
C {lab_pin.sym} 1180 250 0 0 {name=l40 lab=pbias}
C {lab_pin.sym} 1220 220 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=vdd}
T {three PMOS units: about 100 ns} 1240 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=M11 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 280 0 1 {name=l43 lab=delay2}
C {lab_pin.sym} 1480 250 0 0 {name=l44 lab=early_b}
C {lab_pin.sym} 1520 220 0 1 {name=l45 lab=starve2}
C {lab_pin.sym} 1520 250 0 1 {name=l46 lab=vdd}
T {switch for starved rise} 1540 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M12 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l47 lab=delay2}
C {lab_pin.sym} -20 500 0 0 {name=l48 lab=early_b}
C {lab_pin.sym} 20 530 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l50 lab=vss}
T {fast reset, outleaks starve} 40 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=C2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l51 lab=delay2}
C {lab_pin.sym} 300 530 0 1 {name=l52 lab=vss}
T {sets strobe width} 340 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M13 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l53 lab=late_b}
C {lab_pin.sym} 580 500 0 0 {name=l54 lab=delay2}
C {lab_pin.sym} 620 470 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 620 500 0 1 {name=l56 lab=vdd}
T {weak: slow input ramp} 640 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=M14 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l57 lab=late_b}
C {lab_pin.sym} 880 500 0 0 {name=l58 lab=delay2}
C {lab_pin.sym} 920 530 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 500 0 1 {name=l60 lab=vss}
T {weak: slow input ramp} 940 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M15 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l61 lab=late}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=late_b}
C {lab_pin.sym} 1220 470 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 500 0 1 {name=l64 lab=vdd}
T {minimum inverter} 1240 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M16 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l65 lab=late}
C {lab_pin.sym} 1480 500 0 0 {name=l66 lab=late_b}
C {lab_pin.sym} 1520 530 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1520 500 0 1 {name=l68 lab=vss}
T {minimum inverter} 1540 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l69 lab=nor_mid}
C {lab_pin.sym} -20 750 0 0 {name=l70 lab=early_b}
C {lab_pin.sym} 20 720 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l72 lab=vdd}
T {NOR pull-up stack} 40 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=M18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 780 0 1 {name=l73 lab=strobe}
C {lab_pin.sym} 280 750 0 0 {name=l74 lab=late}
C {lab_pin.sym} 320 720 0 1 {name=l75 lab=nor_mid}
C {lab_pin.sym} 320 750 0 1 {name=l76 lab=vdd}
T {NOR pull-up stack} 340 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=M19 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l77 lab=strobe}
C {lab_pin.sym} 580 750 0 0 {name=l78 lab=early_b}
C {lab_pin.sym} 620 780 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 750 0 1 {name=l80 lab=vss}
T {NOR pull-down} 640 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=M20 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l81 lab=strobe}
C {lab_pin.sym} 880 750 0 0 {name=l82 lab=late}
C {lab_pin.sym} 920 780 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 920 750 0 1 {name=l84 lab=vss}
T {NOR pull-down} 940 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=M21 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 780 0 1 {name=l85 lab=clk_b}
C {lab_pin.sym} 1180 750 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 1220 720 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1220 750 0 1 {name=l88 lab=vdd}
T {minimum clk inverter} 1240 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=M22 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l89 lab=clk_b}
C {lab_pin.sym} 1480 750 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 1520 780 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1520 750 0 1 {name=l92 lab=vss}
T {minimum clk inverter} 1540 795 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=R1 model=rhigh w=0.5u l=800u b=0 body=vss m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l93 lab=clk_b}
C {lab_pin.sym} 0 1030 0 1 {name=l94 lab=ramp}
T {rhigh: ramp about 500 ns} 40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=C3 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l95 lab=ramp}
C {lab_pin.sym} 300 1030 0 1 {name=l96 lab=vss}
T {small: lumped end of ramp} 340 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M23 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l97 lab=schmitt_p}
C {lab_pin.sym} 580 1000 0 0 {name=l98 lab=ramp}
C {lab_pin.sym} 620 970 0 1 {name=l99 lab=schmitt_top}
C {lab_pin.sym} 620 1000 0 1 {name=l100 lab=vdd}
T {long: slow ramp input} 640 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=M24 w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 1 {name=l101 lab=schmitt_out}
C {lab_pin.sym} 880 1000 0 0 {name=l102 lab=ramp}
C {lab_pin.sym} 920 970 0 1 {name=l103 lab=schmitt_p}
C {lab_pin.sym} 920 1000 0 1 {name=l104 lab=vdd}
T {long: slow ramp input} 940 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M25 w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l105 lab=schmitt_out}
C {lab_pin.sym} 1180 1000 0 0 {name=l106 lab=ramp}
C {lab_pin.sym} 1220 1030 0 1 {name=l107 lab=schmitt_n}
C {lab_pin.sym} 1220 1000 0 1 {name=l108 lab=vss}
T {long: slow ramp input} 1240 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=M26 w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l109 lab=schmitt_n}
C {lab_pin.sym} 1480 1000 0 0 {name=l110 lab=ramp}
C {lab_pin.sym} 1520 1030 0 1 {name=l111 lab=schmitt_foot}
C {lab_pin.sym} 1520 1000 0 1 {name=l112 lab=vss}
T {long: slow ramp input} 1540 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=M27 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1280 0 1 {name=l113 lab=vss}
C {lab_pin.sym} -20 1250 0 0 {name=l114 lab=schmitt_out}
C {lab_pin.sym} 20 1220 0 1 {name=l115 lab=schmitt_p}
C {lab_pin.sym} 20 1250 0 1 {name=l116 lab=vdd}
T {hysteresis feedback} 40 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=M28 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 280 1250 0 0 {name=l118 lab=schmitt_out}
C {lab_pin.sym} 320 1280 0 1 {name=l119 lab=schmitt_n}
C {lab_pin.sym} 320 1250 0 1 {name=l120 lab=vss}
T {hysteresis feedback} 340 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=M29 w=0.15u l=50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1280 0 1 {name=l121 lab=schmitt_top}
C {lab_pin.sym} 580 1250 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 620 1220 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 620 1250 0 1 {name=l124 lab=vdd}
T {header limits crowbar current} 640 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=M30 w=0.15u l=50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l125 lab=schmitt_foot}
C {lab_pin.sym} 880 1250 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 920 1280 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 920 1250 0 1 {name=l128 lab=vss}
T {footer limits crowbar current} 940 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=M31 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1280 0 1 {name=l129 lab=lclk_b1}
C {lab_pin.sym} 1180 1250 0 0 {name=l130 lab=schmitt_out}
C {lab_pin.sym} 1220 1220 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1220 1250 0 1 {name=l132 lab=vdd}
T {weak: slow Schmitt edge} 1240 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=M32 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l133 lab=lclk_b1}
C {lab_pin.sym} 1480 1250 0 0 {name=l134 lab=schmitt_out}
C {lab_pin.sym} 1520 1280 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1520 1250 0 1 {name=l136 lab=vss}
T {weak: slow Schmitt edge} 1540 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M33 w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l137 lab=lclk_b2}
C {lab_pin.sym} -20 1500 0 0 {name=l138 lab=lclk_b1}
C {lab_pin.sym} 20 1470 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l140 lab=vdd}
T {medium buffer} 40 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=M34 w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l141 lab=lclk_b2}
C {lab_pin.sym} 280 1500 0 0 {name=l142 lab=lclk_b1}
C {lab_pin.sym} 320 1530 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 320 1500 0 1 {name=l144 lab=vss}
T {medium buffer} 340 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=M35 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l145 lab=lclk_b3}
C {lab_pin.sym} 580 1500 0 0 {name=l146 lab=lclk_b2}
C {lab_pin.sym} 620 1470 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 620 1500 0 1 {name=l148 lab=vdd}
T {buffer} 640 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=M36 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l149 lab=lclk_b3}
C {lab_pin.sym} 880 1500 0 0 {name=l150 lab=lclk_b2}
C {lab_pin.sym} 920 1530 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 920 1500 0 1 {name=l152 lab=vss}
T {buffer} 940 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M37 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l153 lab=lclk}
C {lab_pin.sym} 1180 1500 0 0 {name=l154 lab=lclk_b3}
C {lab_pin.sym} 1220 1470 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1220 1500 0 1 {name=l156 lab=vdd}
T {drives logic clock tree} 1240 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=M38 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l157 lab=lclk}
C {lab_pin.sym} 1480 1500 0 0 {name=l158 lab=lclk_b3}
C {lab_pin.sym} 1520 1530 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1520 1500 0 1 {name=l160 lab=vss}
T {drives logic clock tree} 1540 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1750 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1720 0 1 {name=l161 lab=strobe}
C {lab_pin.sym} 0 1780 0 1 {name=l162 lab=vss}
T {strobe wire estimate} 40 1795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1750 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 1720 0 1 {name=l163 lab=lclk}
C {lab_pin.sym} 300 1780 0 1 {name=l164 lab=vss}
T {lclk wire estimate} 340 1795 0 0 0.2 0.2 {}
