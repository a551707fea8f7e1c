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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=1u m=4 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clk}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=delay}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {four units from clk: ramp} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.3u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=delay}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clk_b}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {resets ramp while clk low} 340 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=1e-6 l=1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=delay}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=vss}
T {trims strobe delay} 640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M3 l=0.13u w=0.3u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=clk_b}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=vdd}
T {minimum inverter} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.15u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=clk_b}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=clk}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vss}
T {minimum inverter} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M5 l=2u w=0.3u m=1 ng=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=delay}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=early_b}
C {lab_pin.sym} 1520 0 0 1 {name=l22 lab=vdd}
T {hv: off before M6 conducts} 1540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M6 l=0.5u w=0.3u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l23 lab=early_b}
C {lab_pin.sym} -20 250 0 0 {name=l24 lab=delay}
C {lab_pin.sym} 20 280 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=vss}
T {lv: early threshold} 40 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M7 l=0.5u w=0.3u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l27 lab=clk}
C {lab_pin.sym} 280 250 0 0 {name=l28 lab=delay}
C {lab_pin.sym} 320 280 0 1 {name=l29 lab=late_b}
C {lab_pin.sym} 320 250 0 1 {name=l30 lab=vdd}
T {from clk: no late_b while low} 340 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M8 l=0.45u w=0.3u m=1 ng=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l31 lab=late_b}
C {lab_pin.sym} 580 250 0 0 {name=l32 lab=delay}
C {lab_pin.sym} 620 280 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 250 0 1 {name=l34 lab=vss}
T {hv: late threshold} 640 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=M9 l=0.13u w=0.3u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 880 250 0 0 {name=l36 lab=late_b}
C {lab_pin.sym} 920 280 0 1 {name=l37 lab=strobe_b}
C {lab_pin.sym} 920 250 0 1 {name=l38 lab=vdd}
T {ends pulse} 940 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M10 l=0.13u w=0.3u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l39 lab=strobe_b}
C {lab_pin.sym} 1180 250 0 0 {name=l40 lab=late_b}
C {lab_pin.sym} 1220 280 0 1 {name=l41 lab=early_b}
C {lab_pin.sym} 1220 250 0 1 {name=l42 lab=vss}
T {starts pulse through early_b} 1240 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=M11 l=0.45u w=1u m=1 ng=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1480 250 0 0 {name=l44 lab=strobe_b}
C {lab_pin.sym} 1520 280 0 1 {name=l45 lab=strobe}
C {lab_pin.sym} 1520 250 0 1 {name=l46 lab=vdd}
T {hv: no crowbar, drives strobe} 1540 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M12 l=0.45u w=0.5u m=1 ng=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l47 lab=strobe}
C {lab_pin.sym} -20 500 0 0 {name=l48 lab=strobe_b}
C {lab_pin.sym} 20 530 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l50 lab=vss}
T {hv: no crowbar, drives strobe} 40 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 500 0 0 {name=R1 model=rhigh w=0.5e-6 l=800u b=0 body=vss m=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l51 lab=clk}
C {lab_pin.sym} 300 530 0 1 {name=l52 lab=ramp}
T {rhigh: ramp about 500 ns} 340 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=C2 model=cap_cmim w=9.5e-6 l=9.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l53 lab=ramp}
C {lab_pin.sym} 600 530 0 1 {name=l54 lab=vss}
T {sets lclk delay} 640 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 500 0 0 {name=R2 model=rhigh w=0.5e-6 l=1600u b=0 body=vss m=1 spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 900 530 0 1 {name=l56 lab=top}
T {limits crowbar current} 940 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M13 l=3u w=0.8u m=1 ng=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l57 lab=top}
C {lab_pin.sym} 1180 500 0 0 {name=l58 lab=ramp}
C {lab_pin.sym} 1220 530 0 1 {name=l59 lab=lclk_b}
C {lab_pin.sym} 1220 500 0 1 {name=l60 lab=vdd}
T {long: slow ramp input} 1240 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M14 l=3u w=0.15u m=1 ng=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l61 lab=lclk_b}
C {lab_pin.sym} 1480 500 0 0 {name=l62 lab=ramp}
C {lab_pin.sym} 1520 530 0 1 {name=l63 lab=foot}
C {lab_pin.sym} 1520 500 0 1 {name=l64 lab=vss}
T {long: slow ramp input} 1540 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 750 0 0 {name=R3 model=rhigh w=0.5e-6 l=1600u b=0 body=vss m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 1 {name=l65 lab=foot}
C {lab_pin.sym} 0 780 0 1 {name=l66 lab=vss}
T {limits crowbar current} 40 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 750 0 0 {name=M15 l=0.45u w=1u m=1 ng=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 280 750 0 0 {name=l68 lab=lclk_b}
C {lab_pin.sym} 320 780 0 1 {name=l69 lab=lclk}
C {lab_pin.sym} 320 750 0 1 {name=l70 lab=vdd}
T {hv: no crowbar, drives lclk} 340 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=M16 l=0.45u w=0.5u m=1 ng=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l71 lab=lclk}
C {lab_pin.sym} 580 750 0 0 {name=l72 lab=lclk_b}
C {lab_pin.sym} 620 780 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 620 750 0 1 {name=l74 lab=vss}
T {hv: no crowbar, drives lclk} 640 795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 750 0 0 {name=C3 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 720 0 1 {name=l75 lab=lclk}
C {lab_pin.sym} 900 780 0 1 {name=l76 lab=ramp}
T {kick: one clean edge} 940 795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 750 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 720 0 1 {name=l77 lab=strobe}
C {lab_pin.sym} 1200 780 0 1 {name=l78 lab=vss}
T {strobe wire estimate} 1240 795 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 750 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 720 0 1 {name=l79 lab=lclk}
C {lab_pin.sym} 1500 780 0 1 {name=l80 lab=vss}
T {lclk wire estimate} 1540 795 0 0 0.2 0.2 {}
