* cell with four fingers of one device, one of them reversed, and two lone devices
.subckt pair vdd vss a b g
X0 a g tail vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.5u
X1 tail g a vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=1u l=0.5u
X2 a g tail vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=1u l=0.5u
X3 a g tail vss sg13_lv_nmos ad=0 pd=0 as=2p ps=6u w=1u l=0.5u
X4 b g tail vss sg13_lv_nmos ad=0.5p pd=2u as=0.5p ps=2u w=2u l=0.5u
X5 tail vdd vss vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=0.5u
X6 b vss cap_cmim l=5u w=5u
C0 a b 0.5f
.ends
