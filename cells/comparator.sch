v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1100 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -1100 -620 0 0 {name=p3 lab=inp}
C {ipin.sym} -1100 -580 0 0 {name=p4 lab=inn}
C {ipin.sym} -1100 -540 0 0 {name=p5 lab=strobe}
C {opin.sym} -1100 -500 0 0 {name=p6 lab=decision}
C {iopin.sym} -1100 -460 0 0 {name=p7 lab=intp}
C {iopin.sym} -1100 -420 0 0 {name=p8 lab=intn}
T {strobe inverter} -960 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -520 0 0 {name=MPs l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} -910 -482 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -400 0 0 {name=MNs l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} -910 -362 0 0 0.16 0.16 {}
C {lab_pin.sym} -880 -550 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -880 -520 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -880 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -880 -400 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -960 -460 0 0 {name=l5 lab=strobe}
C {lab_pin.sym} -840 -460 0 0 {name=l6 lab=enable_n}
T {decided: high once either output falls} -600 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -560 0 0 {name=MDp1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} -530 -522 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -560 0 1 {name=MDp2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} -410 -522 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -470 0 0 {name=MDn1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} -490 -432 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -390 0 0 {name=MDn2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} -490 -352 0 0 0.16 0.16 {}
C {lab_pin.sym} -500 -590 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -500 -560 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} -420 -590 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -420 -560 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -460 -360 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -460 -470 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -460 -390 0 1 {name=l13 lab=vss}
C {lab_pin.sym} -540 -560 0 0 {name=l14 lab=outp}
C {lab_pin.sym} -380 -560 0 1 {name=l15 lab=outn}
C {lab_pin.sym} -500 -470 0 0 {name=l16 lab=outp}
C {lab_pin.sym} -500 -390 0 0 {name=l17 lab=outn}
C {lab_wire.sym} -340 -500 0 0 {name=l18 lab=decided}
T {tail} -60 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=MT l=1.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {integration current for the drawn nodes: decides within 45 ns at slow_cold} -10 -522 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -470 0 0 {name=MT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opens once decided: saves the tail charge} -10 -432 0 0 0.16 0.16 {}
C {lab_pin.sym} 20 -590 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 -560 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 -560 0 0 {name=l22 lab=enable_n}
T {input pair: 20 um2 per side for the offset sigma, only 10 um wide, because gate-edge tunnelling} -240 -300 0 0 0.25 0.25 {}
T {to the reset tail grows with width and droops the hold nodes; 2 fingers each, common centroid in layout} -240 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -370 0 0 {name=M1 l=2.0u w=10.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 um2: offset sigma} -110 -332 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -370 0 1 {name=M2 l=2.0u w=10.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M1} 130 -332 0 0 0.16 0.16 {}
C {lab_pin.sym} -80 -370 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 120 -370 0 0 {name=l24 lab=vdd}
C {lab_wire.sym} 300 -400 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -200 -370 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 240 -370 0 0 {name=l27 lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -370 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail reset: no drift on the hold nodes} 390 -332 0 0 0.16 0.16 {}
C {lab_pin.sym} 420 -340 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 420 -370 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 380 -370 0 0 {name=l30 lab=enable_n}
C {lab_pin.sym} -400 -250 0 0 {name=l31 lab=intp}
C {lab_pin.sym} 440 -250 0 0 {name=l32 lab=intn}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -170 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, minimum load} -350 -132 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -170 0 1 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, minimum load} 370 -132 0 0 0.16 0.16 {}
C {lab_pin.sym} -320 -140 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -320 -170 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 360 -140 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 360 -170 0 0 {name=l36 lab=vss}
C {lab_pin.sym} -360 -170 0 0 {name=l37 lab=enable_n}
C {lab_pin.sym} 400 -170 0 1 {name=l38 lab=enable_n}
T {latch} -200 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -120 0 0 {name=M3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3 um2: latch offset} -130 -82 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -20 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 um2: latch offset, small junctions on xp and outp} -130 18 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 80 0 0 {name=MA l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: trip below 0.3 V} -130 118 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -120 0 1 {name=M4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M3} 150 -82 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -20 0 1 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M5} 150 18 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 80 0 1 {name=MB l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MA} 150 118 0 0 0.16 0.16 {}
T {MA, MB: long L puts the trip below 0.3 V, so the pair stays saturated at 0.05 V; 3 um2 keeps their inverted gates small once the nodes overshoot} -60 150 0 0 0.25 0.25 {}
T {M5, M6: 0.5 um2 and M3, M4: 0.3 um2 for the latch offset, divided by the integration gain} -60 170 0 0 0.25 0.25 {}
C {lab_pin.sym} -100 -150 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -100 -120 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 140 -150 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 140 -120 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} -100 -20 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -100 80 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 140 -20 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 140 80 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -100 110 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 140 110 0 0 {name=l48 lab=vss}
C {lab_wire.sym} -100 -80 0 0 {name=l49 lab=outp}
C {lab_wire.sym} 140 -60 0 1 {name=l50 lab=outn}
C {lab_wire.sym} -100 30 0 0 {name=l51 lab=xp}
C {lab_wire.sym} 140 30 0 1 {name=l52 lab=xn}
T {precharge, minimum} -700 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -80 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} -770 -42 0 0 0.16 0.16 {}
C {lab_pin.sym} -740 -110 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -740 -80 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} -780 -80 0 0 {name=l55 lab=strobe}
C {lab_pin.sym} -740 -50 0 0 {name=l56 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -80 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} -650 -42 0 0 0.16 0.16 {}
C {lab_pin.sym} -620 -110 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -620 -80 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} -660 -80 0 0 {name=l59 lab=strobe}
C {lab_pin.sym} -620 -50 0 0 {name=l60 lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -80 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} -530 -42 0 0 0.16 0.16 {}
C {lab_pin.sym} -500 -110 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} -500 -80 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} -540 -80 0 0 {name=l63 lab=strobe}
C {lab_pin.sym} -500 -50 0 0 {name=l64 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -80 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} -410 -42 0 0 0.16 0.16 {}
C {lab_pin.sym} -380 -110 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -380 -80 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} -420 -80 0 0 {name=l67 lab=strobe}
C {lab_pin.sym} -380 -50 0 0 {name=l68 lab=xn}
T {buffers keep the latch state off outp and outn} 560 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -120 0 0 {name=MBpp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 610 -82 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -20 0 0 {name=MBpn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: less crowbar while outp falls} 610 18 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 120 0 0 {name=MBnp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum} 610 158 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 0 {name=MBnn l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: less crowbar while outn falls} 610 258 0 0 0.16 0.16 {}
C {lab_pin.sym} 640 -150 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 640 -120 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 640 90 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 640 120 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 640 10 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 640 -20 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 640 250 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 640 220 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 560 -70 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 560 170 0 0 {name=l78 lab=outn}
T {decision latch: the set devices overpower its weak pull-ups, so it drives only the buffer} 760 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MQp l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long: weak pull-up} 890 -82 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -20 0 0 {name=MQn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 890 18 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -120 0 1 {name=MHp l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long: weak pull-up} 1110 -82 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -20 0 1 {name=MHn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 1110 18 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MSr l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set low, twice the pull-down} 890 158 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 220 0 1 {name=MSs l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set high, twice the pull-down} 1110 258 0 0 0.16 0.16 {}
C {lab_pin.sym} 920 -150 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 920 -120 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1100 -150 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1100 -120 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 920 10 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 920 -20 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 920 150 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 920 120 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1100 10 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1100 -20 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1100 250 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1100 220 0 0 {name=l90 lab=vss}
C {lab_wire.sym} 920 -80 0 0 {name=l91 lab=latched}
C {lab_wire.sym} 1100 -60 0 1 {name=l92 lab=held_n}
N -880 -490 -880 -460 {}
N -880 -460 -880 -430 {}
N -920 -520 -920 -460 {}
N -920 -460 -920 -400 {}
N -960 -460 -920 -460 {}
N -880 -460 -840 -460 {}
N -500 -530 -460 -530 {}
N -460 -530 -420 -530 {}
N -460 -530 -460 -500 {}
N -460 -440 -460 -420 {}
N -420 -530 -340 -530 {}
N -340 -530 -340 -500 {}
N -340 -500 -340 -470 {}
N -340 -470 -20 -470 {}
N 20 -530 20 -500 {}
N 20 -440 20 -400 {}
N -80 -400 20 -400 {}
N 20 -400 120 -400 {}
N 120 -400 300 -400 {}
N -200 -370 -120 -370 {}
N 160 -370 240 -370 {}
N 300 -400 420 -400 {}
N -80 -340 -80 -250 {}
N -240 -250 -80 -250 {}
N -240 -250 -240 -220 {}
N -240 -220 -240 80 {}
N -240 80 -140 80 {}
N -400 -250 -240 -250 {}
N 120 -340 120 -250 {}
N 120 -250 280 -250 {}
N 280 -250 280 -220 {}
N 280 -220 280 80 {}
N 180 80 280 80 {}
N 280 -250 440 -250 {}
N -320 -220 -320 -200 {}
N -320 -220 -240 -220 {}
N 360 -220 360 -200 {}
N 280 -220 360 -220 {}
N -100 -90 -100 -80 {}
N -100 -80 -100 -50 {}
N 140 -90 140 -60 {}
N 140 -60 140 -50 {}
N -100 10 -100 30 {}
N -100 30 -100 50 {}
N 140 10 140 30 {}
N 140 30 140 50 {}
N -140 -120 -140 -60 {}
N -140 -60 -140 -20 {}
N 180 -120 180 -80 {}
N 180 -80 180 -20 {}
N -100 -80 180 -80 {}
N -140 -60 140 -60 {}
N 640 -90 640 -70 {}
N 640 -70 640 -50 {}
N 600 -120 600 -70 {}
N 600 -70 600 -20 {}
N 640 150 640 170 {}
N 640 170 640 190 {}
N 600 120 600 170 {}
N 600 170 600 220 {}
N 560 -70 600 -70 {}
N 560 170 600 170 {}
N 920 -90 920 -80 {}
N 920 -80 920 -50 {}
N 1100 -90 1100 -60 {}
N 1100 -60 1100 -50 {}
N 880 -120 880 -60 {}
N 880 -60 880 -20 {}
N 1140 -120 1140 -80 {}
N 1140 -80 1140 -20 {}
N 920 -80 960 -80 {}
N 960 -80 1140 -80 {}
N 880 -60 1060 -60 {}
N 1060 -60 1100 -60 {}
N 640 -70 700 -70 {}
N 700 -70 700 120 {}
N 700 120 880 120 {}
N 920 90 960 90 {}
N 960 -80 960 90 {}
N 640 170 720 170 {}
N 720 170 720 260 {}
N 720 260 1160 260 {}
N 1160 220 1160 260 {}
N 1140 220 1160 220 {}
N 1060 190 1100 190 {}
N 1060 -60 1060 190 {}
T {output buffer} 1260 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -120 0 0 {name=MOp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the 1 pF pin and the logic in a few ns} 1290 -82 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -20 0 0 {name=MOn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width} 1290 18 0 0 0.16 0.16 {}
C {lab_pin.sym} 1320 -150 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1320 -120 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1320 10 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1320 -20 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1400 -70 0 1 {name=l97 lab=decision}
N 1280 -120 1280 -60 {}
N 1280 -60 1280 -20 {}
N 1100 -60 1280 -60 {}
N 1320 -90 1320 -70 {}
N 1320 -70 1320 -50 {}
N 1320 -70 1400 -70 {}
