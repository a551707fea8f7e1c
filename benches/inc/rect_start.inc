* rectifier computed start

* stage count and step of the chosen configuration
.param start_n = {start_cfg == 0 ? 12 : (start_cfg == 1 ? 6 : (start_cfg == 2 ? 4 : (start_cfg == 3 ? 3 : 2)))}
.param start_step = {vstore/start_n}

* position of each unit in its chain
.param start_j1 = {1 - start_n*floor(0/start_n)}
.param start_j2 = {2 - start_n*floor(1/start_n)}
.param start_j3 = {3 - start_n*floor(2/start_n)}
.param start_j4 = {4 - start_n*floor(3/start_n)}
.param start_j5 = {5 - start_n*floor(4/start_n)}
.param start_j6 = {6 - start_n*floor(5/start_n)}
.param start_j7 = {7 - start_n*floor(6/start_n)}
.param start_j8 = {8 - start_n*floor(7/start_n)}
.param start_j9 = {9 - start_n*floor(8/start_n)}
.param start_j10 = {10 - start_n*floor(9/start_n)}
.param start_j11 = {11 - start_n*floor(10/start_n)}
.param start_j12 = {12 - start_n*floor(11/start_n)}

* linear ramp along each chain, pump nodes midway
.ic v(xrect.n1)={start_step*start_j1} v(xrect.xu1.x)={start_step*(start_j1 - 0.5)}
.ic v(xrect.out2)={start_step*start_j2} v(xrect.xu2.x)={start_step*(start_j2 - 0.5)}
.ic v(xrect.in3)={start_step*(start_j3 - 1)} v(xrect.out3)={start_step*start_j3} v(xrect.xu3.x)={start_step*(start_j3 - 0.5)}
.ic v(xrect.in4)={start_step*(start_j4 - 1)} v(xrect.out4)={start_step*start_j4} v(xrect.xu4.x)={start_step*(start_j4 - 0.5)}
.ic v(xrect.in5)={start_step*(start_j5 - 1)} v(xrect.n5)={start_step*start_j5} v(xrect.xu5.x)={start_step*(start_j5 - 0.5)}
.ic v(xrect.out6)={start_step*start_j6} v(xrect.xu6.x)={start_step*(start_j6 - 0.5)}
.ic v(xrect.in7)={start_step*(start_j7 - 1)} v(xrect.n7)={start_step*start_j7} v(xrect.xu7.x)={start_step*(start_j7 - 0.5)}
.ic v(xrect.out8)={start_step*start_j8} v(xrect.xu8.x)={start_step*(start_j8 - 0.5)}
.ic v(xrect.in9)={start_step*(start_j9 - 1)} v(xrect.out9)={start_step*start_j9} v(xrect.xu9.x)={start_step*(start_j9 - 0.5)}
.ic v(xrect.in10)={start_step*(start_j10 - 1)} v(xrect.out10)={start_step*start_j10} v(xrect.xu10.x)={start_step*(start_j10 - 0.5)}
.ic v(xrect.in11)={start_step*(start_j11 - 1)} v(xrect.n11)={start_step*start_j11} v(xrect.xu11.x)={start_step*(start_j11 - 0.5)}
.ic v(xrect.xu12.x)={start_step*(start_j12 - 0.5)}
.ic v(vstore)={vstore}
