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
T {capacitor select} 850 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -40 0 0 {name=MSPa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {select a while phase low} 920 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=MSNa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {select a from both} 950 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MSDb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {select b while phase high} 610 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 1 {name=MSNb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {select b from both} 1110 215 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -110 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 1120 60 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 720 -100 0 0 {name=l5 lab=phase}
C {lab_pin.sym} 1060 110 0 0 {name=l6 lab=both}
C {lab_wire.sym} 1300 300 0 0 {name=l7 lab=select_a}
C {lab_wire.sym} 740 300 0 0 {name=l8 lab=select_b}
T {boost clock} 790 555 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 620 0 0 {name=MPc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives both boost caps} 1080 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=MNc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives both boost caps} 1080 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 560 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 980 750 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 900 670 0 0 {name=l11 lab=clk}
C {lab_wire.sym} 1180 520 0 0 {name=l12 lab=clk_n}
T {side a} 1460 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 330 0 0 {name=MIa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {isolates the boosted node} 1410 318 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 440 0 0 {name=CBa model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {37 fF boost, 10 times the gate} 1340 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 410 0 0 {name=MOa l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv: passes 2 vdd} 1640 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 510 0 0 {name=MPa l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv: drain at 2 vdd} 1640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 460 0 0 {name=MSa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv: gate boosted to 2 vdd} 1825 452 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1840 550 0 0 {name=CHa model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
T {1 pF hold capacitor} 1800 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1340 330 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1620 540 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1540 460 0 0 {name=l16 lab=clk}
C {lab_pin.sym} 1760 400 0 1 {name=l17 lab=sense}
C {lab_pin.sym} 1760 460 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1840 580 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1920 520 0 1 {name=l20 lab=ha}
C {lab_wire.sym} 1520 380 0 0 {name=l21 lab=top_a}
C {lab_wire.sym} 1680 460 0 0 {name=l22 lab=gate_a}
T {side b} 500 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 330 0 1 {name=MIb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {isolates the boosted node} 440 318 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 580 440 0 1 {name=CBb model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {37 fF boost, 10 times the gate} 480 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 410 0 1 {name=MOb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv: passes 2 vdd} 260 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 510 0 1 {name=MPb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv: drain at 2 vdd} 250 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 460 0 1 {name=MSb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv: gate boosted to 2 vdd} 20 452 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 550 0 1 {name=CHb model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
T {1 pF hold capacitor} 90 605 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 660 330 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 380 540 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 460 460 0 1 {name=l26 lab=clk}
C {lab_pin.sym} 240 400 0 0 {name=l27 lab=sense}
C {lab_pin.sym} 240 460 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 160 580 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 80 520 0 0 {name=l30 lab=hb}
C {lab_wire.sym} 480 380 0 0 {name=l31 lab=top_b}
C {lab_wire.sym} 350 460 0 0 {name=l32 lab=gate_b}
N 1120 -110 1120 -70 {}
N 1120 -70 1120 -40 {}
N 720 -100 820 -100 {}
N 820 -100 1080 -100 {}
N 1080 -100 1080 -40 {}
N 1080 -40 1080 60 {}
N 820 -100 820 140 {}
N 820 140 820 170 {}
N 820 140 780 140 {}
N 780 140 780 200 {}
N 1120 -10 1120 10 {}
N 1120 10 1120 30 {}
N 1120 10 1260 10 {}
N 1260 10 1260 200 {}
N 1260 200 1260 300 {}
N 1260 300 1300 300 {}
N 1300 300 1340 300 {}
N 1100 200 1260 200 {}
N 1120 90 1120 110 {}
N 1120 110 1060 110 {}
N 1060 110 1060 170 {}
N 820 230 820 300 {}
N 820 300 1060 300 {}
N 1060 300 1060 230 {}
N 820 300 740 300 {}
N 740 300 660 300 {}
N 980 560 980 590 {}
N 980 590 980 620 {}
N 980 720 980 750 {}
N 980 650 980 670 {}
N 980 670 980 690 {}
N 980 670 1060 670 {}
N 1060 670 1060 520 {}
N 940 620 940 670 {}
N 940 670 940 720 {}
N 900 670 940 670 {}
N 580 520 1060 520 {}
N 1060 520 1180 520 {}
N 1180 520 1420 520 {}
N 1340 360 1340 380 {}
N 1340 380 1420 380 {}
N 1420 380 1520 380 {}
N 1520 380 1620 380 {}
N 1420 380 1420 410 {}
N 1420 470 1420 520 {}
N 1620 380 1620 410 {}
N 1620 440 1620 460 {}
N 1620 460 1620 480 {}
N 1620 510 1620 540 {}
N 1620 460 1680 460 {}
N 1680 460 1720 460 {}
N 1580 410 1580 460 {}
N 1580 460 1580 510 {}
N 1540 460 1580 460 {}
N 1760 430 1760 400 {}
N 1760 490 1760 520 {}
N 1760 520 1840 520 {}
N 1840 520 1920 520 {}
N 660 360 660 380 {}
N 660 380 580 380 {}
N 580 380 480 380 {}
N 480 380 380 380 {}
N 580 380 580 410 {}
N 580 470 580 520 {}
N 380 380 380 410 {}
N 380 440 380 460 {}
N 380 460 380 480 {}
N 380 510 380 540 {}
N 380 460 350 460 {}
N 350 460 280 460 {}
N 420 410 420 460 {}
N 420 460 420 510 {}
N 460 460 420 460 {}
N 240 430 240 400 {}
N 240 490 240 520 {}
N 240 520 160 520 {}
N 160 520 80 520 {}
