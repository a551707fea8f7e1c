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
T {delay ramp} 220 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -190 0 0 {name=M1 l=4u w=1u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {four units from clk: ramp} 290 -152 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -50 0 0 {name=M2 l=0.13u w=0.3u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {resets ramp while clk low} 290 -12 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 360 -90 0 0 {name=C1 model=cap_cmim w=1e-6 l=1e-6 m=1 spiceprefix=X}
T {trims strobe delay} 375 -40 0 0 0.16 0.16 {}
C {lab_pin.sym} 280 -220 0 1 {name=l1 lab=clk}
C {lab_pin.sym} 280 -190 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 240 -190 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 280 -50 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 280 -20 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 360 -60 0 1 {name=l6 lab=vss}
C {lab_wire.sym} 400 -120 0 0 {name=l7 lab=delay}
T {clock inverter} -60 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -190 0 0 {name=M3 l=0.13u w=0.3u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum inverter} 30 -152 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M4 l=0.13u w=0.15u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum inverter} 30 -12 0 0 0.16 0.16 {}
C {lab_pin.sym} 20 -220 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 20 -190 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 -20 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -100 -120 0 0 {name=l12 lab=clk}
C {lab_wire.sym} 110 -120 0 0 {name=l13 lab=clk_b}
T {early and late thresholds} 420 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -40 0 0 {name=M5 l=2u w=0.3u m=1 ng=1 model=sg13_hv_pmos spiceprefix=X}
T {hv: off before M6 conducts} 530 -2 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 70 0 0 {name=M6 l=0.5u w=0.3u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {lv: early threshold} 530 108 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -290 0 0 {name=M7 l=0.5u w=0.3u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {from clk: no late_b while low} 530 -252 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -180 0 0 {name=M8 l=0.45u w=0.3u m=1 ng=1 model=sg13_hv_nmos spiceprefix=X}
T {hv: late threshold} 530 -142 0 0 0.16 0.16 {}
C {lab_pin.sym} 520 -320 0 1 {name=l14 lab=clk}
C {lab_pin.sym} 520 -290 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 520 -180 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 520 -150 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 520 -70 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 520 -40 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 520 70 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l21 lab=vss}
C {lab_wire.sym} 610 -220 0 0 {name=l22 lab=late_b}
C {lab_wire.sym} 650 20 0 0 {name=l23 lab=early_b}
T {strobe gate and driver} 720 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -180 0 0 {name=M9 l=0.13u w=0.3u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {ends pulse} 790 -142 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -60 0 0 {name=M10 l=0.13u w=0.3u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {starts pulse through early_b} 790 -22 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -180 0 0 {name=M11 l=0.45u w=1u m=1 ng=1 model=sg13_hv_pmos spiceprefix=X}
T {hv: no crowbar, drives strobe} 990 -142 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -60 0 0 {name=M12 l=0.45u w=0.5u m=1 ng=1 model=sg13_hv_nmos spiceprefix=X}
T {hv: no crowbar, drives strobe} 990 -22 0 0 0.16 0.16 {}
C {lab_pin.sym} 1040 -210 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 780 -180 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 980 -180 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 780 -60 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 980 -60 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 980 -30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1160 -120 0 1 {name=l30 lab=strobe}
C {lab_wire.sym} 840 -120 0 0 {name=l31 lab=strobe_b}
T {lclk delay and driver} -20 220 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 60 490 3 0 {name=R1 model=rhigh w=0.5e-6 l=800u b=0 body=vss m=1 spiceprefix=X}
T {rhigh: ramp about 500 ns} 20 540 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 180 520 0 0 {name=C2 model=cap_cmim w=9.5e-6 l=9.5e-6 m=1 spiceprefix=X}
T {sets lclk delay} 195 570 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 420 330 0 0 {name=R2 model=rhigh w=0.5e-6 l=1600u b=0 body=vss m=1 spiceprefix=X}
T {limits crowbar current} 405 320 0 1 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 430 0 0 {name=M13 l=3u w=0.8u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
T {long: slow ramp input} 430 468 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=M14 l=3u w=0.15u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
T {long: slow ramp input} 430 588 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 420 650 0 0 {name=R3 model=rhigh w=0.5e-6 l=1600u b=0 body=vss m=1 spiceprefix=X}
T {limits crowbar current} 435 700 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 430 0 0 {name=M15 l=0.45u w=1u m=1 ng=1 model=sg13_hv_pmos spiceprefix=X}
T {hv: no crowbar, drives lclk} 630 468 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 550 0 0 {name=M16 l=0.45u w=0.5u m=1 ng=1 model=sg13_hv_nmos spiceprefix=X}
T {hv: no crowbar, drives lclk} 630 588 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 260 460 0 0 {name=C3 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {kick: one clean edge} 275 400 0 0 0.16 0.16 {}
C {lab_pin.sym} -10 490 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 180 550 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 420 430 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 420 550 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 420 680 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 550 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 620 580 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 720 550 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 840 490 0 1 {name=l43 lab=lclk}
C {lab_wire.sym} 130 490 0 0 {name=l44 lab=ramp}
C {lab_wire.sym} 420 380 0 0 {name=l45 lab=top}
C {lab_wire.sym} 420 600 0 0 {name=l46 lab=foot}
C {lab_wire.sym} 480 490 0 0 {name=l47 lab=lclk_b}
C {sg13g2_pr/cap_cpara.sym} 1080 -90 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
T {strobe wire estimate} 1095 -40 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 720 520 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
T {lclk wire estimate} 735 570 0 0 0.16 0.16 {}
C {lab_pin.sym} 1080 -60 0 1 {name=l48 lab=vss}
N -100 -120 -40 -120 {}
N -20 -190 -40 -190 {}
N -40 -190 -40 -120 {}
N -40 -120 -40 -50 {}
N -40 -50 -20 -50 {}
N 20 -160 20 -120 {}
N 20 -120 20 -80 {}
N 20 -120 110 -120 {}
N 110 -120 200 -120 {}
N 200 -120 200 -50 {}
N 200 -50 240 -50 {}
N 280 -160 280 -120 {}
N 280 -120 280 -80 {}
N 280 -120 360 -120 {}
N 360 -120 400 -120 {}
N 400 -120 440 -120 {}
N 440 -290 440 -180 {}
N 440 -180 440 -120 {}
N 440 -120 440 -40 {}
N 440 -40 440 70 {}
N 440 -290 480 -290 {}
N 440 -180 480 -180 {}
N 440 -40 480 -40 {}
N 440 70 480 70 {}
N 520 -260 520 -220 {}
N 520 -220 520 -210 {}
N 520 -220 610 -220 {}
N 610 -220 700 -220 {}
N 700 -220 700 -180 {}
N 700 -180 700 -60 {}
N 700 -180 740 -180 {}
N 700 -60 740 -60 {}
N 520 -10 520 20 {}
N 520 20 520 40 {}
N 520 20 650 20 {}
N 650 20 780 20 {}
N 780 20 780 -30 {}
N 780 -210 980 -210 {}
N 980 -210 1040 -210 {}
N 780 -150 780 -120 {}
N 780 -120 780 -90 {}
N 780 -120 840 -120 {}
N 840 -120 900 -120 {}
N 900 -180 900 -120 {}
N 900 -120 900 -60 {}
N 900 -180 940 -180 {}
N 900 -60 940 -60 {}
N 980 -150 980 -120 {}
N 980 -120 980 -90 {}
N 980 -120 1080 -120 {}
N 1080 -120 1160 -120 {}
N -10 490 30 490 {}
N 90 490 130 490 {}
N 130 490 180 490 {}
N 180 490 260 490 {}
N 260 490 340 490 {}
N 340 430 340 490 {}
N 340 490 340 550 {}
N 340 430 380 430 {}
N 340 550 380 550 {}
N 420 360 420 380 {}
N 420 380 420 400 {}
N 420 460 420 490 {}
N 420 490 420 520 {}
N 420 580 420 600 {}
N 420 600 420 620 {}
N 420 490 480 490 {}
N 480 490 540 490 {}
N 540 430 540 490 {}
N 540 490 540 550 {}
N 540 430 580 430 {}
N 540 550 580 550 {}
N 620 460 620 490 {}
N 620 490 620 520 {}
N 620 490 720 490 {}
N 720 490 760 490 {}
N 760 490 840 490 {}
N 260 430 260 270 {}
N 260 270 760 270 {}
N 760 270 760 490 {}
