.subckt buffer_amp inp inn out ib vdd vss

* BIAS
xmb ib ib vdd vdd sg13_hv_pmos w=20u l=2u ng=2                ; 10 uA reference, 1 uA per square
xmt tail ib vdd vdd sg13_hv_pmos w=80u l=2u ng=8              ; 40 uA tail

* INPUT PAIR
* The pair sits in its own n-well on the tail node, which lowers VSG and keeps a 1.6 V input at 3.0 V.
xm1 d1 inn tail tail sg13_hv_pmos w=40u l=1u ng=4             ; weak inversion for gm and headroom
xm2 d2 inp tail tail sg13_hv_pmos w=40u l=1u ng=4             ; matches xm1
xm3 d1 d1 vss vss sg13_hv_nmos w=10u l=1u ng=2                ; low VGS keeps the pair saturated at a 0.3 V input
xm4 d2 d1 vss vss sg13_hv_nmos w=10u l=1u ng=2                ; matches xm3

* OUTPUT STAGE
xm6 out d2 vss vss sg13_hv_nmos w=70u l=1u ng=14              ; 7 x the load density, no systematic offset
xm7 out ib vdd vdd sg13_hv_pmos w=280u l=2u ng=28             ; 140 uA, 1.3 mS in xm6 for the output pole

* COMPENSATION
xrz d2 zc vss rppd w=2u l=15.4u b=0                           ; 2 kOhm, zero on the output pole
xcc zc out cap_cmim w=28u l=28u                               ; 1.2 pF for 23 MHz, bottom plate on the driven output
.ends

.subckt buffer inp out ib vdd vss
xamp inp out out ib vdd vss buffer_amp
.ends
