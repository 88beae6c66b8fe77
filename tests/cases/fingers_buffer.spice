* follower, extracted flat, the fingers of xm1 and xm2 apart
.subckt follower inp out vdd vss
X0 xamp_d1 out vdd vdd sg13_hv_pmos w=2u l=1u
X1 vdd out xamp_d1 vdd sg13_hv_pmos w=2u l=1u
X2 out inp vdd vdd sg13_hv_pmos w=2u l=1u
X3 vdd inp out vdd sg13_hv_pmos w=2u l=1u
X4 xamp_d1 xamp_d1 vss vss sg13_hv_nmos w=2u l=1u
X5 out xamp_d1 vss vss sg13_hv_nmos w=2u l=1u
X6 vss vss vss vss sg13_hv_nmos w=2u l=1u
X7 out xamp_d1 cap_cmim l=5u w=5u
C0 out vss 1.2f
.ends follower
