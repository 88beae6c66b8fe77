.subckt opamp inp inn out ib vdd vss

* BIAS
xmb ib ib vdd vdd sg13_hv_pmos w=10u l=2u ng=5 ; 10 uA at 1 uA/um, long for output resistance
xm5 tail ib vdd vdd sg13_hv_pmos w=16u l=2u ng=8 ; 16 uA tail, same finger as the diode

* INPUT PAIR
* The pair sits in its own n-well on the tail, so vdd reaches it only as common mode.
xm1 x1 inn tail tail sg13_hv_pmos w=40u l=0.5u ng=4 ; 0.2 uA/um for gm/ID near 16
xm2 x2 inp tail tail sg13_hv_pmos w=40u l=0.5u ng=4 ; matched to xm1

* MIRROR LOAD
xm3 x1 x1 vss vss sg13_hv_nmos w=8u l=0.5u ng=2 ; 1 uA/um, same density as xm6
xm4 x2 x1 vss vss sg13_hv_nmos w=8u l=0.5u ng=2 ; matched to xm3

* SECOND STAGE
xm6 out x2 vss vss sg13_hv_nmos w=44u l=0.5u ng=11 ; 44 uA at 1 uA/um, gm near 0.75 mS
xm7 out ib vdd vdd sg13_hv_pmos w=44u l=2u ng=22 ; 44 uA source, same finger as the diode

* MILLER COMPENSATION
xrz x2 nz vss rppd w=0.5u l=7.5u b=0 ; about 4 kohm, zero in the left half plane
xcc nz out cap_cmim w=16.27u l=16.27u ; 0.4 pF, bottom plate on the driven output
.ends opamp
