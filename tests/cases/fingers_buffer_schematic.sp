.subckt amp inp inn out vdd vss
xm1 d1 inn vdd vdd sg13_hv_pmos w=4u l=1u ng=2
xm2 out inp vdd vdd sg13_hv_pmos w=4u l=1u ng=2
xm3 d1 d1 vss vss sg13_hv_nmos w=2u l=1u
xm4 out d1 vss vss sg13_hv_nmos w=2u l=1u
xcc out d1 cap_cmim w=5u l=5u
.ends

.subckt follower inp out vdd vss
xamp inp out out vdd vss amp
.ends
