v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=rgnd}
C {opin.sym} -400 -280 0 0 {name=p4 lab=sense}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=bypass}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=trim}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=nbias}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.15u w=350u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sense}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rgnd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {wide, short: sense in window} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=bypass}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=rgnd}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {under 5 mV at 150 uA} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=8u w=1u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=replica}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {long: half unit current} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=8u w=1u m=5 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=replica}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=replica}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {five units: drop near U_T ln 2} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=8.25u w=1u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=drive}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {3% under M3: drop near U_T ln 2} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M6 l=8u w=1u m=2 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l21 lab=drive}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=replica}
C {lab_pin.sym} 20 280 0 1 {name=l23 lab=rgnd}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=vss}
T {two units, long: low DITS} 40 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M7 l=3.5u w=0.15u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 250 0 0 {name=l26 lab=drive}
C {lab_pin.sym} 320 280 0 1 {name=l27 lab=drive}
C {lab_pin.sym} 320 250 0 1 {name=l28 lab=vdd}
T {weak diode sets drive gain} 340 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=M8 l=0.25u w=0.5u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 250 0 0 {name=l30 lab=drive}
C {lab_pin.sym} 620 280 0 1 {name=l31 lab=sense}
C {lab_pin.sym} 620 250 0 1 {name=l32 lab=vdd}
T {small gate: drive pole high} 640 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=M9 l=4u w=1u m=2 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l33 lab=sense}
C {lab_pin.sym} 880 250 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 920 280 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l36 lab=vss}
T {two units: class A pull-down} 940 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M10 l=4u w=1u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l37 lab=trim}
C {lab_pin.sym} 1180 250 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 1220 280 0 1 {name=l39 lab=sense}
C {lab_pin.sym} 1220 250 0 1 {name=l40 lab=vdd}
T {four units, off with trim low} 1240 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M11 l=0.13u w=2u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=sense}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=sense}
C {lab_pin.sym} 20 530 0 1 {name=l43 lab=trim_foot}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=vss}
T {diode: sense near 0.25 V} 40 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M12 l=0.5u w=0.3u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l45 lab=trim_foot}
C {lab_pin.sym} 280 500 0 0 {name=l46 lab=trim}
C {lab_pin.sym} 320 530 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l48 lab=vss}
T {diode off while running} 340 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M13 l=0.5u w=0.3u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l49 lab=trim_foot}
C {lab_pin.sym} 580 500 0 0 {name=l50 lab=bypass}
C {lab_pin.sym} 620 530 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l52 lab=vss}
T {diode parks sense in bypass} 640 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 500 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l53 lab=sense}
C {lab_pin.sym} 900 530 0 1 {name=l54 lab=vss}
T {sense wire estimate} 940 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 1 {name=l55 lab=rgnd}
C {lab_pin.sym} 1200 530 0 1 {name=l56 lab=vss}
T {rgnd wire estimate} 1240 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M14 l=0.25u w=0.22u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 750 0 0 {name=l58 lab=drive}
C {lab_pin.sym} 20 780 0 1 {name=l59 lab=pull_up_copy}
C {lab_pin.sym} 20 750 0 1 {name=l60 lab=vdd}
T {0.44 copy of M8} 40 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M15 l=16u w=0.3u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l61 lab=pull_up_copy}
C {lab_pin.sym} 280 750 0 0 {name=l62 lab=nbias}
C {lab_pin.sym} 320 780 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 750 0 1 {name=l64 lab=vss}
T {0.2 unit: trips near M8/3} 340 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=M16 l=40u w=0.15u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 580 750 0 0 {name=l66 lab=bypass}
C {lab_pin.sym} 620 780 0 1 {name=l67 lab=boost_feed}
C {lab_pin.sym} 620 750 0 1 {name=l68 lab=vdd}
T {long: limits boost, off in bypass} 640 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=M17 l=0.5u w=0.15u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l69 lab=boost_feed}
C {lab_pin.sym} 880 750 0 0 {name=l70 lab=pull_up_copy}
C {lab_pin.sym} 920 780 0 1 {name=l71 lab=boost_bias}
C {lab_pin.sym} 920 750 0 1 {name=l72 lab=vdd}
T {feeds boost while M8 is off} 940 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=M18 l=0.2u w=0.3u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l73 lab=boost_bias}
C {lab_pin.sym} 1180 750 0 0 {name=l74 lab=boost_bias}
C {lab_pin.sym} 1220 780 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1220 750 0 1 {name=l76 lab=vss}
T {short: low leakage at 70 C} 1240 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M19 l=0.2u w=0.3u m=5 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l77 lab=sense}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=boost_bias}
C {lab_pin.sym} 20 1030 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l80 lab=vss}
T {five: 0.6 to 1.3 uA boost} 40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1000 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l81 lab=drive}
C {lab_pin.sym} 300 1030 0 1 {name=l82 lab=vss}
T {drive wire estimate} 340 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l83 lab=pull_up_copy}
C {lab_pin.sym} 600 1030 0 1 {name=l84 lab=vss}
T {pull_up_copy wire estimate} 640 1045 0 0 0.2 0.2 {}
