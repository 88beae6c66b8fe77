.subckt shaper_net1 sum1 v1 vss
xr1 v1 sum1 vss rppd w=0.5u l=846.5u b=0 ; 430 kohm unit
xc1 sum1 v1 cap_cmim w=26.78u l=26.78u ; 1.08 pF, bottom plate on the driven output
.ends shaper_net1

.subckt shaper_net2 v1 n2 v2 vss
xra v1 n2 vss rppd w=0.5u l=846.5u b=0 ; two units in parallel, 215 kohm
xrb v1 n2 vss rppd w=0.5u l=846.5u b=0 ; two units in parallel, 215 kohm
xrf v2 n2 vss rppd w=0.5u l=846.5u b=0 ; 430 kohm unit, G2 = 2
xc2 n2 v2 cap_cmim w=26.78u l=26.78u ; 1.08 pF, same cell as C1
.ends shaper_net2

.subckt shaper_net3 v2 n3 v3 g0 g1 g2 g3 g4 vdd vss
xtrim v2 n3 g0 g1 g2 g3 g4 vdd vss gain_trim
xra v3 mid vss rppd w=0.5u l=846.5u b=0 ; two units in series, 860 kohm
xrb mid n3 vss rppd w=0.5u l=846.5u b=0 ; two units in series, 860 kohm
xc3 n3 v3 cap_cmim w=18.92u l=18.92u ; 0.54 pF
.ends shaper_net3

.subckt shaper sum1 v3 vref g0 g1 g2 g3 g4 ib1 ib2 ib3 vdd vss

* FIRST STAGE
xs1 vref sum1 v1 ib1 vdd vss opamp
xn1 sum1 v1 vss shaper_net1

* SECOND STAGE
xs2 vref n2 v2 ib2 vdd vss opamp
xn2 v1 n2 v2 vss shaper_net2

* THIRD STAGE
xs3 vref n3 v3 ib3 vdd vss opamp
xn3 v2 n3 v3 g0 g1 g2 g3 g4 vdd vss shaper_net3
.ends shaper
