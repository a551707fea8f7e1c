v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -660 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -620 0 0 {name=p3 lab=intp}
C {iopin.sym} -400 -580 0 0 {name=p4 lab=intn}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=trim0}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=trim1}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=trim2}
C {ipin.sym} -400 -420 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 -380 0 0 {name=p9 lab=trim4}
T {complements of the trim bits} -60 -640 0 0 0.25 0.25 {}
T {fine segment: bit i moves 2^i unit capacitors between intn and intp, so the load sum stays fixed} -60 -330 0 0 0.25 0.25 {}
T {a unit is an lv NMOS with source and drain on the node, inverted while its gate is high} -60 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -540 0 0 {name=MPi0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} -10 -502 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=MNi0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} -10 -402 0 0 0.16 0.16 {}
C {lab_pin.sym} 20 -570 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -540 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -410 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -440 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -60 -490 0 0 {name=l5 lab=trim0}
C {lab_pin.sym} 70 -490 0 0 {name=l6 lab=trim_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MUp0 l=0.16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit 0.15u x 0.16u: at most 0.4 mV per code at fast_hot on the schematic} -10 -162 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MUn0 l=0.16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 unit} -10 38 0 0 0.16 0.16 {}
C {lab_pin.sym} 20 -200 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=trim0}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=trim_n0}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -540 0 0 {name=MPi1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 190 -502 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -440 0 0 {name=MNi1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 190 -402 0 0 0.16 0.16 {}
C {lab_pin.sym} 220 -570 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -540 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 220 -410 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 220 -440 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 140 -490 0 0 {name=l15 lab=trim1}
C {lab_pin.sym} 270 -490 0 0 {name=l16 lab=trim_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MUp1 l=0.16u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 units} 190 -162 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MUn1 l=0.16u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 units} 190 38 0 0 0.16 0.16 {}
C {lab_pin.sym} 220 -200 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=l19 lab=trim1}
C {lab_pin.sym} 180 0 0 0 {name=l20 lab=trim_n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -540 0 0 {name=MPi2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 390 -502 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -440 0 0 {name=MNi2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 390 -402 0 0 0.16 0.16 {}
C {lab_pin.sym} 420 -570 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 420 -540 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 420 -410 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 -440 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 340 -490 0 0 {name=l25 lab=trim2}
C {lab_pin.sym} 470 -490 0 0 {name=l26 lab=trim_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MUp2 l=0.16u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 units} 390 -162 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MUn2 l=0.16u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 units} 390 38 0 0 0.16 0.16 {}
C {lab_pin.sym} 420 -200 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l29 lab=trim2}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=trim_n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -540 0 0 {name=MPi3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 590 -502 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -440 0 0 {name=MNi3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 590 -402 0 0 0.16 0.16 {}
C {lab_pin.sym} 620 -570 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 620 -540 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 620 -410 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 620 -440 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 540 -490 0 0 {name=l35 lab=trim3}
C {lab_pin.sym} 670 -490 0 0 {name=l36 lab=trim_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MUp3 l=0.16u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 units} 590 -162 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MUn3 l=0.16u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 units} 590 38 0 0 0.16 0.16 {}
C {lab_pin.sym} 620 -200 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 580 -200 0 0 {name=l39 lab=trim3}
C {lab_pin.sym} 580 0 0 0 {name=l40 lab=trim_n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -540 0 0 {name=MPi4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 790 -502 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -440 0 0 {name=MNi4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 790 -402 0 0 0.16 0.16 {}
C {lab_pin.sym} 820 -570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 820 -540 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 820 -410 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 -440 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 740 -490 0 0 {name=l45 lab=trim4}
C {lab_pin.sym} 870 -490 0 0 {name=l46 lab=trim_n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MUp4 l=0.16u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {16 units} 790 -162 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MUn4 l=0.16u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {16 units} 790 38 0 0 0.16 0.16 {}
C {lab_pin.sym} 820 -200 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 780 -200 0 0 {name=l49 lab=trim4}
C {lab_pin.sym} 780 0 0 0 {name=l50 lab=trim_n4}
C {lab_pin.sym} -100 -260 0 0 {name=l51 lab=intp}
C {lab_pin.sym} -100 -60 0 0 {name=l52 lab=intn}
T {coarse segment} 860 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 1 {name=MCp l=1.8u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um2: its end code passes 20 mV at every corner with the drawn wiring} 990 -162 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 1 {name=MCn l=1.8u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MCp, on at code 0} 990 38 0 0 0.16 0.16 {}
C {lab_pin.sym} 980 -200 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=vss}
T {code 31 detector} 1220 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -570 0 0 {name=MCh4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1290 -532 0 0 0.16 0.16 {}
C {lab_pin.sym} 1320 -570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1280 -570 0 0 {name=l56 lab=trim_n4}
C {lab_pin.sym} 1320 -600 0 0 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -490 0 0 {name=MCh3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1290 -452 0 0 0.16 0.16 {}
C {lab_pin.sym} 1320 -490 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1280 -490 0 0 {name=l59 lab=trim_n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -410 0 0 {name=MCh2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1290 -372 0 0 0.16 0.16 {}
C {lab_pin.sym} 1320 -410 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1280 -410 0 0 {name=l61 lab=trim_n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -330 0 0 {name=MCh1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1290 -292 0 0 0.16 0.16 {}
C {lab_pin.sym} 1320 -330 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1280 -330 0 0 {name=l63 lab=trim_n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=MCh0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1290 -212 0 0 0.16 0.16 {}
C {lab_pin.sym} 1320 -250 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1280 -250 0 0 {name=l65 lab=trim_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=MLh l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 um long: about 1 uA, only at its end code} 1290 -112 0 0 0.16 0.16 {}
C {lab_pin.sym} 1280 -150 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1320 -120 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 -150 0 0 {name=l68 lab=vss}
C {lab_wire.sym} 1320 -200 0 0 {name=l69 lab=all_high}
T {code 0 detector} 1420 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -370 0 0 {name=MCl4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1490 -332 0 0 0.16 0.16 {}
C {lab_pin.sym} 1520 -370 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1480 -370 0 0 {name=l71 lab=trim4}
C {lab_pin.sym} 1520 -400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -290 0 0 {name=MCl3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1490 -252 0 0 0.16 0.16 {}
C {lab_pin.sym} 1520 -290 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1480 -290 0 0 {name=l74 lab=trim3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -210 0 0 {name=MCl2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1490 -172 0 0 0.16 0.16 {}
C {lab_pin.sym} 1520 -210 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1480 -210 0 0 {name=l76 lab=trim2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -130 0 0 {name=MCl1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1490 -92 0 0 0.16 0.16 {}
C {lab_pin.sym} 1520 -130 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1480 -130 0 0 {name=l78 lab=trim1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -50 0 0 {name=MCl0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 1490 -12 0 0 0.16 0.16 {}
C {lab_pin.sym} 1520 -50 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1480 -50 0 0 {name=l80 lab=trim0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 50 0 0 {name=MLl l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 um long: about 1 uA, only at its end code} 1490 88 0 0 0.16 0.16 {}
C {lab_pin.sym} 1480 50 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1520 80 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1520 50 0 0 {name=l83 lab=vss}
C {lab_wire.sym} 1520 0 0 0 {name=l84 lab=all_low}
N 20 -510 20 -490 {}
N 20 -490 20 -470 {}
N -20 -540 -20 -490 {}
N -20 -490 -20 -440 {}
N -60 -490 -20 -490 {}
N 20 -490 70 -490 {}
N 20 -260 20 -230 {}
N 20 -170 60 -170 {}
N 60 -260 60 -170 {}
N 20 -60 20 -30 {}
N 20 30 60 30 {}
N 60 -60 60 30 {}
N 220 -510 220 -490 {}
N 220 -490 220 -470 {}
N 180 -540 180 -490 {}
N 180 -490 180 -440 {}
N 140 -490 180 -490 {}
N 220 -490 270 -490 {}
N 220 -260 220 -230 {}
N 220 -170 260 -170 {}
N 260 -260 260 -170 {}
N 220 -60 220 -30 {}
N 220 30 260 30 {}
N 260 -60 260 30 {}
N 420 -510 420 -490 {}
N 420 -490 420 -470 {}
N 380 -540 380 -490 {}
N 380 -490 380 -440 {}
N 340 -490 380 -490 {}
N 420 -490 470 -490 {}
N 420 -260 420 -230 {}
N 420 -170 460 -170 {}
N 460 -260 460 -170 {}
N 420 -60 420 -30 {}
N 420 30 460 30 {}
N 460 -60 460 30 {}
N 620 -510 620 -490 {}
N 620 -490 620 -470 {}
N 580 -540 580 -490 {}
N 580 -490 580 -440 {}
N 540 -490 580 -490 {}
N 620 -490 670 -490 {}
N 620 -260 620 -230 {}
N 620 -170 660 -170 {}
N 660 -260 660 -170 {}
N 620 -60 620 -30 {}
N 620 30 660 30 {}
N 660 -60 660 30 {}
N 820 -510 820 -490 {}
N 820 -490 820 -470 {}
N 780 -540 780 -490 {}
N 780 -490 780 -440 {}
N 740 -490 780 -490 {}
N 820 -490 870 -490 {}
N 820 -260 820 -230 {}
N 820 -170 860 -170 {}
N 860 -260 860 -170 {}
N 820 -60 820 -30 {}
N 820 30 860 30 {}
N 860 -60 860 30 {}
N -100 -260 20 -260 {}
N 20 -260 60 -260 {}
N 60 -260 220 -260 {}
N 220 -260 260 -260 {}
N 260 -260 420 -260 {}
N 420 -260 460 -260 {}
N 460 -260 620 -260 {}
N 620 -260 660 -260 {}
N 660 -260 820 -260 {}
N 820 -260 860 -260 {}
N 860 -260 940 -260 {}
N 940 -260 980 -260 {}
N -100 -60 20 -60 {}
N 20 -60 60 -60 {}
N 60 -60 220 -60 {}
N 220 -60 260 -60 {}
N 260 -60 420 -60 {}
N 420 -60 460 -60 {}
N 460 -60 620 -60 {}
N 620 -60 660 -60 {}
N 660 -60 820 -60 {}
N 820 -60 860 -60 {}
N 860 -60 940 -60 {}
N 940 -60 980 -60 {}
N 980 -260 980 -230 {}
N 940 -170 980 -170 {}
N 940 -260 940 -170 {}
N 980 -60 980 -30 {}
N 940 30 980 30 {}
N 940 -60 940 30 {}
N 1320 -540 1320 -520 {}
N 1320 -460 1320 -440 {}
N 1320 -380 1320 -360 {}
N 1320 -300 1320 -280 {}
N 1320 -220 1320 -200 {}
N 1320 -200 1320 -180 {}
N 1020 -200 1320 -200 {}
N 1520 -340 1520 -320 {}
N 1520 -260 1520 -240 {}
N 1520 -180 1520 -160 {}
N 1520 -100 1520 -80 {}
N 1520 -20 1520 0 {}
N 1520 0 1520 20 {}
N 1020 0 1520 0 {}
