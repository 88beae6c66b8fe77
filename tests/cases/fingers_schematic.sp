* Hand-written schematic of the same core
.subckt half a b vss
xn a b vss vss sg13_hv_nmos w=6u l=0.5u ng=3 ; input pair half
.ends half

.subckt core in out vdd vss
xh mid in vss half
xl mid in vss vss sg13_hv_nmos w=2u l=1u  ; long device
xp out mid vdd vdd sg13_hv_pmos w=1u l=1u
xc out vss cap_cmim w=5u l=5u
.ends core
