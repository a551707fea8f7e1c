* rf source

* open-circuit amplitude for the available power
.param rf_amplitude = {sqrt(8*50*1e-3*pow(10, prf_dbm/10))}
vrf rfgen 0 sin(0 {rf_amplitude} 915e6)
rrf rfgen rfsrc 50
