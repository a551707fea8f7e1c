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
T {pass device and bypass} 1520 -240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -90 0 0 {name=M1 l=0.15u w=350u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, short: sense in window} 1590 -52 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -90 0 0 {name=M2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {under 5 mV at 150 uA} 1790 -52 0 0 0.16 0.16 {}
C {lab_pin.sym} 1580 -90 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 1780 -90 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 1840 -140 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 1740 -90 0 0 {name=l4 lab=bypass}
C {lab_pin.sym} 1960 -30 0 1 {name=l5 lab=rgnd}
C {lab_pin.sym} 1500 -160 0 1 {name=l6 lab=sense}
T {loop amplifier} -40 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -270 0 0 {name=M3 l=6.8u w=1u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {long: 0.6 unit into the replica} 30 -232 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -120 0 1 {name=M4 l=8u w=1u m=5 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {five units: drop near U_T ln 2} -100 -72 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -270 0 0 {name=M5 l=7u w=1u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {3% under M3: drop near U_T ln 2} 290 -232 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -120 0 0 {name=M6 l=8u w=1u m=2 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {two units, long: low DITS} 290 -82 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -270 0 0 {name=M7 l=5u w=0.15u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {weak diode sets drive gain} 470 -232 0 0 0.16 0.16 {}
C {lab_pin.sym} -40 -300 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 280 -270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 460 -270 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -20 -270 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 240 -270 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 20 -120 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 -90 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 -120 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 280 -90 0 1 {name=l16 lab=rgnd}
C {lab_wire.sym} 170 -120 0 0 {name=l17 lab=replica}
C {lab_wire.sym} 600 -200 0 0 {name=l18 lab=drive}
T {output stage} 680 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -270 0 0 {name=M8 l=0.25u w=0.5u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {small gate: drive pole high} 730 -232 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -90 0 0 {name=M9 l=4u w=1u m=3 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {three units: class A pull-down} 830 -52 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -220 0 0 {name=M10 l=4u w=1u m=5 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {five units, off with trim low} 990 -182 0 0 0.16 0.16 {}
C {lab_pin.sym} 720 -270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 980 -220 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 980 -250 0 1 {name=l21 lab=trim}
C {lab_pin.sym} 940 -220 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 780 -90 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 820 -90 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 820 -60 0 1 {name=l25 lab=vss}
T {trim-mode diode} 1120 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -90 0 0 {name=M11 l=0.13u w=2u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {diode: sense near 0.25 V} 1210 -52 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 30 0 0 {name=M12 l=0.5u w=0.3u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {diode off while running} 1210 68 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 30 0 0 {name=M13 l=0.5u w=0.3u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {diode parks sense in bypass} 1390 68 0 0 0.16 0.16 {}
C {lab_pin.sym} 1200 -90 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1200 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1200 60 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1380 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1380 60 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1160 30 0 0 {name=l31 lab=trim}
C {lab_pin.sym} 1340 30 0 0 {name=l32 lab=bypass}
C {lab_wire.sym} 1290 -20 0 0 {name=l33 lab=trim_foot}
C {sg13g2_pr/cap_cpara.sym} 1400 -130 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
T {sense wire estimate} 1415 -72 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
T {rgnd wire estimate} 1915 58 0 0 0.16 0.16 {}
C {lab_pin.sym} 1400 -100 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -130 0 0 {name=C5 model=cap_cmim w=22.3u l=22.3u m=1 spiceprefix=X}
T {0.75 pF: sense pole low} 1240 -250 0 0 0.16 0.16 {}
T {with both holds open} 1240 -232 0 0 0.16 0.16 {}
C {lab_pin.sym} 1300 -100 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1900 30 0 1 {name=l35 lab=vss}
T {slew boost} 700 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 180 0 0 {name=M14 l=0.25u w=0.22u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {0.44 copy of M8} 690 218 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 330 0 0 {name=M15 l=16u w=0.45u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3 unit: trips near M8/4} 690 368 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 180 0 0 {name=M16 l=40u w=0.15u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {long: limits boost, off in bypass} 930 218 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 290 0 0 {name=M17 l=0.5u w=0.15u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds boost while M8 is off} 930 328 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 420 0 1 {name=M18 l=0.2u w=0.3u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {short: low leakage at 70 C} 800 458 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 420 0 0 {name=M19 l=0.2u w=0.3u m=5 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {five: 0.6 to 1.3 uA boost} 1110 458 0 0 0.16 0.16 {}
C {lab_pin.sym} 980 150 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 680 180 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 920 180 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 920 290 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 880 180 0 0 {name=l40 lab=bypass}
C {lab_pin.sym} 640 330 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 680 330 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 680 360 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 420 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 920 450 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1100 420 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1100 450 0 1 {name=l47 lab=vss}
C {lab_wire.sym} 830 250 0 0 {name=l48 lab=pull_up_copy}
C {lab_wire.sym} 920 240 0 0 {name=l49 lab=boost_feed}
C {lab_wire.sym} 990 360 0 1 {name=l50 lab=boost_bias}
C {sg13g2_pr/cap_cpara.sym} 560 -170 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
T {drive wire estimate} 575 -112 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 760 280 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
T {pull_up_copy wire estimate} 775 338 0 0 0.16 0.16 {}
C {lab_pin.sym} 560 -140 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 760 310 0 1 {name=l52 lab=vss}
N -40 -300 20 -300 {}
N 20 -300 280 -300 {}
N 280 -300 460 -300 {}
N 460 -300 720 -300 {}
N 20 -240 20 -180 {}
N 20 -180 20 -150 {}
N 20 -180 100 -180 {}
N 100 -180 100 -120 {}
N 60 -120 100 -120 {}
N 100 -120 170 -120 {}
N 170 -120 240 -120 {}
N 280 -240 280 -200 {}
N 280 -200 280 -150 {}
N 420 -270 400 -270 {}
N 400 -270 400 -200 {}
N 460 -240 460 -200 {}
N 280 -200 400 -200 {}
N 400 -200 460 -200 {}
N 460 -200 560 -200 {}
N 560 -200 600 -200 {}
N 600 -200 640 -200 {}
N 640 -200 640 -270 {}
N 640 -270 680 -270 {}
N 640 -200 640 180 {}
N 720 -240 720 -160 {}
N 720 -160 820 -160 {}
N 820 -160 980 -160 {}
N 980 -160 1100 -160 {}
N 1100 -160 1200 -160 {}
N 1200 -160 1300 -160 {}
N 1300 -160 1400 -160 {}
N 1400 -160 1500 -160 {}
N 1500 -160 1500 -90 {}
N 1500 -90 1540 -90 {}
N 820 -160 820 -120 {}
N 980 -190 980 -160 {}
N 1200 -160 1200 -140 {}
N 1200 -140 1200 -120 {}
N 1140 -140 1200 -140 {}
N 1140 -140 1140 -90 {}
N 1140 -90 1160 -90 {}
N 1200 -60 1200 -20 {}
N 1200 -20 1200 0 {}
N 1200 -20 1290 -20 {}
N 1290 -20 1380 -20 {}
N 1380 -20 1380 0 {}
N 1580 -120 1580 -140 {}
N 1580 -140 1780 -140 {}
N 1780 -120 1780 -140 {}
N 1780 -140 1840 -140 {}
N 1580 -60 1580 -30 {}
N 1580 -30 1780 -30 {}
N 1780 -60 1780 -30 {}
N 1780 -30 1900 -30 {}
N 1900 -30 1960 -30 {}
N 680 150 920 150 {}
N 920 150 980 150 {}
N 680 210 680 250 {}
N 680 250 680 300 {}
N 680 250 760 250 {}
N 760 250 830 250 {}
N 830 250 860 250 {}
N 860 250 860 290 {}
N 860 290 880 290 {}
N 920 210 920 240 {}
N 920 240 920 260 {}
N 920 320 920 360 {}
N 920 360 920 390 {}
N 920 360 990 360 {}
N 990 360 990 420 {}
N 960 420 990 420 {}
N 990 420 1060 420 {}
N 1100 390 1100 -160 {}
