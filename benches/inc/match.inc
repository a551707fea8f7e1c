* L-match

* series inductor with its loss at Q = 30, shunt capacitor at rf, both off-chip
.param match_l = 60n
.param match_c = 0.36p
lmatch rfsrc rfmid {match_l}
rmatch rfmid rf {2*3.14159265*915e6*match_l/30}
cmatch rf 0 {match_c}
