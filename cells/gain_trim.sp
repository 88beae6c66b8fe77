.subckt gain_trim_bit code gate high vss
xp1 coden code high high sg13_hv_pmos w=1u l=0.5u ng=1 ; static, small
xn1 coden code vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ; static, small
xp2 gate coden high high sg13_hv_pmos w=1u l=0.5u ng=1 ; static, small
xn2 gate coden vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ; static, small
.ends gain_trim_bit

.subckt gain_trim a b g0 g1 g2 g3 g4 vdd vss

* QUIET GATE SUPPLY
* The channel charge of an on switch couples its gate into the ladder, so the code
* buffers run from vdd filtered near 90 kHz. They draw no static current.
xrq vdd mid vss rppd w=0.5u l=846.5u b=0 ; 430 kohm unit
xrq2 mid high vss rppd w=0.5u l=846.5u b=0 ; 430 kohm unit
xcq high vss cap_cmim w=36.5u l=36.5u ; 2 pF

* CODE BUFFERS
xd0 g0 s0 high vss gain_trim_bit
xd1 g1 s1 high vss gain_trim_bit
xd2 g2 s2 high vss gain_trim_bit
xd3 g3 s3 high vss gain_trim_bit
xd4 g4 s4 high vss gain_trim_bit

* LADDER
* The switched segments sit at a, the driven end, so most of the charge that the gates
* couple into the ladder returns to a and little reaches the virtual ground at b.
xr0 a t0 vss rppd w=1u l=5.083u b=0 ; 1.38 kohm, one step of 0.64 % of the ladder
xr1 t0 t1 vss rppd w=1u l=10.44u b=0 ; 2.75 kohm, 2 steps
xr2 t1 t2 vss rppd w=1u l=21.15u b=0 ; 5.50 kohm, 4 steps
xr3 t2 t3 vss rppd w=1u l=42.57u b=0 ; 11.0 kohm, 8 steps
xr4 t3 t4 vss rppd w=1u l=85.42u b=0 ; 22.0 kohm, 16 steps
xrf t4 b vss rppd w=0.5u l=382.1u b=0 ; 194.2 kohm, sets 215 kohm at code 16

* SWITCHES
* The ladder carries the 1.2 uA that sets V3 at its baseline, so a change of on-resistance
* with vdd or temperature moves V3. Each on-resistance is therefore kept near 0.75 % of its
* segment, and the binary weights hold because the ratio is the same for every bit.
xm0 a s0 t0 vss sg13_hv_nmos w=320u l=0.45u ng=32 ; about 10 ohm
xm1 t0 s1 t1 vss sg13_hv_nmos w=160u l=0.45u ng=16 ; about 20 ohm
xm2 t1 s2 t2 vss sg13_hv_nmos w=80u l=0.45u ng=8 ; about 40 ohm
xm3 t2 s3 t3 vss sg13_hv_nmos w=40u l=0.45u ng=4 ; about 80 ohm
xm4 t3 s4 t4 vss sg13_hv_nmos w=20u l=0.45u ng=2 ; about 160 ohm
.ends gain_trim
