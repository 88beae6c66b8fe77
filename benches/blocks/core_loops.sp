Core loop gains by double injection
.include cells/core.sp

.param ileak=1n
.param out1t=1.95 out2t=0.9 vref2v=1.3 cref=5p
.option method=gear reltol=1e-4 itl1=500 rshunt=1e12

* Starting values, the bias nodes taken from vdd. Without them the homotopy steps
* often miss the 1 nA point at the corners.
.nodeset v(in)=0.62 v(out1)=1.95 v(f1)=1.95 v(in2)=1.3 v(out2)=0.9 v(f2)=0.9
.nodeset v(vg1t)=1.21 v(vg1)=1.21 v(vg2t)=1.81 v(vg2)=1.81
.nodeset v(xpre.x)=1.25 v(xpre.nc)=0.64 v(xpre.vcg)=1.57 v(xpre.vbn)=1.06
.nodeset v(xpre.pc)={vdd-1.05} v(ib1)={vdd-1.63} v(xpre.vbp)={vdd-1.63}
.nodeset v(xpre.vbpc)={vdd-1.87} v(xpre.vbl)={vdd-0.92}
.nodeset v(xst2.y1)=0.68 v(xst2.z)=1.72 v(xst2.tail)=2.02 v(xst2.da)=1.05
.nodeset v(xst2.vbn)=0.76 v(ib2)={vdd-1.08}

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
iib1 ib1 0 10u
iib2 ib2 0 10u

* VG1 AND VG2 TRACKING
* A unit copy of M1 at 1 nA sets VG1 = OUT1 target - VSG, and a unit copy of M2 at
* 10 nA sets VG2 = OUT2 target + VGS, as in the bias block.
vo1t o1t 0 {out1t}
xtrack1 o1t vg1t vg1t o1t reset_p
itrack1 vg1t 0 1n
vo2t o2t 0 {out2t}
xtrack2 vg2t o2t vg2t 0 reset_n
itrack2 0 vg2t 10n
evg1 vg1s 0 vg1t 0 1
rvg1 vg1s vg1 10k
evg2 vg2s 0 vg2t 0 1
rvg2 vg2s vg2 10k
vvref2 vref2s 0 {vref2v}
rvref2 vref2s vref2 10k
cvg1 vg1 0 {cref}
cvg2 vg2 0 {cref}
cvref2 vref2 0 {cref}

* DETECTOR, TEST INPUT AND S1 VIRTUAL GROUND
cdet in 0 2p
ileak in 0 {ileak}
vtest test 0 1
vsum1 sum1 0 1.3

* CORE AS COMPOSED IN CELLS/CORE.SP, BROKEN AFTER EACH AMPLIFIER
xct test in cap_cmim w=5.685u l=5.685u
xpre in out1 ib1 vdd 0 preamp
vp1 f1 out1 dc 0 ac 0
ip1 0 f1 dc 0 ac 0
xfb1 f1 in vg1 f1 reset_p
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
xst2 in2 out2 vref2 ib2 vdd 0 stage2
vp2 f2 out2 dc 0 ac 0
ip2 0 f2 dc 0 ac 0
xfb2 in2 f2 vg2 0 reset_n
xrn1 sum1 out2 vg2 0 reset_n
xrn2 sum1 out2 vg2 0 reset_n
xrn3 sum1 out2 vg2 0 reset_n
xrn4 sum1 out2 vg2 0 reset_n
xrn5 sum1 out2 vg2 0 reset_n
cwin in 0 5f
cwout1 out1 0 20f
cwin2 in2 0 10f
cwout2 out2 0 20f
cwsum1 sum1 0 20f

.control
set num_threads=1
op
let ok = abs(v(in2) - v(vref2)) lt 0.02 and v(out1) gt 0.5 and v(out1) lt v(vdd) and v(xpre.vbp) gt 0.5 and v(xpre.vbp) lt v(vdd) and -i(vvdd) gt 1e-4 and -i(vvdd) lt 1e-3
echo "op_converged = $&ok"

* voltage, then current injection at each break
alter @vp1[acmag]=1
ac dec 20 1k 10g
set pv1 = $curplot
alter @vp1[acmag]=0
alter @ip1[acmag]=1
ac dec 20 1k 10g
set pi1 = $curplot
alter @ip1[acmag]=0
alter @vp2[acmag]=1
ac dec 20 1k 10g
set pv2 = $curplot
alter @vp2[acmag]=0
alter @ip2[acmag]=1
ac dec 20 1k 10g
set pi2 = $curplot

* Tian's double injection, combined as T = (Tv Ti - 1)/(Tv + Ti + 2)
setplot $pi1
let tv = -{$pv1}.v(out1)/{$pv1}.v(f1)
let ti = i(vp1)/(1 - i(vp1))
let t1 = (tv*ti - 1)/(tv + ti + 2)
let mag1 = abs(t1)
let ph1 = 180/pi*ph(t1)
meas ac a1_ugf_hz when mag1=1 fall=1
meas ac a1_ph find ph1 when mag1=1 fall=1
let a1_pm_deg = 180 + a1_ph
let a1_gain = 20*log10(abs({$pv1}.v(out1)[0]/{$pv1}.v(in)[0]))
echo "a1_pm_deg = $&a1_pm_deg"
echo "a1_ugf_hz = $&a1_ugf_hz"
echo "a1_gain_db = $&a1_gain"

setplot $pi2
let tv = -{$pv2}.v(out2)/{$pv2}.v(f2)
let ti = i(vp2)/(1 - i(vp2))
let t2 = (tv*ti - 1)/(tv + ti + 2)
let mag2 = abs(t2)
let ph2 = 180/pi*ph(t2)
meas ac a2_ugf_hz when mag2=1 fall=1
meas ac a2_ph find ph2 when mag2=1 fall=1
let a2_pm_deg = 180 + a2_ph
let a2_gain = 20*log10(abs({$pv2}.v(out2)[0]/{$pv2}.v(in2)[0]))
echo "a2_pm_deg = $&a2_pm_deg"
echo "a2_ugf_hz = $&a2_ugf_hz"
echo "a2_gain_db = $&a2_gain"
.endc

.end
