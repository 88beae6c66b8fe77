* hv device characterization at the bench corner

.option method=gear reltol=1e-4

* DIODE SWEEPS NMOS
Vgn gn 0 0
Vn1 gn dn1 0
xn1 dn1 dn1 0 0 sg13_hv_nmos w=1u l=10u
Vn2 gn dn2 0
xn2 dn2 dn2 0 0 sg13_hv_nmos w=10u l=1u
Vn3 gn dn3 0
xn3 dn3 dn3 0 0 sg13_hv_nmos w=4u l=2u
Vn4 gn dn4 0
xn4a dn4 dn4 n4a 0 sg13_hv_nmos w=1u l=10u
xn4b n4a dn4 n4b 0 sg13_hv_nmos w=1u l=10u
xn4c n4b dn4 n4c 0 sg13_hv_nmos w=1u l=10u
xn4d n4c dn4 n4d 0 sg13_hv_nmos w=1u l=10u
xn4e n4d dn4 n4e 0 sg13_hv_nmos w=1u l=10u
xn4f n4e dn4 n4f 0 sg13_hv_nmos w=1u l=10u
xn4g n4f dn4 n4g 0 sg13_hv_nmos w=1u l=10u
xn4h n4g dn4 n4h 0 sg13_hv_nmos w=1u l=10u
xn4i n4h dn4 n4i 0 sg13_hv_nmos w=1u l=10u
xn4j n4i dn4 0 0 sg13_hv_nmos w=1u l=10u

* DIODE SWEEPS PMOS
Vgp gp 0 0
Vp1 gp dp1 0
xp1 dp1 dp1 0 0 sg13_hv_pmos w=1u l=10u
Vp2 gp dp2 0
xp2 dp2 dp2 0 0 sg13_hv_pmos w=20u l=1u ng=2
Vp3 gp dp3 0
xp3 dp3 dp3 0 0 sg13_hv_pmos w=4u l=2u
Vp4 gp dp4 0
xp4a dp4 dp4 p4a 0 sg13_hv_pmos w=1u l=10u
xp4b p4a dp4 p4b 0 sg13_hv_pmos w=1u l=10u
xp4c p4b dp4 p4c 0 sg13_hv_pmos w=1u l=10u
xp4d p4c dp4 p4d 0 sg13_hv_pmos w=1u l=10u
xp4e p4d dp4 p4e 0 sg13_hv_pmos w=1u l=10u
xp4f p4e dp4 p4f 0 sg13_hv_pmos w=1u l=10u
xp4g p4f dp4 p4g 0 sg13_hv_pmos w=1u l=10u
xp4h p4g dp4 p4h 0 sg13_hv_pmos w=1u l=10u
xp4i p4h dp4 p4i 0 sg13_hv_pmos w=1u l=10u
xp4j p4i dp4 0 0 sg13_hv_pmos w=1u l=10u

* OUTPUT CONDUCTANCE NMOS
Vdn dn 0 1.5
Ibn1 0 gbn1 2n
xbn1 gbn1 gbn1 0 0 sg13_hv_nmos w=1u l=10u
Van1 dn on1 0
xon1 on1 gbn1 0 0 sg13_hv_nmos w=1u l=10u
Ibn3 0 gbn3 10u
xbn3 gbn3 gbn3 0 0 sg13_hv_nmos w=4u l=2u
Van3 dn on3 0
xon3 on3 gbn3 0 0 sg13_hv_nmos w=4u l=2u
Van4 dn on4 0
xon4a on4 gbn1 o4a 0 sg13_hv_nmos w=1u l=10u
xon4b o4a gbn1 o4b 0 sg13_hv_nmos w=1u l=10u
xon4c o4b gbn1 o4c 0 sg13_hv_nmos w=1u l=10u
xon4d o4c gbn1 o4d 0 sg13_hv_nmos w=1u l=10u
xon4e o4d gbn1 0 0 sg13_hv_nmos w=1u l=10u

* OUTPUT CONDUCTANCE PMOS
Vdp dp 0 -1.5
Ibp1 gbp1 0 2n
xbp1 gbp1 gbp1 0 0 sg13_hv_pmos w=1u l=10u
Vap1 dp op1 0
xop1 op1 gbp1 0 0 sg13_hv_pmos w=1u l=10u
Ibp3 gbp3 0 10u
xbp3 gbp3 gbp3 0 0 sg13_hv_pmos w=4u l=2u
Vap3 dp op3 0
xop3 op3 gbp3 0 0 sg13_hv_pmos w=4u l=2u
Vap4 dp op4 0
xop4a op4 gbp1 o4pa 0 sg13_hv_pmos w=1u l=10u
xop4b o4pa gbp1 o4pb 0 sg13_hv_pmos w=1u l=10u
xop4c o4pb gbp1 o4pc 0 sg13_hv_pmos w=1u l=10u
xop4d o4pc gbp1 o4pd 0 sg13_hv_pmos w=1u l=10u
xop4e o4pd gbp1 0 0 sg13_hv_pmos w=1u l=10u

* RESISTOR
Vr r1 0 1
xr r1 0 0 rppd w=1u l=100u b=0

.control
set num_threads=1
op
let rsq = 1/(-i(vr))/100
echo "rppd_ohm_sq = $&rsq"

dc Vgn 0.05 2.5 0.002
let in1 = i(vn1)
let in2 = i(vn2)
let in3 = i(vn3)
let in4 = i(vn4)
let gn1 = deriv(ln(in1))
let gn2 = deriv(ln(in2))
let gn3 = deriv(ln(in3))
let gn4 = deriv(ln(in4))
meas dc n1_vgs_1n find v(gn) when in1=1n
meas dc n1_vgs_10n find v(gn) when in1=10n
meas dc n1_vgs_100n find v(gn) when in1=100n
meas dc n1_vgs_1u find v(gn) when in1=1u
meas dc n1_gmid_1n find gn1 when in1=1n
meas dc n1_gmid_10n find gn1 when in1=10n
meas dc n1_gmid_100n find gn1 when in1=100n
meas dc n1_gmid_1u find gn1 when in1=1u
meas dc n2_vgs_10u find v(gn) when in2=10u
meas dc n2_vgs_70u find v(gn) when in2=70u
meas dc n2_vgs_140u find v(gn) when in2=140u
meas dc n2_gmid_10u find gn2 when in2=10u
meas dc n2_gmid_70u find gn2 when in2=70u
meas dc n2_gmid_140u find gn2 when in2=140u
meas dc n3_vgs_1u find v(gn) when in3=1u
meas dc n3_vgs_10u find v(gn) when in3=10u
meas dc n3_gmid_1u find gn3 when in3=1u
meas dc n3_gmid_10u find gn3 when in3=10u
meas dc n4_vgs_1n find v(gn) when in4=1n
meas dc n4_vgs_10n find v(gn) when in4=10n
meas dc n4_gmid_1n find gn4 when in4=1n
meas dc n4_gmid_10n find gn4 when in4=10n

* The PMOS sweep starts at 0.3 V. Below that the ten-device stack carries about
* 1e-17 A at ss and 0 C, where the solved current dithers through zero and ln fails.
dc Vgp -0.3 -2.5 -0.002
let ip1 = -i(vp1)
let ip2 = -i(vp2)
let ip3 = -i(vp3)
let ip4 = -i(vp4)
let vsg = -v(gp)
let gp1 = -deriv(ln(ip1))
let gp2 = -deriv(ln(ip2))
let gp3 = -deriv(ln(ip3))
let gp4 = -deriv(ln(ip4))
meas dc p1_vsg_1n find vsg when ip1=1n
meas dc p1_vsg_10n find vsg when ip1=10n
meas dc p1_vsg_100n find vsg when ip1=100n
meas dc p1_vsg_1u find vsg when ip1=1u
meas dc p1_gmid_1n find gp1 when ip1=1n
meas dc p1_gmid_10n find gp1 when ip1=10n
meas dc p1_gmid_100n find gp1 when ip1=100n
meas dc p1_gmid_1u find gp1 when ip1=1u
meas dc p2_vsg_20u find vsg when ip2=20u
meas dc p2_vsg_50u find vsg when ip2=50u
meas dc p2_gmid_20u find gp2 when ip2=20u
meas dc p2_gmid_50u find gp2 when ip2=50u
meas dc p3_vsg_1u find vsg when ip3=1u
meas dc p3_vsg_10u find vsg when ip3=10u
meas dc p3_gmid_1u find gp3 when ip3=1u
meas dc p3_gmid_10u find gp3 when ip3=10u
meas dc p4_vsg_1n find vsg when ip4=1n
meas dc p4_vsg_10n find vsg when ip4=10n
meas dc p4_gmid_1n find gp4 when ip4=1n
meas dc p4_gmid_10n find gp4 when ip4=10n

dc Vdn 0.02 3 0.01
let io1 = i(van1)
let io3 = i(van3)
let io4 = i(van4)
let go1 = deriv(io1)
let go3 = deriv(io3)
let go4 = deriv(io4)
meas dc no1_i find io1 at=1.5

meas dc no1_g find go1 at=1.5
meas dc no1_vsat find v(dn) when io1=1.9n
meas dc no3_i find io3 at=2.2
meas dc no3_g find go3 at=2.2
meas dc no3_vsat find v(dn) when io3=9.5u
meas dc no4_i find io4 at=1.5
meas dc no4_g find go4 at=1.5
meas dc no4_vsat find v(dn) when io4=0.38n

dc Vdp -0.02 -3 -0.01
let jo1 = -i(vap1)
let jo3 = -i(vap3)
let jo4 = -i(vap4)
let vsd = -v(dp)
let ho1 = deriv(jo1)/deriv(vsd)
let ho3 = deriv(jo3)/deriv(vsd)
let ho4 = deriv(jo4)/deriv(vsd)
meas dc po1_i find jo1 when vsd=1.5
meas dc po1_g find ho1 when vsd=1.5
meas dc po1_vsat find vsd when jo1=1.9n
meas dc po3_i find jo3 when vsd=1.0
meas dc po3_g find ho3 when vsd=1.0
meas dc po3_vsat find vsd when jo3=9.5u
meas dc po4_i find jo4 when vsd=1.5
meas dc po4_g find ho4 when vsd=1.5
meas dc po4_vsat find vsd when jo4=0.38n
.endc
.end
