core_psrr_a1: A1 supply rejection referred to its input, variants side by side
.include cells/core.sp
.option rshunt=1e12 method=gear reltol=1e-4 itl1=500

* E1 PSEUDO-RESISTOR IN A WELL ON IB, 4 PF ON VBPC
.subckt a1_0 in out1 ib vdd vss
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u
xpr gr gr ib ib sg13_hv_pmos w=10u l=1u
xnr gr vbn vss vss sg13_hv_nmos w=1u l=200u
xrf vbp gr ib ib sg13_hv_pmos w=1u l=10u
xcf vbp vdd cap_cmim w=81.6u l=81.6u
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u
xnb vbl vbn vss vss sg13_hv_nmos w=2u l=4u
xpb vbl vbl vdd vdd sg13_hv_pmos w=4u l=1u
xcbl vbl vdd cap_cmim w=25.8u l=25.8u
xnd vbpc vbn vss vss sg13_hv_nmos w=1u l=4u
xpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u
xcbpc vbpc vdd cap_cmim w=51.6u l=51.6u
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

* E2 E1 WITH HALF THE CASCODE
.subckt a1_1 in out1 ib vdd vss
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u
xpr gr gr ib ib sg13_hv_pmos w=10u l=1u
xnr gr vbn vss vss sg13_hv_nmos w=1u l=200u
xrf vbp gr ib ib sg13_hv_pmos w=1u l=10u
xcf vbp vdd cap_cmim w=81.6u l=81.6u
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u
xnb vbl vbn vss vss sg13_hv_nmos w=2u l=4u
xpb vbl vbl vdd vdd sg13_hv_pmos w=4u l=1u
xcbl vbl vdd cap_cmim w=25.8u l=25.8u
xnd vbpc vbn vss vss sg13_hv_nmos w=1u l=4u
xpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u
xcbpc vbpc vdd cap_cmim w=51.6u l=51.6u
xn1 nc in vss vss sg13_hv_nmos w=800u l=0.5u ng=80
xn2 x vcg nc vss sg13_hv_nmos w=60u l=0.5u ng=6
xna vcg nc vss vss sg13_hv_nmos w=40u l=1u ng=4
xpna vcg vbp vdd vdd sg13_hv_pmos w=6.4u l=8u
xcg vcg vss cap_cmim w=25.8u l=25.8u
xp2 x vbpc pc pc sg13_hv_pmos w=64u l=0.5u ng=8
xp1 pc vbp vdd vdd sg13_hv_pmos w=115.2u l=8u ng=18
xcc x vss cap_cmim w=25.8u l=25.8u
xpf vss x out1 out1 sg13_hv_pmos w=160u l=0.5u ng=16
xp3 out1 vbl vdd vdd sg13_hv_pmos w=48u l=1u ng=12
.ends

* E3 E1 WITH 100 FF MORE ON IB
.subckt a1_2 in out1 ib vdd vss
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u
xpr gr gr ib ib sg13_hv_pmos w=10u l=1u
xnr gr vbn vss vss sg13_hv_nmos w=1u l=200u
xrf vbp gr ib ib sg13_hv_pmos w=1u l=10u
xcf vbp vdd cap_cmim w=81.6u l=81.6u
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u
xnb vbl vbn vss vss sg13_hv_nmos w=2u l=4u
xpb vbl vbl vdd vdd sg13_hv_pmos w=4u l=1u
xcbl vbl vdd cap_cmim w=25.8u l=25.8u
xnd vbpc vbn vss vss sg13_hv_nmos w=1u l=4u
xpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u
xcbpc vbpc vdd cap_cmim w=51.6u l=51.6u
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

* E4 E2 WITH 100 FF MORE ON IB
.subckt a1_3 in out1 ib vdd vss
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u
xpr gr gr ib ib sg13_hv_pmos w=10u l=1u
xnr gr vbn vss vss sg13_hv_nmos w=1u l=200u
xrf vbp gr ib ib sg13_hv_pmos w=1u l=10u
xcf vbp vdd cap_cmim w=81.6u l=81.6u
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u
xnb vbl vbn vss vss sg13_hv_nmos w=2u l=4u
xpb vbl vbl vdd vdd sg13_hv_pmos w=4u l=1u
xcbl vbl vdd cap_cmim w=25.8u l=25.8u
xnd vbpc vbn vss vss sg13_hv_nmos w=1u l=4u
xpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u
xcbpc vbpc vdd cap_cmim w=51.6u l=51.6u
xn1 nc in vss vss sg13_hv_nmos w=800u l=0.5u ng=80
xn2 x vcg nc vss sg13_hv_nmos w=60u l=0.5u ng=6
xna vcg nc vss vss sg13_hv_nmos w=40u l=1u ng=4
xpna vcg vbp vdd vdd sg13_hv_pmos w=6.4u l=8u
xcg vcg vss cap_cmim w=25.8u l=25.8u
xp2 x vbpc pc pc sg13_hv_pmos w=64u l=0.5u ng=8
xp1 pc vbp vdd vdd sg13_hv_pmos w=115.2u l=8u ng=18
xcc x vss cap_cmim w=25.8u l=25.8u
xpf vss x out1 out1 sg13_hv_pmos w=160u l=0.5u ng=16
xp3 out1 vbl vdd vdd sg13_hv_pmos w=48u l=1u ng=12
.ends

* E5 E1 WITH IDEAL GR
.subckt a1_4 in out1 ib vdd vss
xp0 ib ib vdd vdd sg13_hv_pmos w=6.4u l=8u
xpr grn grn ib ib sg13_hv_pmos w=10u l=1u
xnr grn vbn vss vss sg13_hv_nmos w=1u l=200u
xrf vbp gr ib ib sg13_hv_pmos w=1u l=10u
xcf vbp vdd cap_cmim w=81.6u l=81.6u
egrd gr_d 0 vdd grn 1
rgrd gr_d gr_f 1g
cgrd gr_f 0 1
egrf gr 0 vdd gr_f 1
xpa vbn ib vdd vdd sg13_hv_pmos w=3.2u l=8u
xn0 vbn vbn vss vss sg13_hv_nmos w=2u l=4u
xnb vbl vbn vss vss sg13_hv_nmos w=2u l=4u
xpb vbl vbl vdd vdd sg13_hv_pmos w=4u l=1u
xcbl vbl vdd cap_cmim w=25.8u l=25.8u
xnd vbpc vbn vss vss sg13_hv_nmos w=1u l=4u
xpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u
xcbpc vbpc vdd cap_cmim w=51.6u l=51.6u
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
iib0 ib_a1 0 0
cib0 ib_a1 0 10f
xa0 g0 out1_0 ib_a1 vdd0 0 a1_0
vser0 g0 det0 dc 0 ac 0
cdet0 det0 0 2p
ileak0 det0 0 0
elevel0 lv0 0 out1_0 0 1
vlevel0 lv0 ls0 1.33
ldc0 ls0 det0 1e9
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
iib1 ib_a2 0 0
cib1 ib_a2 0 10f
xa1 g1 out1_1 ib_a2 vdd1 0 a1_1
vser1 g1 det1 dc 0 ac 0
cdet1 det1 0 2p
ileak1 det1 0 0
elevel1 lv1 0 out1_1 0 1
vlevel1 lv1 ls1 1.33
ldc1 ls1 det1 1e9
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
iib2 ib_s1 0 0
cib2 ib_s1 0 110f
xa2 g2 out1_2 ib_s1 vdd2 0 a1_2
vser2 g2 det2 dc 0 ac 0
cdet2 det2 0 2p
ileak2 det2 0 0
elevel2 lv2 0 out1_2 0 1
vlevel2 lv2 ls2 1.33
ldc2 ls2 det2 1e9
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
iib3 ib_s2 0 0
cib3 ib_s2 0 110f
xa3 g3 out1_3 ib_s2 vdd3 0 a1_3
vser3 g3 det3 dc 0 ac 0
cdet3 det3 0 2p
ileak3 det3 0 0
elevel3 lv3 0 out1_3 0 1
vlevel3 lv3 ls3 1.33
ldc3 ls3 det3 1e9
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
iib4 ib_s3 0 0
cib4 ib_s3 0 10f
xa4 g4 out1_4 ib_s3 vdd4 0 a1_4
vser4 g4 det4 dc 0 ac 0
cdet4 det4 0 2p
ileak4 det4 0 0
elevel4 lv4 0 out1_4 0 1
vlevel4 lv4 ls4 1.33
ldc4 ls4 det4 1e9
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

.nodeset v(vg1t)=1.21 v(vg1)=1.21

.control
set num_threads=1
let vnom = @vquiet[dc]
* e1 pseudo-resistor in a well on ib, 4 pF on vbpc
alter vsup0 dc = $&vnom
alter ileak0 dc = 1n
alter iib0 dc = 10u
let ok = 0
op
let ok = abs(v(out1_0) - 1.95) lt 0.4 and abs(v(det0) - 0.62) lt 0.4
let idd = -i(vsup0)*1e6
echo "OP0 ok=$&ok idd_ua=$&idd out1=$&v(out1_0) in=$&v(det0) x=$&v(xa0.x) nc=$&v(xa0.nc) vcg=$&v(xa0.vcg) pc=$&v(xa0.pc) vbp=$&v(xa0.vbp) ib=$&v(ib_a1) vbpc=$&v(xa0.vbpc) vbl=$&v(xa0.vbl)"
if ok
let gds = @n.xa0.xrf.nsg13_hv_pmos[gds]
let rpr = 1e-6/gds
let gm1 = @n.xa0.xp1.nsg13_hv_pmos[gm]*1e6
let gds1 = @n.xa0.xp1.nsg13_hv_pmos[gds]*1e6
let gdsn1 = @n.xa0.xn1.nsg13_hv_nmos[gds]*1e6
let gmn1 = @n.xa0.xn1.nsg13_hv_nmos[gm]*1e6
echo "DEV0 pseudo-resistor mohm = $&rpr, xp1 gm_us=$&gm1 gds_us=$&gds1, xn1 gm_us=$&gmn1 gds_us=$&gdsn1, gr=$&v(xa0.gr) vbn=$&v(xa0.vbn)"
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
let d_gr = mag(v(vdd0) - v(xa0.gr))
meas ac m_gr find d_gr at=251e3
meas ac m_vbn find vm(xa0.vbn) at=251e3
meas ac m_vbp10 find d_vbp at=10e3
meas ac m_pc10 find d_pc at=10e3
echo "MORE0 at 251k gr=$&m_gr vbn=$&m_vbn, at 10k vbp=$&m_vbp10 pc=$&m_pc10"
meas ac m_nc find vm(xa0.nc) at=251e3
meas ac m_vcg find vm(xa0.vcg) at=251e3
meas ac m_x find vm(xa0.x) at=251e3
echo "NODES0 at 251k, vdd minus: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, ripple: nc=$&m_nc vcg=$&m_vcg x=$&m_x"
noise v(out1_0) vser0 dec 10 100 10meg
echo "noise plot $curplot"
setplot previous
echo "spectrum plot $curplot"
let nv = inoise_spectrum*1e9
let n1k = nv[10]
let n10k = nv[20]
let n100k = nv[30]
let n1m = nv[40]
let f100k = frequency[30]
echo "NOISE0 nv_per_rthz n1k=$&n1k n10k=$&n10k n100k=$&n100k n1m=$&n1m at f=$&f100k"
end
alter vsup0 dc = 0
alter ileak0 dc = 0
alter iib0 dc = 0
destroy all
* e2 e1 with half the cascode
alter vsup1 dc = $&vnom
alter ileak1 dc = 1n
alter iib1 dc = 10u
let ok = 0
op
let ok = abs(v(out1_1) - 1.95) lt 0.4 and abs(v(det1) - 0.62) lt 0.4
let idd = -i(vsup1)*1e6
echo "OP1 ok=$&ok idd_ua=$&idd out1=$&v(out1_1) in=$&v(det1) x=$&v(xa1.x) nc=$&v(xa1.nc) vcg=$&v(xa1.vcg) pc=$&v(xa1.pc) vbp=$&v(xa1.vbp) ib=$&v(ib_a2) vbpc=$&v(xa1.vbpc) vbl=$&v(xa1.vbl)"
if ok
let gds = @n.xa1.xrf.nsg13_hv_pmos[gds]
let rpr = 1e-6/gds
let gm1 = @n.xa1.xp1.nsg13_hv_pmos[gm]*1e6
let gds1 = @n.xa1.xp1.nsg13_hv_pmos[gds]*1e6
let gdsn1 = @n.xa1.xn1.nsg13_hv_nmos[gds]*1e6
let gmn1 = @n.xa1.xn1.nsg13_hv_nmos[gm]*1e6
echo "DEV1 pseudo-resistor mohm = $&rpr, xp1 gm_us=$&gm1 gds_us=$&gds1, xn1 gm_us=$&gmn1 gds_us=$&gdsn1, gr=$&v(xa1.gr) vbn=$&v(xa1.vbn)"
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
let d_gr = mag(v(vdd1) - v(xa1.gr))
meas ac m_gr find d_gr at=251e3
meas ac m_vbn find vm(xa1.vbn) at=251e3
meas ac m_vbp10 find d_vbp at=10e3
meas ac m_pc10 find d_pc at=10e3
echo "MORE1 at 251k gr=$&m_gr vbn=$&m_vbn, at 10k vbp=$&m_vbp10 pc=$&m_pc10"
meas ac m_nc find vm(xa1.nc) at=251e3
meas ac m_vcg find vm(xa1.vcg) at=251e3
meas ac m_x find vm(xa1.x) at=251e3
echo "NODES1 at 251k, vdd minus: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, ripple: nc=$&m_nc vcg=$&m_vcg x=$&m_x"
noise v(out1_1) vser1 dec 10 100 10meg
echo "noise plot $curplot"
setplot previous
echo "spectrum plot $curplot"
let nv = inoise_spectrum*1e9
let n1k = nv[10]
let n10k = nv[20]
let n100k = nv[30]
let n1m = nv[40]
let f100k = frequency[30]
echo "NOISE1 nv_per_rthz n1k=$&n1k n10k=$&n10k n100k=$&n100k n1m=$&n1m at f=$&f100k"
end
alter vsup1 dc = 0
alter ileak1 dc = 0
alter iib1 dc = 0
destroy all
* e3 e1 with 100 fF more on ib
alter vsup2 dc = $&vnom
alter ileak2 dc = 1n
alter iib2 dc = 10u
let ok = 0
op
let ok = abs(v(out1_2) - 1.95) lt 0.4 and abs(v(det2) - 0.62) lt 0.4
let idd = -i(vsup2)*1e6
echo "OP2 ok=$&ok idd_ua=$&idd out1=$&v(out1_2) in=$&v(det2) x=$&v(xa2.x) nc=$&v(xa2.nc) vcg=$&v(xa2.vcg) pc=$&v(xa2.pc) vbp=$&v(xa2.vbp) ib=$&v(ib_s1) vbpc=$&v(xa2.vbpc) vbl=$&v(xa2.vbl)"
if ok
let gds = @n.xa2.xrf.nsg13_hv_pmos[gds]
let rpr = 1e-6/gds
let gm1 = @n.xa2.xp1.nsg13_hv_pmos[gm]*1e6
let gds1 = @n.xa2.xp1.nsg13_hv_pmos[gds]*1e6
let gdsn1 = @n.xa2.xn1.nsg13_hv_nmos[gds]*1e6
let gmn1 = @n.xa2.xn1.nsg13_hv_nmos[gm]*1e6
echo "DEV2 pseudo-resistor mohm = $&rpr, xp1 gm_us=$&gm1 gds_us=$&gds1, xn1 gm_us=$&gmn1 gds_us=$&gdsn1, gr=$&v(xa2.gr) vbn=$&v(xa2.vbn)"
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
let d_gr = mag(v(vdd2) - v(xa2.gr))
meas ac m_gr find d_gr at=251e3
meas ac m_vbn find vm(xa2.vbn) at=251e3
meas ac m_vbp10 find d_vbp at=10e3
meas ac m_pc10 find d_pc at=10e3
echo "MORE2 at 251k gr=$&m_gr vbn=$&m_vbn, at 10k vbp=$&m_vbp10 pc=$&m_pc10"
meas ac m_nc find vm(xa2.nc) at=251e3
meas ac m_vcg find vm(xa2.vcg) at=251e3
meas ac m_x find vm(xa2.x) at=251e3
echo "NODES2 at 251k, vdd minus: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, ripple: nc=$&m_nc vcg=$&m_vcg x=$&m_x"
noise v(out1_2) vser2 dec 10 100 10meg
echo "noise plot $curplot"
setplot previous
echo "spectrum plot $curplot"
let nv = inoise_spectrum*1e9
let n1k = nv[10]
let n10k = nv[20]
let n100k = nv[30]
let n1m = nv[40]
let f100k = frequency[30]
echo "NOISE2 nv_per_rthz n1k=$&n1k n10k=$&n10k n100k=$&n100k n1m=$&n1m at f=$&f100k"
end
alter vsup2 dc = 0
alter ileak2 dc = 0
alter iib2 dc = 0
destroy all
* e4 e2 with 100 fF more on ib
alter vsup3 dc = $&vnom
alter ileak3 dc = 1n
alter iib3 dc = 10u
let ok = 0
op
let ok = abs(v(out1_3) - 1.95) lt 0.4 and abs(v(det3) - 0.62) lt 0.4
let idd = -i(vsup3)*1e6
echo "OP3 ok=$&ok idd_ua=$&idd out1=$&v(out1_3) in=$&v(det3) x=$&v(xa3.x) nc=$&v(xa3.nc) vcg=$&v(xa3.vcg) pc=$&v(xa3.pc) vbp=$&v(xa3.vbp) ib=$&v(ib_s2) vbpc=$&v(xa3.vbpc) vbl=$&v(xa3.vbl)"
if ok
let gds = @n.xa3.xrf.nsg13_hv_pmos[gds]
let rpr = 1e-6/gds
let gm1 = @n.xa3.xp1.nsg13_hv_pmos[gm]*1e6
let gds1 = @n.xa3.xp1.nsg13_hv_pmos[gds]*1e6
let gdsn1 = @n.xa3.xn1.nsg13_hv_nmos[gds]*1e6
let gmn1 = @n.xa3.xn1.nsg13_hv_nmos[gm]*1e6
echo "DEV3 pseudo-resistor mohm = $&rpr, xp1 gm_us=$&gm1 gds_us=$&gds1, xn1 gm_us=$&gmn1 gds_us=$&gdsn1, gr=$&v(xa3.gr) vbn=$&v(xa3.vbn)"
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
let d_gr = mag(v(vdd3) - v(xa3.gr))
meas ac m_gr find d_gr at=251e3
meas ac m_vbn find vm(xa3.vbn) at=251e3
meas ac m_vbp10 find d_vbp at=10e3
meas ac m_pc10 find d_pc at=10e3
echo "MORE3 at 251k gr=$&m_gr vbn=$&m_vbn, at 10k vbp=$&m_vbp10 pc=$&m_pc10"
meas ac m_nc find vm(xa3.nc) at=251e3
meas ac m_vcg find vm(xa3.vcg) at=251e3
meas ac m_x find vm(xa3.x) at=251e3
echo "NODES3 at 251k, vdd minus: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, ripple: nc=$&m_nc vcg=$&m_vcg x=$&m_x"
noise v(out1_3) vser3 dec 10 100 10meg
echo "noise plot $curplot"
setplot previous
echo "spectrum plot $curplot"
let nv = inoise_spectrum*1e9
let n1k = nv[10]
let n10k = nv[20]
let n100k = nv[30]
let n1m = nv[40]
let f100k = frequency[30]
echo "NOISE3 nv_per_rthz n1k=$&n1k n10k=$&n10k n100k=$&n100k n1m=$&n1m at f=$&f100k"
end
alter vsup3 dc = 0
alter ileak3 dc = 0
alter iib3 dc = 0
destroy all
* e5 e1 with ideal gr
alter vsup4 dc = $&vnom
alter ileak4 dc = 1n
alter iib4 dc = 10u
let ok = 0
op
let ok = abs(v(out1_4) - 1.95) lt 0.4 and abs(v(det4) - 0.62) lt 0.4
let idd = -i(vsup4)*1e6
echo "OP4 ok=$&ok idd_ua=$&idd out1=$&v(out1_4) in=$&v(det4) x=$&v(xa4.x) nc=$&v(xa4.nc) vcg=$&v(xa4.vcg) pc=$&v(xa4.pc) vbp=$&v(xa4.vbp) ib=$&v(ib_s3) vbpc=$&v(xa4.vbpc) vbl=$&v(xa4.vbl)"
if ok
let gds = @n.xa4.xrf.nsg13_hv_pmos[gds]
let rpr = 1e-6/gds
let gm1 = @n.xa4.xp1.nsg13_hv_pmos[gm]*1e6
let gds1 = @n.xa4.xp1.nsg13_hv_pmos[gds]*1e6
let gdsn1 = @n.xa4.xn1.nsg13_hv_nmos[gds]*1e6
let gmn1 = @n.xa4.xn1.nsg13_hv_nmos[gm]*1e6
echo "DEV4 pseudo-resistor mohm = $&rpr, xp1 gm_us=$&gm1 gds_us=$&gds1, xn1 gm_us=$&gmn1 gds_us=$&gdsn1, gr=$&v(xa4.gr) vbn=$&v(xa4.vbn)"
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
let d_gr = mag(v(vdd4) - v(xa4.gr))
meas ac m_gr find d_gr at=251e3
meas ac m_vbn find vm(xa4.vbn) at=251e3
meas ac m_vbp10 find d_vbp at=10e3
meas ac m_pc10 find d_pc at=10e3
echo "MORE4 at 251k gr=$&m_gr vbn=$&m_vbn, at 10k vbp=$&m_vbp10 pc=$&m_pc10"
meas ac m_nc find vm(xa4.nc) at=251e3
meas ac m_vcg find vm(xa4.vcg) at=251e3
meas ac m_x find vm(xa4.x) at=251e3
echo "NODES4 at 251k, vdd minus: vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib, ripple: nc=$&m_nc vcg=$&m_vcg x=$&m_x"
noise v(out1_4) vser4 dec 10 100 10meg
echo "noise plot $curplot"
setplot previous
echo "spectrum plot $curplot"
let nv = inoise_spectrum*1e9
let n1k = nv[10]
let n10k = nv[20]
let n100k = nv[30]
let n1m = nv[40]
let f100k = frequency[30]
echo "NOISE4 nv_per_rthz n1k=$&n1k n10k=$&n10k n100k=$&n100k n1m=$&n1m at f=$&f100k"
end
alter vsup4 dc = 0
alter ileak4 dc = 0
alter iib4 dc = 0
destroy all
.endc
.end
