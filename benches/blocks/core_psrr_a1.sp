core_psrr_a1: A1 supply rejection referred to its input, variants side by side
.include cells/core.sp
.option rshunt=1e13 method=gear reltol=1e-4 itl1=500

* V0 BASELINE
.subckt a1_0 in out1 ib vdd vss
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u
xrf ib vbp vss rppd w=0.5u l=3890u b=0
xcf vbp vdd cap_cmim w=81.6u l=81.6u
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u
xnb vbl vbn vss vss sg13_hv_nmos w=2u l=4u
xpb vbl vbl vdd vdd sg13_hv_pmos w=4u l=1u
xcbl vbl vdd cap_cmim w=25.8u l=25.8u
xnd vbpc vbn vss vss sg13_hv_nmos w=1u l=4u
xpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u
xcbpc vbpc vdd cap_cmim w=25.8u l=25.8u
xn1 nc in vss vss sg13_hv_nmos w=800u l=0.5u ng=80
xn2 x vcg nc vss sg13_hv_nmos w=60u l=0.5u ng=6
xna vcg nc vss vss sg13_hv_nmos w=40u l=1u ng=4
xpna vcg vbp vdd vdd sg13_hv_pmos w=6.4u l=8u
xcg vcg vss cap_cmim w=25.8u l=25.8u
xp2 x vbpc pc pc sg13_hv_pmos w=128u l=0.5u ng=16
xp1 pc vbp vdd vdd sg13_hv_pmos w=115.2u l=8u ng=18
xcc x vss cap_cmim w=25.8u l=25.8u
xpf vss x out1 out1 sg13_hv_pmos w=160u l=0.5u ng=16
xp3 out1 vbl vdd vdd sg13_hv_pmos w=48u l=1u ng=12
.ends

* V1 IDEAL VBP
.subckt a1_1 in out1 ib vdd vss
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u
xrf ib vbpn vss rppd w=0.5u l=3890u b=0
xcf vbpn vdd cap_cmim w=81.6u l=81.6u
evbpd vbp_d 0 vdd vbpn 1
rvbpd vbp_d vbp_f 1g
cvbpd vbp_f 0 1
evbpf vbp 0 vdd vbp_f 1
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u
xnb vbl vbn vss vss sg13_hv_nmos w=2u l=4u
xpb vbl vbl vdd vdd sg13_hv_pmos w=4u l=1u
xcbl vbl vdd cap_cmim w=25.8u l=25.8u
xnd vbpc vbn vss vss sg13_hv_nmos w=1u l=4u
xpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u
xcbpc vbpc vdd cap_cmim w=25.8u l=25.8u
xn1 nc in vss vss sg13_hv_nmos w=800u l=0.5u ng=80
xn2 x vcg nc vss sg13_hv_nmos w=60u l=0.5u ng=6
xna vcg nc vss vss sg13_hv_nmos w=40u l=1u ng=4
xpna vcg vbp vdd vdd sg13_hv_pmos w=6.4u l=8u
xcg vcg vss cap_cmim w=25.8u l=25.8u
xp2 x vbpc pc pc sg13_hv_pmos w=128u l=0.5u ng=16
xp1 pc vbp vdd vdd sg13_hv_pmos w=115.2u l=8u ng=18
xcc x vss cap_cmim w=25.8u l=25.8u
xpf vss x out1 out1 sg13_hv_pmos w=160u l=0.5u ng=16
xp3 out1 vbl vdd vdd sg13_hv_pmos w=48u l=1u ng=12
.ends

* V2 IDEAL VBP VBPC
.subckt a1_2 in out1 ib vdd vss
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u
xrf ib vbpn vss rppd w=0.5u l=3890u b=0
xcf vbpn vdd cap_cmim w=81.6u l=81.6u
evbpd vbp_d 0 vdd vbpn 1
rvbpd vbp_d vbp_f 1g
cvbpd vbp_f 0 1
evbpf vbp 0 vdd vbp_f 1
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u
xnb vbl vbn vss vss sg13_hv_nmos w=2u l=4u
xpb vbl vbl vdd vdd sg13_hv_pmos w=4u l=1u
xcbl vbl vdd cap_cmim w=25.8u l=25.8u
xnd vbpcn vbn vss vss sg13_hv_nmos w=1u l=4u
xpc vbpcn vbpcn vdd vdd sg13_hv_pmos w=1u l=8u
xcbpc vbpcn vdd cap_cmim w=25.8u l=25.8u
evbpcd vbpc_d 0 vdd vbpcn 1
rvbpcd vbpc_d vbpc_f 1g
cvbpcd vbpc_f 0 1
evbpcf vbpc 0 vdd vbpc_f 1
xn1 nc in vss vss sg13_hv_nmos w=800u l=0.5u ng=80
xn2 x vcg nc vss sg13_hv_nmos w=60u l=0.5u ng=6
xna vcg nc vss vss sg13_hv_nmos w=40u l=1u ng=4
xpna vcg vbp vdd vdd sg13_hv_pmos w=6.4u l=8u
xcg vcg vss cap_cmim w=25.8u l=25.8u
xp2 x vbpc pc pc sg13_hv_pmos w=128u l=0.5u ng=16
xp1 pc vbp vdd vdd sg13_hv_pmos w=115.2u l=8u ng=18
xcc x vss cap_cmim w=25.8u l=25.8u
xpf vss x out1 out1 sg13_hv_pmos w=160u l=0.5u ng=16
xp3 out1 vbl vdd vdd sg13_hv_pmos w=48u l=1u ng=12
.ends

* V3 IDEAL VBP VBPC VBL
.subckt a1_3 in out1 ib vdd vss
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u
xrf ib vbpn vss rppd w=0.5u l=3890u b=0
xcf vbpn vdd cap_cmim w=81.6u l=81.6u
evbpd vbp_d 0 vdd vbpn 1
rvbpd vbp_d vbp_f 1g
cvbpd vbp_f 0 1
evbpf vbp 0 vdd vbp_f 1
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u
xnb vbln vbn vss vss sg13_hv_nmos w=2u l=4u
xpb vbln vbln vdd vdd sg13_hv_pmos w=4u l=1u
xcbl vbln vdd cap_cmim w=25.8u l=25.8u
evbld vbl_d 0 vdd vbln 1
rvbld vbl_d vbl_f 1g
cvbld vbl_f 0 1
evblf vbl 0 vdd vbl_f 1
xnd vbpcn vbn vss vss sg13_hv_nmos w=1u l=4u
xpc vbpcn vbpcn vdd vdd sg13_hv_pmos w=1u l=8u
xcbpc vbpcn vdd cap_cmim w=25.8u l=25.8u
evbpcd vbpc_d 0 vdd vbpcn 1
rvbpcd vbpc_d vbpc_f 1g
cvbpcd vbpc_f 0 1
evbpcf vbpc 0 vdd vbpc_f 1
xn1 nc in vss vss sg13_hv_nmos w=800u l=0.5u ng=80
xn2 x vcg nc vss sg13_hv_nmos w=60u l=0.5u ng=6
xna vcg nc vss vss sg13_hv_nmos w=40u l=1u ng=4
xpna vcg vbp vdd vdd sg13_hv_pmos w=6.4u l=8u
xcg vcg vss cap_cmim w=25.8u l=25.8u
xp2 x vbpc pc pc sg13_hv_pmos w=128u l=0.5u ng=16
xp1 pc vbp vdd vdd sg13_hv_pmos w=115.2u l=8u ng=18
xcc x vss cap_cmim w=25.8u l=25.8u
xpf vss x out1 out1 sg13_hv_pmos w=160u l=0.5u ng=16
xp3 out1 vbl vdd vdd sg13_hv_pmos w=48u l=1u ng=12
.ends

* V4 PSEUDO-RESISTOR WITH REPLICA
.subckt a1_4 in out1 ib vdd vss
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u
xpr gr gr ib vdd sg13_hv_pmos w=10u l=1u
xnr gr vbn vss vss sg13_hv_nmos w=1u l=40u
xrf vbp gr ib vdd sg13_hv_pmos w=1u l=40u
xcf vbp vdd cap_cmim w=81.6u l=81.6u
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u
xnb vbl vbn vss vss sg13_hv_nmos w=2u l=4u
xpb vbl vbl vdd vdd sg13_hv_pmos w=4u l=1u
xcbl vbl vdd cap_cmim w=25.8u l=25.8u
xnd vbpc vbn vss vss sg13_hv_nmos w=1u l=4u
xpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u
xcbpc vbpc vdd cap_cmim w=25.8u l=25.8u
xn1 nc in vss vss sg13_hv_nmos w=800u l=0.5u ng=80
xn2 x vcg nc vss sg13_hv_nmos w=60u l=0.5u ng=6
xna vcg nc vss vss sg13_hv_nmos w=40u l=1u ng=4
xpna vcg vbp vdd vdd sg13_hv_pmos w=6.4u l=8u
xcg vcg vss cap_cmim w=25.8u l=25.8u
xp2 x vbpc pc pc sg13_hv_pmos w=128u l=0.5u ng=16
xp1 pc vbp vdd vdd sg13_hv_pmos w=115.2u l=8u ng=18
xcc x vss cap_cmim w=25.8u l=25.8u
xpf vss x out1 out1 sg13_hv_pmos w=160u l=0.5u ng=16
xp3 out1 vbl vdd vdd sg13_hv_pmos w=48u l=1u ng=12
.ends

* V5 V4 WITH IDEAL VBPC
.subckt a1_5 in out1 ib vdd vss
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u
xpr gr gr ib vdd sg13_hv_pmos w=10u l=1u
xnr gr vbn vss vss sg13_hv_nmos w=1u l=40u
xrf vbp gr ib vdd sg13_hv_pmos w=1u l=40u
xcf vbp vdd cap_cmim w=81.6u l=81.6u
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u
xnb vbl vbn vss vss sg13_hv_nmos w=2u l=4u
xpb vbl vbl vdd vdd sg13_hv_pmos w=4u l=1u
xcbl vbl vdd cap_cmim w=25.8u l=25.8u
xnd vbpcn vbn vss vss sg13_hv_nmos w=1u l=4u
xpc vbpcn vbpcn vdd vdd sg13_hv_pmos w=1u l=8u
xcbpc vbpcn vdd cap_cmim w=25.8u l=25.8u
evbpcd vbpc_d 0 vdd vbpcn 1
rvbpcd vbpc_d vbpc_f 1g
cvbpcd vbpc_f 0 1
evbpcf vbpc 0 vdd vbpc_f 1
xn1 nc in vss vss sg13_hv_nmos w=800u l=0.5u ng=80
xn2 x vcg nc vss sg13_hv_nmos w=60u l=0.5u ng=6
xna vcg nc vss vss sg13_hv_nmos w=40u l=1u ng=4
xpna vcg vbp vdd vdd sg13_hv_pmos w=6.4u l=8u
xcg vcg vss cap_cmim w=25.8u l=25.8u
xp2 x vbpc pc pc sg13_hv_pmos w=128u l=0.5u ng=16
xp1 pc vbp vdd vdd sg13_hv_pmos w=115.2u l=8u ng=18
xcc x vss cap_cmim w=25.8u l=25.8u
xpf vss x out1 out1 sg13_hv_pmos w=160u l=0.5u ng=16
xp3 out1 vbl vdd vdd sg13_hv_pmos w=48u l=1u ng=12
.ends

* V6 PSEUDO-RESISTOR ON VBPC
.subckt a1_6 in out1 ib vdd vss
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u
xrf vbp vbpc ib vdd sg13_hv_pmos w=1u l=4u
xcf vbp vdd cap_cmim w=81.6u l=81.6u
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u
xnb vbl vbn vss vss sg13_hv_nmos w=2u l=4u
xpb vbl vbl vdd vdd sg13_hv_pmos w=4u l=1u
xcbl vbl vdd cap_cmim w=25.8u l=25.8u
xnd vbpc vbn vss vss sg13_hv_nmos w=1u l=4u
xpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u
xcbpc vbpc vdd cap_cmim w=25.8u l=25.8u
xn1 nc in vss vss sg13_hv_nmos w=800u l=0.5u ng=80
xn2 x vcg nc vss sg13_hv_nmos w=60u l=0.5u ng=6
xna vcg nc vss vss sg13_hv_nmos w=40u l=1u ng=4
xpna vcg vbp vdd vdd sg13_hv_pmos w=6.4u l=8u
xcg vcg vss cap_cmim w=25.8u l=25.8u
xp2 x vbpc pc pc sg13_hv_pmos w=128u l=0.5u ng=16
xp1 pc vbp vdd vdd sg13_hv_pmos w=115.2u l=8u ng=18
xcc x vss cap_cmim w=25.8u l=25.8u
xpf vss x out1 out1 sg13_hv_pmos w=160u l=0.5u ng=16
xp3 out1 vbl vdd vdd sg13_hv_pmos w=48u l=1u ng=12
.ends

* SUPPLY, BIAS AND VG1
vquiet vddq 0 {vdd}
* Each rig's bias port sees a copy of the bias block's cascoded sink, with the
* sink and cascode gates held by ideal references, so that no nA node of the
* bias block has to converge here.
iref_src vddq nref 10u
xnref nref nref 0 0 sg13_hv_nmos w=10u l=4u ng=5
icas_src vddq ncas 1u
xncast ncas ncas ncasm 0 sg13_hv_nmos w=1u l=1u
xncasb ncasm ncasm 0 0 sg13_hv_nmos w=1u l=4u
vo1t o1t 0 1.95
xtrack1 o1t vg1t vg1t o1t reset_p
itrack1 vg1t 0 1n
evg1 vg1s 0 vg1t 0 1
rvg1 vg1s vg1 10k
cvg1 vg1 0 5p
vtest tsrc 0 1.5
rtest tsrc test 50
vin2 in2 0 1.3

* RIG 0
vsup0 vdd0 0 dc 0 ac 0
xsink0 sink0 nref 0 0 sg13_hv_nmos w=10u l=4u ng=5
xcasc0 ib_a1 ncas sink0 0 sg13_hv_nmos w=10u l=1u ng=5
xa0 g0 out1_0 ib_a1 vdd0 0 a1_0
vser0 g0 det0 dc 0 ac 0
cdet0 det0 0 2p
ileak0 det0 0 0
xct0 test det0 cap_cmim w=5.72u l=5.72u
xfb0 out1_0 det0 vg1 out1_0 reset_p
xrp0_1 out1_0 in2 vg1 out1_0 reset_p
xrp0_2 out1_0 in2 vg1 out1_0 reset_p
xrp0_3 out1_0 in2 vg1 out1_0 reset_p
xrp0_4 out1_0 in2 vg1 out1_0 reset_p
xrp0_5 out1_0 in2 vg1 out1_0 reset_p
xrp0_6 out1_0 in2 vg1 out1_0 reset_p
xrp0_7 out1_0 in2 vg1 out1_0 reset_p
xrp0_8 out1_0 in2 vg1 out1_0 reset_p
xrp0_9 out1_0 in2 vg1 out1_0 reset_p
xrp0_10 out1_0 in2 vg1 out1_0 reset_p
cw0 out1_0 0 20f

* RIG 1
vsup1 vdd1 0 dc 0 ac 0
xsink1 sink1 nref 0 0 sg13_hv_nmos w=10u l=4u ng=5
xcasc1 ib_a2 ncas sink1 0 sg13_hv_nmos w=10u l=1u ng=5
xa1 g1 out1_1 ib_a2 vdd1 0 a1_1
vser1 g1 det1 dc 0 ac 0
cdet1 det1 0 2p
ileak1 det1 0 0
xct1 test det1 cap_cmim w=5.72u l=5.72u
xfb1 out1_1 det1 vg1 out1_1 reset_p
xrp1_1 out1_1 in2 vg1 out1_1 reset_p
xrp1_2 out1_1 in2 vg1 out1_1 reset_p
xrp1_3 out1_1 in2 vg1 out1_1 reset_p
xrp1_4 out1_1 in2 vg1 out1_1 reset_p
xrp1_5 out1_1 in2 vg1 out1_1 reset_p
xrp1_6 out1_1 in2 vg1 out1_1 reset_p
xrp1_7 out1_1 in2 vg1 out1_1 reset_p
xrp1_8 out1_1 in2 vg1 out1_1 reset_p
xrp1_9 out1_1 in2 vg1 out1_1 reset_p
xrp1_10 out1_1 in2 vg1 out1_1 reset_p
cw1 out1_1 0 20f

* RIG 2
vsup2 vdd2 0 dc 0 ac 0
xsink2 sink2 nref 0 0 sg13_hv_nmos w=10u l=4u ng=5
xcasc2 ib_s1 ncas sink2 0 sg13_hv_nmos w=10u l=1u ng=5
xa2 g2 out1_2 ib_s1 vdd2 0 a1_2
vser2 g2 det2 dc 0 ac 0
cdet2 det2 0 2p
ileak2 det2 0 0
xct2 test det2 cap_cmim w=5.72u l=5.72u
xfb2 out1_2 det2 vg1 out1_2 reset_p
xrp2_1 out1_2 in2 vg1 out1_2 reset_p
xrp2_2 out1_2 in2 vg1 out1_2 reset_p
xrp2_3 out1_2 in2 vg1 out1_2 reset_p
xrp2_4 out1_2 in2 vg1 out1_2 reset_p
xrp2_5 out1_2 in2 vg1 out1_2 reset_p
xrp2_6 out1_2 in2 vg1 out1_2 reset_p
xrp2_7 out1_2 in2 vg1 out1_2 reset_p
xrp2_8 out1_2 in2 vg1 out1_2 reset_p
xrp2_9 out1_2 in2 vg1 out1_2 reset_p
xrp2_10 out1_2 in2 vg1 out1_2 reset_p
cw2 out1_2 0 20f

* RIG 3
vsup3 vdd3 0 dc 0 ac 0
xsink3 sink3 nref 0 0 sg13_hv_nmos w=10u l=4u ng=5
xcasc3 ib_s2 ncas sink3 0 sg13_hv_nmos w=10u l=1u ng=5
xa3 g3 out1_3 ib_s2 vdd3 0 a1_3
vser3 g3 det3 dc 0 ac 0
cdet3 det3 0 2p
ileak3 det3 0 0
xct3 test det3 cap_cmim w=5.72u l=5.72u
xfb3 out1_3 det3 vg1 out1_3 reset_p
xrp3_1 out1_3 in2 vg1 out1_3 reset_p
xrp3_2 out1_3 in2 vg1 out1_3 reset_p
xrp3_3 out1_3 in2 vg1 out1_3 reset_p
xrp3_4 out1_3 in2 vg1 out1_3 reset_p
xrp3_5 out1_3 in2 vg1 out1_3 reset_p
xrp3_6 out1_3 in2 vg1 out1_3 reset_p
xrp3_7 out1_3 in2 vg1 out1_3 reset_p
xrp3_8 out1_3 in2 vg1 out1_3 reset_p
xrp3_9 out1_3 in2 vg1 out1_3 reset_p
xrp3_10 out1_3 in2 vg1 out1_3 reset_p
cw3 out1_3 0 20f

* RIG 4
vsup4 vdd4 0 dc 0 ac 0
xsink4 sink4 nref 0 0 sg13_hv_nmos w=10u l=4u ng=5
xcasc4 ib_s3 ncas sink4 0 sg13_hv_nmos w=10u l=1u ng=5
xa4 g4 out1_4 ib_s3 vdd4 0 a1_4
vser4 g4 det4 dc 0 ac 0
cdet4 det4 0 2p
ileak4 det4 0 0
xct4 test det4 cap_cmim w=5.72u l=5.72u
xfb4 out1_4 det4 vg1 out1_4 reset_p
xrp4_1 out1_4 in2 vg1 out1_4 reset_p
xrp4_2 out1_4 in2 vg1 out1_4 reset_p
xrp4_3 out1_4 in2 vg1 out1_4 reset_p
xrp4_4 out1_4 in2 vg1 out1_4 reset_p
xrp4_5 out1_4 in2 vg1 out1_4 reset_p
xrp4_6 out1_4 in2 vg1 out1_4 reset_p
xrp4_7 out1_4 in2 vg1 out1_4 reset_p
xrp4_8 out1_4 in2 vg1 out1_4 reset_p
xrp4_9 out1_4 in2 vg1 out1_4 reset_p
xrp4_10 out1_4 in2 vg1 out1_4 reset_p
cw4 out1_4 0 20f

* RIG 5
vsup5 vdd5 0 dc 0 ac 0
xsink5 sink5 nref 0 0 sg13_hv_nmos w=10u l=4u ng=5
xcasc5 ib_buf ncas sink5 0 sg13_hv_nmos w=10u l=1u ng=5
xa5 g5 out1_5 ib_buf vdd5 0 a1_5
vser5 g5 det5 dc 0 ac 0
cdet5 det5 0 2p
ileak5 det5 0 0
xct5 test det5 cap_cmim w=5.72u l=5.72u
xfb5 out1_5 det5 vg1 out1_5 reset_p
xrp5_1 out1_5 in2 vg1 out1_5 reset_p
xrp5_2 out1_5 in2 vg1 out1_5 reset_p
xrp5_3 out1_5 in2 vg1 out1_5 reset_p
xrp5_4 out1_5 in2 vg1 out1_5 reset_p
xrp5_5 out1_5 in2 vg1 out1_5 reset_p
xrp5_6 out1_5 in2 vg1 out1_5 reset_p
xrp5_7 out1_5 in2 vg1 out1_5 reset_p
xrp5_8 out1_5 in2 vg1 out1_5 reset_p
xrp5_9 out1_5 in2 vg1 out1_5 reset_p
xrp5_10 out1_5 in2 vg1 out1_5 reset_p
cw5 out1_5 0 20f

* RIG 6
vsup6 vdd6 0 dc 0 ac 0
xsink6 sink6 nref 0 0 sg13_hv_nmos w=10u l=4u ng=5
xcasc6 ib_servo ncas sink6 0 sg13_hv_nmos w=10u l=1u ng=5
xa6 g6 out1_6 ib_servo vdd6 0 a1_6
vser6 g6 det6 dc 0 ac 0
cdet6 det6 0 2p
ileak6 det6 0 0
xct6 test det6 cap_cmim w=5.72u l=5.72u
xfb6 out1_6 det6 vg1 out1_6 reset_p
xrp6_1 out1_6 in2 vg1 out1_6 reset_p
xrp6_2 out1_6 in2 vg1 out1_6 reset_p
xrp6_3 out1_6 in2 vg1 out1_6 reset_p
xrp6_4 out1_6 in2 vg1 out1_6 reset_p
xrp6_5 out1_6 in2 vg1 out1_6 reset_p
xrp6_6 out1_6 in2 vg1 out1_6 reset_p
xrp6_7 out1_6 in2 vg1 out1_6 reset_p
xrp6_8 out1_6 in2 vg1 out1_6 reset_p
xrp6_9 out1_6 in2 vg1 out1_6 reset_p
xrp6_10 out1_6 in2 vg1 out1_6 reset_p
cw6 out1_6 0 20f

.nodeset v(vg1t)=1.21 v(vg1)=1.21
.nodeset v(det0)=0.62 v(g0)=0.62 v(out1_0)=1.95 v(xa0.x)=1.25 v(xa0.nc)=0.64 v(xa0.vcg)=1.57 v(xa0.vbn)=1.06
.nodeset v(xa0.pc)={vdd-1.05} v(ib_a1)={vdd-1.63} v(xa0.vbp)={vdd-1.63} v(xa0.vbpc)={vdd-1.87} v(xa0.vbl)={vdd-0.92}
.nodeset v(det1)=0.62 v(g1)=0.62 v(out1_1)=1.95 v(xa1.x)=1.25 v(xa1.nc)=0.64 v(xa1.vcg)=1.57 v(xa1.vbn)=1.06
.nodeset v(xa1.pc)={vdd-1.05} v(ib_a2)={vdd-1.63} v(xa1.vbp)={vdd-1.63} v(xa1.vbpc)={vdd-1.87} v(xa1.vbl)={vdd-0.92}
.nodeset v(det2)=0.62 v(g2)=0.62 v(out1_2)=1.95 v(xa2.x)=1.25 v(xa2.nc)=0.64 v(xa2.vcg)=1.57 v(xa2.vbn)=1.06
.nodeset v(xa2.pc)={vdd-1.05} v(ib_s1)={vdd-1.63} v(xa2.vbp)={vdd-1.63} v(xa2.vbpc)={vdd-1.87} v(xa2.vbl)={vdd-0.92}
.nodeset v(det3)=0.62 v(g3)=0.62 v(out1_3)=1.95 v(xa3.x)=1.25 v(xa3.nc)=0.64 v(xa3.vcg)=1.57 v(xa3.vbn)=1.06
.nodeset v(xa3.pc)={vdd-1.05} v(ib_s2)={vdd-1.63} v(xa3.vbp)={vdd-1.63} v(xa3.vbpc)={vdd-1.87} v(xa3.vbl)={vdd-0.92}
.nodeset v(det4)=0.62 v(g4)=0.62 v(out1_4)=1.95 v(xa4.x)=1.25 v(xa4.nc)=0.64 v(xa4.vcg)=1.57 v(xa4.vbn)=1.06
.nodeset v(xa4.pc)={vdd-1.05} v(ib_s3)={vdd-1.63} v(xa4.vbp)={vdd-1.63} v(xa4.vbpc)={vdd-1.87} v(xa4.vbl)={vdd-0.92}
.nodeset v(xa4.gr)={vdd-2.35}
.nodeset v(det5)=0.62 v(g5)=0.62 v(out1_5)=1.95 v(xa5.x)=1.25 v(xa5.nc)=0.64 v(xa5.vcg)=1.57 v(xa5.vbn)=1.06
.nodeset v(xa5.pc)={vdd-1.05} v(ib_buf)={vdd-1.63} v(xa5.vbp)={vdd-1.63} v(xa5.vbpc)={vdd-1.87} v(xa5.vbl)={vdd-0.92}
.nodeset v(xa5.gr)={vdd-2.35}
.nodeset v(det6)=0.62 v(g6)=0.62 v(out1_6)=1.95 v(xa6.x)=1.25 v(xa6.nc)=0.64 v(xa6.vcg)=1.57 v(xa6.vbn)=1.06
.nodeset v(xa6.pc)={vdd-1.05} v(ib_servo)={vdd-1.63} v(xa6.vbp)={vdd-1.63} v(xa6.vbpc)={vdd-1.87} v(xa6.vbl)={vdd-0.92}

.control
set num_threads=1
let vnom = @vquiet[dc]
* v0 baseline
alter vsup0 dc = $&vnom
alter ileak0 dc = 1n
op
let ok = abs(v(out1_0) - 1.95) lt 0.3 and abs(v(det0) - 0.62) lt 0.3
let idd = -i(vsup0)*1e6
echo "OP0 ok=$&ok idd_ua=$&idd out1=$&v(out1_0) in=$&v(det0) x=$&v(xa0.x) nc=$&v(xa0.nc) vcg=$&v(xa0.vcg) pc=$&v(xa0.pc) vbp=$&v(xa0.vbp) ib=$&v(ib_a1) vbpc=$&v(xa0.vbpc) vbl=$&v(xa0.vbl)"
alter @vsup0[acmag] = 1
ac dec 10 1k 1meg
set psup = $curplot
alter @vsup0[acmag] = 0
alter @vser0[acmag] = 1
ac dec 10 1k 1meg
alter @vser0[acmag] = 0
let e = mag({$psup}.v(out1_0)/v(out1_0))*1e6
meas ac e10k find e at=10e3
meas ac e250k find e at=251e3
meas ac e1m find e at=1e6
meas ac ng find vm(out1_0) at=251e3
echo "ERR0 uv_per_v e10k=$&e10k e250k=$&e250k e1m=$&e1m noise_gain=$&ng"
setplot $psup
let d_vbp = mag(v(vdd0) - v(xa0.vbp))
meas ac m_vbp find d_vbp at=251e3
let d_vbpc = mag(v(vdd0) - v(xa0.vbpc))
meas ac m_vbpc find d_vbpc at=251e3
let d_pc = mag(v(vdd0) - v(xa0.pc))
meas ac m_pc find d_pc at=251e3
let d_vbl = mag(v(vdd0) - v(xa0.vbl))
meas ac m_vbl find d_vbl at=251e3
let d_ib = mag(v(vdd0) - v(ib_a1))
meas ac m_ib find d_ib at=251e3
meas ac m_nc find vm(xa0.nc) at=251e3
meas ac m_vcg find vm(xa0.vcg) at=251e3
meas ac m_x find vm(xa0.x) at=251e3
echo "NODES0 at 251k, vdd minus: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, ripple: nc=$&m_nc vcg=$&m_vcg x=$&m_x"
noise v(out1_0) vser0 dec 10 100 10meg
echo "noise plot $curplot"
setplot previous
echo "spectrum plot $curplot"
let nv = inoise_spectrum*1e9
echo "NOISE0 nv_per_rthz n1k=$&nv[10] n10k=$&nv[20] n100k=$&nv[30] n1m=$&nv[40] at f=$&frequency[30]"
alter vsup0 dc = 0
alter ileak0 dc = 0
destroy all
* v1 ideal vbp
alter vsup1 dc = $&vnom
alter ileak1 dc = 1n
op
let ok = abs(v(out1_1) - 1.95) lt 0.3 and abs(v(det1) - 0.62) lt 0.3
let idd = -i(vsup1)*1e6
echo "OP1 ok=$&ok idd_ua=$&idd out1=$&v(out1_1) in=$&v(det1) x=$&v(xa1.x) nc=$&v(xa1.nc) vcg=$&v(xa1.vcg) pc=$&v(xa1.pc) vbp=$&v(xa1.vbp) ib=$&v(ib_a2) vbpc=$&v(xa1.vbpc) vbl=$&v(xa1.vbl)"
alter @vsup1[acmag] = 1
ac dec 10 1k 1meg
set psup = $curplot
alter @vsup1[acmag] = 0
alter @vser1[acmag] = 1
ac dec 10 1k 1meg
alter @vser1[acmag] = 0
let e = mag({$psup}.v(out1_1)/v(out1_1))*1e6
meas ac e10k find e at=10e3
meas ac e250k find e at=251e3
meas ac e1m find e at=1e6
meas ac ng find vm(out1_1) at=251e3
echo "ERR1 uv_per_v e10k=$&e10k e250k=$&e250k e1m=$&e1m noise_gain=$&ng"
setplot $psup
let d_vbp = mag(v(vdd1) - v(xa1.vbp))
meas ac m_vbp find d_vbp at=251e3
let d_vbpc = mag(v(vdd1) - v(xa1.vbpc))
meas ac m_vbpc find d_vbpc at=251e3
let d_pc = mag(v(vdd1) - v(xa1.pc))
meas ac m_pc find d_pc at=251e3
let d_vbl = mag(v(vdd1) - v(xa1.vbl))
meas ac m_vbl find d_vbl at=251e3
let d_ib = mag(v(vdd1) - v(ib_a2))
meas ac m_ib find d_ib at=251e3
meas ac m_nc find vm(xa1.nc) at=251e3
meas ac m_vcg find vm(xa1.vcg) at=251e3
meas ac m_x find vm(xa1.x) at=251e3
echo "NODES1 at 251k, vdd minus: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, ripple: nc=$&m_nc vcg=$&m_vcg x=$&m_x"
noise v(out1_1) vser1 dec 10 100 10meg
echo "noise plot $curplot"
setplot previous
echo "spectrum plot $curplot"
let nv = inoise_spectrum*1e9
echo "NOISE1 nv_per_rthz n1k=$&nv[10] n10k=$&nv[20] n100k=$&nv[30] n1m=$&nv[40] at f=$&frequency[30]"
alter vsup1 dc = 0
alter ileak1 dc = 0
destroy all
* v2 ideal vbp vbpc
alter vsup2 dc = $&vnom
alter ileak2 dc = 1n
op
let ok = abs(v(out1_2) - 1.95) lt 0.3 and abs(v(det2) - 0.62) lt 0.3
let idd = -i(vsup2)*1e6
echo "OP2 ok=$&ok idd_ua=$&idd out1=$&v(out1_2) in=$&v(det2) x=$&v(xa2.x) nc=$&v(xa2.nc) vcg=$&v(xa2.vcg) pc=$&v(xa2.pc) vbp=$&v(xa2.vbp) ib=$&v(ib_s1) vbpc=$&v(xa2.vbpc) vbl=$&v(xa2.vbl)"
alter @vsup2[acmag] = 1
ac dec 10 1k 1meg
set psup = $curplot
alter @vsup2[acmag] = 0
alter @vser2[acmag] = 1
ac dec 10 1k 1meg
alter @vser2[acmag] = 0
let e = mag({$psup}.v(out1_2)/v(out1_2))*1e6
meas ac e10k find e at=10e3
meas ac e250k find e at=251e3
meas ac e1m find e at=1e6
meas ac ng find vm(out1_2) at=251e3
echo "ERR2 uv_per_v e10k=$&e10k e250k=$&e250k e1m=$&e1m noise_gain=$&ng"
setplot $psup
let d_vbp = mag(v(vdd2) - v(xa2.vbp))
meas ac m_vbp find d_vbp at=251e3
let d_vbpc = mag(v(vdd2) - v(xa2.vbpc))
meas ac m_vbpc find d_vbpc at=251e3
let d_pc = mag(v(vdd2) - v(xa2.pc))
meas ac m_pc find d_pc at=251e3
let d_vbl = mag(v(vdd2) - v(xa2.vbl))
meas ac m_vbl find d_vbl at=251e3
let d_ib = mag(v(vdd2) - v(ib_s1))
meas ac m_ib find d_ib at=251e3
meas ac m_nc find vm(xa2.nc) at=251e3
meas ac m_vcg find vm(xa2.vcg) at=251e3
meas ac m_x find vm(xa2.x) at=251e3
echo "NODES2 at 251k, vdd minus: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, ripple: nc=$&m_nc vcg=$&m_vcg x=$&m_x"
noise v(out1_2) vser2 dec 10 100 10meg
echo "noise plot $curplot"
setplot previous
echo "spectrum plot $curplot"
let nv = inoise_spectrum*1e9
echo "NOISE2 nv_per_rthz n1k=$&nv[10] n10k=$&nv[20] n100k=$&nv[30] n1m=$&nv[40] at f=$&frequency[30]"
alter vsup2 dc = 0
alter ileak2 dc = 0
destroy all
* v3 ideal vbp vbpc vbl
alter vsup3 dc = $&vnom
alter ileak3 dc = 1n
op
let ok = abs(v(out1_3) - 1.95) lt 0.3 and abs(v(det3) - 0.62) lt 0.3
let idd = -i(vsup3)*1e6
echo "OP3 ok=$&ok idd_ua=$&idd out1=$&v(out1_3) in=$&v(det3) x=$&v(xa3.x) nc=$&v(xa3.nc) vcg=$&v(xa3.vcg) pc=$&v(xa3.pc) vbp=$&v(xa3.vbp) ib=$&v(ib_s2) vbpc=$&v(xa3.vbpc) vbl=$&v(xa3.vbl)"
alter @vsup3[acmag] = 1
ac dec 10 1k 1meg
set psup = $curplot
alter @vsup3[acmag] = 0
alter @vser3[acmag] = 1
ac dec 10 1k 1meg
alter @vser3[acmag] = 0
let e = mag({$psup}.v(out1_3)/v(out1_3))*1e6
meas ac e10k find e at=10e3
meas ac e250k find e at=251e3
meas ac e1m find e at=1e6
meas ac ng find vm(out1_3) at=251e3
echo "ERR3 uv_per_v e10k=$&e10k e250k=$&e250k e1m=$&e1m noise_gain=$&ng"
setplot $psup
let d_vbp = mag(v(vdd3) - v(xa3.vbp))
meas ac m_vbp find d_vbp at=251e3
let d_vbpc = mag(v(vdd3) - v(xa3.vbpc))
meas ac m_vbpc find d_vbpc at=251e3
let d_pc = mag(v(vdd3) - v(xa3.pc))
meas ac m_pc find d_pc at=251e3
let d_vbl = mag(v(vdd3) - v(xa3.vbl))
meas ac m_vbl find d_vbl at=251e3
let d_ib = mag(v(vdd3) - v(ib_s2))
meas ac m_ib find d_ib at=251e3
meas ac m_nc find vm(xa3.nc) at=251e3
meas ac m_vcg find vm(xa3.vcg) at=251e3
meas ac m_x find vm(xa3.x) at=251e3
echo "NODES3 at 251k, vdd minus: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, ripple: nc=$&m_nc vcg=$&m_vcg x=$&m_x"
noise v(out1_3) vser3 dec 10 100 10meg
echo "noise plot $curplot"
setplot previous
echo "spectrum plot $curplot"
let nv = inoise_spectrum*1e9
echo "NOISE3 nv_per_rthz n1k=$&nv[10] n10k=$&nv[20] n100k=$&nv[30] n1m=$&nv[40] at f=$&frequency[30]"
alter vsup3 dc = 0
alter ileak3 dc = 0
destroy all
* v4 pseudo-resistor with replica
alter vsup4 dc = $&vnom
alter ileak4 dc = 1n
op
let ok = abs(v(out1_4) - 1.95) lt 0.3 and abs(v(det4) - 0.62) lt 0.3
let idd = -i(vsup4)*1e6
echo "OP4 ok=$&ok idd_ua=$&idd out1=$&v(out1_4) in=$&v(det4) x=$&v(xa4.x) nc=$&v(xa4.nc) vcg=$&v(xa4.vcg) pc=$&v(xa4.pc) vbp=$&v(xa4.vbp) ib=$&v(ib_s3) vbpc=$&v(xa4.vbpc) vbl=$&v(xa4.vbl)"
alter @vsup4[acmag] = 1
ac dec 10 1k 1meg
set psup = $curplot
alter @vsup4[acmag] = 0
alter @vser4[acmag] = 1
ac dec 10 1k 1meg
alter @vser4[acmag] = 0
let e = mag({$psup}.v(out1_4)/v(out1_4))*1e6
meas ac e10k find e at=10e3
meas ac e250k find e at=251e3
meas ac e1m find e at=1e6
meas ac ng find vm(out1_4) at=251e3
echo "ERR4 uv_per_v e10k=$&e10k e250k=$&e250k e1m=$&e1m noise_gain=$&ng"
setplot $psup
let d_vbp = mag(v(vdd4) - v(xa4.vbp))
meas ac m_vbp find d_vbp at=251e3
let d_vbpc = mag(v(vdd4) - v(xa4.vbpc))
meas ac m_vbpc find d_vbpc at=251e3
let d_pc = mag(v(vdd4) - v(xa4.pc))
meas ac m_pc find d_pc at=251e3
let d_vbl = mag(v(vdd4) - v(xa4.vbl))
meas ac m_vbl find d_vbl at=251e3
let d_ib = mag(v(vdd4) - v(ib_s3))
meas ac m_ib find d_ib at=251e3
meas ac m_nc find vm(xa4.nc) at=251e3
meas ac m_vcg find vm(xa4.vcg) at=251e3
meas ac m_x find vm(xa4.x) at=251e3
echo "NODES4 at 251k, vdd minus: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, ripple: nc=$&m_nc vcg=$&m_vcg x=$&m_x"
noise v(out1_4) vser4 dec 10 100 10meg
echo "noise plot $curplot"
setplot previous
echo "spectrum plot $curplot"
let nv = inoise_spectrum*1e9
echo "NOISE4 nv_per_rthz n1k=$&nv[10] n10k=$&nv[20] n100k=$&nv[30] n1m=$&nv[40] at f=$&frequency[30]"
alter vsup4 dc = 0
alter ileak4 dc = 0
destroy all
* v5 v4 with ideal vbpc
alter vsup5 dc = $&vnom
alter ileak5 dc = 1n
op
let ok = abs(v(out1_5) - 1.95) lt 0.3 and abs(v(det5) - 0.62) lt 0.3
let idd = -i(vsup5)*1e6
echo "OP5 ok=$&ok idd_ua=$&idd out1=$&v(out1_5) in=$&v(det5) x=$&v(xa5.x) nc=$&v(xa5.nc) vcg=$&v(xa5.vcg) pc=$&v(xa5.pc) vbp=$&v(xa5.vbp) ib=$&v(ib_buf) vbpc=$&v(xa5.vbpc) vbl=$&v(xa5.vbl)"
alter @vsup5[acmag] = 1
ac dec 10 1k 1meg
set psup = $curplot
alter @vsup5[acmag] = 0
alter @vser5[acmag] = 1
ac dec 10 1k 1meg
alter @vser5[acmag] = 0
let e = mag({$psup}.v(out1_5)/v(out1_5))*1e6
meas ac e10k find e at=10e3
meas ac e250k find e at=251e3
meas ac e1m find e at=1e6
meas ac ng find vm(out1_5) at=251e3
echo "ERR5 uv_per_v e10k=$&e10k e250k=$&e250k e1m=$&e1m noise_gain=$&ng"
setplot $psup
let d_vbp = mag(v(vdd5) - v(xa5.vbp))
meas ac m_vbp find d_vbp at=251e3
let d_vbpc = mag(v(vdd5) - v(xa5.vbpc))
meas ac m_vbpc find d_vbpc at=251e3
let d_pc = mag(v(vdd5) - v(xa5.pc))
meas ac m_pc find d_pc at=251e3
let d_vbl = mag(v(vdd5) - v(xa5.vbl))
meas ac m_vbl find d_vbl at=251e3
let d_ib = mag(v(vdd5) - v(ib_buf))
meas ac m_ib find d_ib at=251e3
meas ac m_nc find vm(xa5.nc) at=251e3
meas ac m_vcg find vm(xa5.vcg) at=251e3
meas ac m_x find vm(xa5.x) at=251e3
echo "NODES5 at 251k, vdd minus: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, ripple: nc=$&m_nc vcg=$&m_vcg x=$&m_x"
noise v(out1_5) vser5 dec 10 100 10meg
echo "noise plot $curplot"
setplot previous
echo "spectrum plot $curplot"
let nv = inoise_spectrum*1e9
echo "NOISE5 nv_per_rthz n1k=$&nv[10] n10k=$&nv[20] n100k=$&nv[30] n1m=$&nv[40] at f=$&frequency[30]"
alter vsup5 dc = 0
alter ileak5 dc = 0
destroy all
* v6 pseudo-resistor on vbpc
alter vsup6 dc = $&vnom
alter ileak6 dc = 1n
op
let ok = abs(v(out1_6) - 1.95) lt 0.3 and abs(v(det6) - 0.62) lt 0.3
let idd = -i(vsup6)*1e6
echo "OP6 ok=$&ok idd_ua=$&idd out1=$&v(out1_6) in=$&v(det6) x=$&v(xa6.x) nc=$&v(xa6.nc) vcg=$&v(xa6.vcg) pc=$&v(xa6.pc) vbp=$&v(xa6.vbp) ib=$&v(ib_servo) vbpc=$&v(xa6.vbpc) vbl=$&v(xa6.vbl)"
alter @vsup6[acmag] = 1
ac dec 10 1k 1meg
set psup = $curplot
alter @vsup6[acmag] = 0
alter @vser6[acmag] = 1
ac dec 10 1k 1meg
alter @vser6[acmag] = 0
let e = mag({$psup}.v(out1_6)/v(out1_6))*1e6
meas ac e10k find e at=10e3
meas ac e250k find e at=251e3
meas ac e1m find e at=1e6
meas ac ng find vm(out1_6) at=251e3
echo "ERR6 uv_per_v e10k=$&e10k e250k=$&e250k e1m=$&e1m noise_gain=$&ng"
setplot $psup
let d_vbp = mag(v(vdd6) - v(xa6.vbp))
meas ac m_vbp find d_vbp at=251e3
let d_vbpc = mag(v(vdd6) - v(xa6.vbpc))
meas ac m_vbpc find d_vbpc at=251e3
let d_pc = mag(v(vdd6) - v(xa6.pc))
meas ac m_pc find d_pc at=251e3
let d_vbl = mag(v(vdd6) - v(xa6.vbl))
meas ac m_vbl find d_vbl at=251e3
let d_ib = mag(v(vdd6) - v(ib_servo))
meas ac m_ib find d_ib at=251e3
meas ac m_nc find vm(xa6.nc) at=251e3
meas ac m_vcg find vm(xa6.vcg) at=251e3
meas ac m_x find vm(xa6.x) at=251e3
echo "NODES6 at 251k, vdd minus: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, ripple: nc=$&m_nc vcg=$&m_vcg x=$&m_x"
noise v(out1_6) vser6 dec 10 100 10meg
echo "noise plot $curplot"
setplot previous
echo "spectrum plot $curplot"
let nv = inoise_spectrum*1e9
echo "NOISE6 nv_per_rthz n1k=$&nv[10] n10k=$&nv[20] n100k=$&nv[30] n1m=$&nv[40] at f=$&frequency[30]"
alter vsup6 dc = 0
alter ileak6 dc = 0
destroy all
.endc
.end
