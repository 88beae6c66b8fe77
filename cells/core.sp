* PREAMP

.subckt preamp in out1 ib vdd vss

* bias
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u  ; one finger of the load, 10 uA
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u  ; 5 uA
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u  ; sink reference
xnb vbl vbn vss vss sg13_hv_nmos w=2u l=4u  ; 5 uA
xpb vbl vbl vdd vdd sg13_hv_pmos w=4u l=1u  ; low overdrive, one twelfth of xp3
xnd vbpc vbn vss vss sg13_hv_nmos w=1u l=4u  ; 2.5 uA
xpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u  ; VDD - 1.8 V
xcbl vbl vdd cap_cmim w=25.8u l=25.8u  ; 1 pF
xcbpc vbpc vdd cap_cmim w=51.6u l=51.6u  ; 4 pF against the xp2 gate-drain capacitance

* load gate filter
* Every parasitic on vbp must be referred to vdd, since 1 ppm/V of gate error is
* 0.08 uV/V at IN. An rppd here put its substrate capacitance on vbp, so the
* series element is a pseudo-resistor biased by a replica at zero VDS.
* Replica and pseudo-resistor share an n-well on ib. On vdd the body effect lifts
* their threshold above ib at slow_cold and starves the replica sink.
* Keep xrf near a few MOhm. At 100 MOhm it passes only 0.5 nA, and the gmin steps
* of the operating point search pull vbp down and fail.
xpr gr gr ib ib sg13_hv_pmos w=10u l=1u  ; replica, 5 nA per square in weak inversion
xnr gr vbn vss vss sg13_hv_nmos w=1u l=200u  ; 50 nA, one hundredth of xn0
xrf vbp gr ib ib sg13_hv_pmos w=10u l=4u  ; a quarter of the replica, 3.4 to 3.7 MOhm
xcf vbp vdd cap_cmim w=81.6u l=81.6u  ; 10 pF, about 4 kHz with xrf and the xp1 gate

* input branch
xn1 nc in vss vss sg13_hv_nmos w=800u l=0.5u ng=80  ; 180 uA, 4.3 mS, Cgg 1.05 pF
xn2 x vcg nc vss sg13_hv_nmos w=60u l=0.5u ng=6  ; cascode

* The input device's own output resistance is low at L = 0.5 um, so the cascode is
* regulated to keep the A1 gain near 100 dB. Noise at nc reaches IN through the
* drain-gate capacitance of xn1, so the booster runs at 10 uA from the filtered
* load bias.
xna vcg nc vss vss sg13_hv_nmos w=40u l=1u ng=4  ; holds nc near 0.6 V
xpna vcg vbp vdd vdd sg13_hv_pmos w=6.4u l=8u  ; 10 uA, low gm
xcg vcg vss cap_cmim w=25.8u l=25.8u  ; 1 pF, local loop well above the A1 crossing
xp2 x vbpc pc pc sg13_hv_pmos w=64u l=0.5u ng=8  ; cascode in its own well, half width to carry less vdd ripple into x
xp1 pc vbp vdd vdd sg13_hv_pmos w=115.2u l=8u ng=18  ; 180 uA at 0.9 V overdrive, gm 0.36 mS
xcc x vss cap_cmim w=25.8u l=25.8u  ; 1 pF, sets the A1 crossing

* follower
xpf vss x out1 out1 sg13_hv_pmos w=160u l=0.5u ng=16  ; 0.8 mS into the 5 pF on OUT1
xp3 out1 vbl vdd vdd sg13_hv_pmos w=48u l=1u ng=12  ; 60 uA, works down to 0.3 V

.ends preamp

* RESET UNITS

.subckt reset_p top bottom gate well
xcf top bottom cap_cmim w=8.11u l=8.11u  ; 100 fF
xm1a top gate n1 well sg13_hv_pmos w=1u l=50u  ; 1 nA near IC 3, stack of four
xm1b n1 gate n2 well sg13_hv_pmos w=1u l=50u  ; second of the stack
xm1c n2 gate n3 well sg13_hv_pmos w=1u l=50u  ; third of the stack
xm1d n3 gate bottom well sg13_hv_pmos w=1u l=50u  ; fourth of the stack
.ends reset_p

* STAGE 2

.subckt stage2 in2 out2 vref2 ib vdd vss

* bias
xq0 ib ib vdd vdd sg13_hv_pmos w=8u l=2u  ; 10 uA
xq4 vbn ib vdd vdd sg13_hv_pmos w=4u l=2u  ; 5 uA
xn7 vbn vbn vss vss sg13_hv_nmos w=4u l=1u  ; one seventh of xn6

* first stage
xq1 tail ib vdd vdd sg13_hv_pmos w=32u l=2u ng=4  ; 40 uA
xq2a da in2 tail tail sg13_hv_pmos w=100u l=1u ng=10  ; 0.25 mS for low noise, own well
xq2b y1 vref2 tail tail sg13_hv_pmos w=100u l=1u ng=10  ; matches xq2a
xn3a da da vss vss sg13_hv_nmos w=8u l=4u  ; low gm, adds little noise
xn3b y1 da vss vss sg13_hv_nmos w=8u l=4u  ; matches xn3a

* second stage
* xn4 runs at a lower current density than the mirror, so y1 sits at its VGS and
* the first stage absorbs the difference as about 1 mV of offset.
xn4 z y1 vss vss sg13_hv_nmos w=40u l=1u ng=4  ; 20 uA, 0.25 mS
xq3 z ib vdd vdd sg13_hv_pmos w=16u l=2u ng=2  ; 20 uA
xrz z zc vss rppd w=1u l=31u b=0  ; 8 kOhm, moves the zero to the left
xcc zc y1 cap_cmim w=23u l=23u  ; 0.8 pF

* follower
xn5 vdd z out2 vss sg13_hv_nmos w=80u l=0.5u ng=8  ; 0.8 mS into the 4 pF on OUT2
xn6 out2 vbn vss vss sg13_hv_nmos w=28u l=1u ng=7  ; 35 uA, works down to 0.2 V

.ends stage2

.subckt reset_n top bottom gate vss
xcf top bottom cap_cmim w=19.95u l=19.95u  ; 600 fF
xm2a top gate n1 vss sg13_hv_nmos w=1u l=30u  ; 10 nA near IC 3, stack of two
xm2b n1 gate bottom vss sg13_hv_nmos w=1u l=30u  ; second of the stack
.ends reset_n

* CORE

.subckt core in test sum1 vg1 vg2 vref2 ib1 ib2 vdd vss
* Ct is drawn 0.59 fF short of Ct_nom, the fringe of its plates and the test
* lead that extraction finds across it. LVS refuses an ideal wiring capacitor
* here, so a run on this schematic injects 1.2 % less than Ct_nom x dV.
xct test in cap_cmim w=5.685u l=5.685u  ; 49.39 fF, 50 fF with its extracted wiring
xpre in out1 ib1 vdd vss preamp
xfb1 out1 in vg1 out1 reset_p

* PMOS replica
xrp1 out1 in2 vg1 out1 reset_p
xrp2 out1 in2 vg1 out1 reset_p
xrp3 out1 in2 vg1 out1 reset_p
xrp4 out1 in2 vg1 out1 reset_p
xrp5 out1 in2 vg1 out1 reset_p
xrp6 out1 in2 vg1 out1 reset_p
xrp7 out1 in2 vg1 out1 reset_p
xrp8 out1 in2 vg1 out1 reset_p
xrp9 out1 in2 vg1 out1 reset_p
xrp10 out1 in2 vg1 out1 reset_p

xst2 in2 out2 vref2 ib2 vdd vss stage2
xfb2 in2 out2 vg2 vss reset_n

* NMOS replica
xrn1 sum1 out2 vg2 vss reset_n
xrn2 sum1 out2 vg2 vss reset_n
xrn3 sum1 out2 vg2 vss reset_n
xrn4 sum1 out2 vg2 vss reset_n
xrn5 sum1 out2 vg2 vss reset_n

.ends core
