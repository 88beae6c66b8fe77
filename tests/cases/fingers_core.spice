* Hand-written extracted netlist: two devices drawn as fingers, one shorted dummy
.subckt core in out vdd vss
X0 mid in vss vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 vss in mid vss sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 mid in vss vss sg13_hv_nmos ad=1p pd=4u as=0 ps=0 w=2u
+ l=0.5u pre_layout=0
X3 out mid vdd vdd sg13_hv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=1u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=0.3p pd=2u as=9n ps=3m w=1u l=0.5u pre_layout=0
X5 mid in vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X6 out vss cap_cmim l=5u w=5u
C0 in mid 1.5f
C1 out vss 0.2f
.ends core
