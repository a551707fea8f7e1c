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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=clk_n}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=clk}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {drives both boost caps} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MNc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=clk_n}
C {lab_pin.sym} 440 0 0 1 {name=l6 lab=clk}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
T {drives both boost caps} 510 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MSPa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l9 lab=select_a}
C {lab_pin.sym} 180 300 0 1 {name=l10 lab=phase}
C {lab_pin.sym} 220 270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=l12 lab=vdd}
T {select a while phase low} 250 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=MSNa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l13 lab=select_a}
C {lab_pin.sym} 440 300 0 1 {name=l14 lab=phase}
C {lab_pin.sym} 480 330 0 1 {name=l15 lab=both}
C {lab_pin.sym} 480 300 0 1 {name=l16 lab=vss}
T {select a from both} 510 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=MSDb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l17 lab=phase}
C {lab_pin.sym} 700 300 0 1 {name=l18 lab=phase}
C {lab_pin.sym} 740 330 0 1 {name=l19 lab=select_b}
C {lab_pin.sym} 740 300 0 1 {name=l20 lab=vss}
T {select b while phase high} 770 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 300 0 0 {name=MSNb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l21 lab=both}
C {lab_pin.sym} 960 300 0 1 {name=l22 lab=select_a}
C {lab_pin.sym} 1000 330 0 1 {name=l23 lab=select_b}
C {lab_pin.sym} 1000 300 0 1 {name=l24 lab=vss}
T {select b from both} 1030 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MIa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l25 lab=select_a}
C {lab_pin.sym} 180 600 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 220 630 0 1 {name=l27 lab=top_a}
C {lab_pin.sym} 220 600 0 1 {name=l28 lab=vss}
T {isolates the boosted node} 250 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 600 0 0 {name=MIb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l29 lab=select_b}
C {lab_pin.sym} 440 600 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 480 630 0 1 {name=l31 lab=top_b}
C {lab_pin.sym} 480 600 0 1 {name=l32 lab=vss}
T {isolates the boosted node} 510 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 600 0 0 {name=CBa model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l33 lab=top_a}
C {lab_pin.sym} 720 630 0 1 {name=l34 lab=clk_n}
T {37 fF boost, 10 times the gate} 770 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 600 0 0 {name=CBb model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l35 lab=top_b}
C {lab_pin.sym} 980 630 0 1 {name=l36 lab=clk_n}
T {37 fF boost, 10 times the gate} 1030 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=MOa l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l37 lab=gate_a}
C {lab_pin.sym} 180 900 0 1 {name=l38 lab=clk}
C {lab_pin.sym} 220 870 0 1 {name=l39 lab=top_a}
C {lab_pin.sym} 220 900 0 1 {name=l40 lab=top_a}
T {hv: passes 2 vdd} 250 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 900 0 0 {name=MPa l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 870 0 1 {name=l41 lab=gate_a}
C {lab_pin.sym} 440 900 0 1 {name=l42 lab=clk}
C {lab_pin.sym} 480 930 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 480 900 0 1 {name=l44 lab=vss}
T {hv: drain at 2 vdd} 510 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 900 0 0 {name=MOb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l45 lab=gate_b}
C {lab_pin.sym} 700 900 0 1 {name=l46 lab=clk}
C {lab_pin.sym} 740 870 0 1 {name=l47 lab=top_b}
C {lab_pin.sym} 740 900 0 1 {name=l48 lab=top_b}
T {hv: passes 2 vdd} 770 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 900 0 0 {name=MPb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 870 0 1 {name=l49 lab=gate_b}
C {lab_pin.sym} 960 900 0 1 {name=l50 lab=clk}
C {lab_pin.sym} 1000 930 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1000 900 0 1 {name=l52 lab=vss}
T {hv: drain at 2 vdd} 1030 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MSa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l53 lab=sense}
C {lab_pin.sym} 180 1200 0 1 {name=l54 lab=gate_a}
C {lab_pin.sym} 220 1230 0 1 {name=l55 lab=ha}
C {lab_pin.sym} 220 1200 0 1 {name=l56 lab=vss}
T {hv: gate boosted to 2 vdd} 250 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1200 0 0 {name=MSb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 1 {name=l57 lab=sense}
C {lab_pin.sym} 440 1200 0 1 {name=l58 lab=gate_b}
C {lab_pin.sym} 480 1230 0 1 {name=l59 lab=hb}
C {lab_pin.sym} 480 1200 0 1 {name=l60 lab=vss}
T {hv: gate boosted to 2 vdd} 510 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1200 0 0 {name=CHa model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l61 lab=ha}
C {lab_pin.sym} 720 1230 0 1 {name=l62 lab=vss}
T {1 pF hold capacitor} 770 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 1200 0 0 {name=CHb model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l63 lab=hb}
C {lab_pin.sym} 980 1230 0 1 {name=l64 lab=vss}
T {1 pF hold capacitor} 1030 1240 0 0 0.2 0.2 {}
