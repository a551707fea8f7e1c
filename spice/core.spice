* sampling core

.subckt core vdd vss sense clk phase both strobe trim0 trim1 trim2 trim3 trim4 nbias pbias decision
Xhold vdd vss sense clk phase both ha hb sample_hold
Xcomparator vdd vss ha hb strobe decision intp intn comparator
Xdac vdd vss intp intn trim0 trim1 trim2 trim3 trim4 trim_dac

* routes between the drawn cells, which are not assembled yet
Xwire_ha ha vss cparasitic c=5f
Xwire_hb hb vss cparasitic c=5f
Xwire_intp intp vss cparasitic c=2f
Xwire_intn intn vss cparasitic c=2f
.ends core
