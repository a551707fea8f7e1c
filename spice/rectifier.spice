* rectifier

.subckt rectifier rf vstore rgnd vdd vss sel0 sel1 sel2 sel3

* units 1 to 12
xu1  rf rgnd  n1    vss rect_unit
xu2  rf n1    out2  vss rect_unit
xu3  rf in3   out3  vss rect_unit
xu4  rf in4   out4  vss rect_unit
xu5  rf in5   n5    vss rect_unit
xu6  rf n5    out6  vss rect_unit
xu7  rf in7   n7    vss rect_unit
xu8  rf n7    out8  vss rect_unit
xu9  rf in9   out9  vss rect_unit
xu10 rf in10  out10 vss rect_unit
xu11 rf in11  n11   vss rect_unit
xu12 rf n11   vstore vss rect_unit

* select complements, one per group
xdrive vdd rgnd vss sel0 sel1 sel2 sel3 seln0 seln1 seln2 seln3 rect_drive

* breaks 2/3, 3/4, 4/5, 6/7, 8/9, 9/10, 10/11 on groups 0, 1, 2, 3, 2, 1, 0
xm0 out2  in3  vstore rgnd sel0 seln0 vss rect_mux
xm1 out3  in4  vstore rgnd sel1 seln1 vss rect_mux
xm2 out4  in5  vstore rgnd sel2 seln2 vss rect_mux
xm3 out6  in7  vstore rgnd sel3 seln3 vss rect_mux
xm4 out8  in9  vstore rgnd sel2 seln2 vss rect_mux
xm5 out9  in10 vstore rgnd sel1 seln1 vss rect_mux
xm6 out10 in11 vstore rgnd sel0 seln0 vss rect_mux

* rf bus wire load
xcrf rf vss cparasitic c=20f

.ends rectifier
