Core pulse response into a stand-in of S1

.param ileak=1n ileak2=10n
.param out1t=1.95 out2t=0.9 vref2v=1.3 cref=5p vrefs1=1.3
.option method=gear reltol=1e-4 itl1=500 rshunt=1e12

* Starting values, the bias nodes taken from vdd. Without them the homotopy steps
* often miss the 1 nA point at the corners.
.nodeset v(xa.in)=0.62 v(xa.xcore.out1)=1.95 v(xa.xcore.in2)=1.3 v(xa.xcore.out2)=0.9
.nodeset v(xb.in)=0.62 v(xb.xcore.out1)=1.95 v(xb.xcore.in2)=1.3 v(xb.xcore.out2)=0.9
.nodeset v(vg1t)=1.21 v(vg1s)=1.21 v(vg2t)=1.81 v(vg2s)=1.81
.nodeset v(xa.vg1)=1.21 v(xa.vg2)=1.81 v(xb.vg1)=1.21 v(xb.vg2)=1.81
.nodeset v(xa.xcore.xpre.x)=1.25 v(xa.xcore.xpre.nc)=0.64 v(xa.xcore.xpre.vcg)=1.57 v(xa.xcore.xpre.vbn)=1.06
.nodeset v(xb.xcore.xpre.x)=1.25 v(xb.xcore.xpre.nc)=0.64 v(xb.xcore.xpre.vcg)=1.57 v(xb.xcore.xpre.vbn)=1.06
.nodeset v(xa.xcore.xpre.pc)={vdd-1.05} v(xa.ib1)={vdd-1.63} v(xa.xcore.xpre.vbp)={vdd-1.63}
.nodeset v(xb.xcore.xpre.pc)={vdd-1.05} v(xb.ib1)={vdd-1.63} v(xb.xcore.xpre.vbp)={vdd-1.63}
.nodeset v(xa.xcore.xpre.vbpc)={vdd-1.87} v(xa.xcore.xpre.vbl)={vdd-0.92}
.nodeset v(xb.xcore.xpre.vbpc)={vdd-1.87} v(xb.xcore.xpre.vbl)={vdd-0.92}
.nodeset v(xa.xcore.xst2.y1)=0.68 v(xa.xcore.xst2.z)=1.72 v(xa.xcore.xst2.tail)=2.02 v(xa.xcore.xst2.da)=1.05
.nodeset v(xb.xcore.xst2.y1)=0.68 v(xb.xcore.xst2.z)=1.72 v(xb.xcore.xst2.tail)=2.02 v(xb.xcore.xst2.da)=1.05
.nodeset v(xa.xcore.xst2.vbn)=0.76 v(xa.ib2)={vdd-1.08} v(xb.xcore.xst2.vbn)=0.76 v(xb.ib2)={vdd-1.08}

* RIG
* Two rigs run side by side, one stepped and one not, and the pulse is read as their
* difference, so drift left by the operating point drops out. The leakage ramps slowly
* from 1 nA to 10 nA in the same transient, because the 10 nA operating point search
* fails at fast_hot and a fast step rings the reset loop (period near 20 us, set by
* the M1 channel transit time).
.subckt rig tests vg1s vg2s vref2s vdd v1 v3
vmdd vdd vddc 0
iib1 ib1 0 10u
iib2 ib2 0 10u
rvg1 vg1s vg1 10k
rvg2 vg2s vg2 10k
rvref2 vref2s vref2 10k
cvg1 vg1 0 {cref}
cvg2 vg2 0 {cref}
cvref2 vref2 0 {cref}
cdet in 0 2p
ileak in 0 pwl(0 {ileak} 9u {ileak} 49u {ileak2})
rtest tests test 50
xcore in test sum1c vg1 vg2 vref2 ib1 ib2 vddc 0 core
vsum sum1 sum1c 0
isum 0 sum1 pwl(0 {0.29u+50*ileak} 9u {0.29u+50*ileak} 49u {0.29u+50*ileak2})
vs1ref s1ref 0 {vrefs1}
eamp v1 0 s1ref sum1 1e5
rs1 sum1 v1 430k
cs1 sum1 v1 1.08p
e2 v2a 0 v1 0 1
r2 v2a v2 1
c2 v2 0 465n
e3 v3a 0 v2 0 1
r3 v3a v3 1
c3 v3 0 465n
.ends rig

* SUPPLY AND BIAS
vvdd vdd 0 {vdd}
vvref2 vref2s 0 {vref2v}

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
evg2 vg2s 0 vg2t 0 1

* TEST STEPS, 5 FC INTO CT AT 1 NA AND AGAIN AT 10 NA
vtest tests 0 dc 1 ac 1 pwl(0 1 1u 1 1.01u 0.9 75u 0.9 75.01u 0.8)
vtestref testsref 0 1
xa tests vg1s vg2s vref2s vdd v1 v3 rig
xb testsref vg1s vg2s vref2s vdd v1ref v3ref rig

.control
set num_threads=1

* amplifier noise at 1 nA, leakage shot noise excluded, run before the save list narrows
noise v(v3) vtest dec 10 100 1e8
set noiseplot = $curplot

save i(vtest) v(v1) v(v3) v(v1ref) v(v3ref) v(xa.xcore.out1) v(xb.xcore.out1) v(xa.xcore.out2) i(v.xa.vsum) i(v.xb.vsum) v(xa.in) v(xa.xcore.in2) v(xa.vref2) v(xa.sum1) i(v.xa.vmdd) v(xa.vg1) v(xa.vg2) v(xa.xcore.xpre.x) v(xa.xcore.xpre.pc) v(xa.xcore.xpre.nc)

op
tran 1n 82.5u
let dv1 = v(v1) - v(v1ref)
let dv3 = v(v3) - v(v3ref)
let dsum = i(v.xa.vsum) - i(v.xb.vsum)
let dout1 = v(xa.xcore.out1) - v(xb.xcore.out1)
let tw = time*dsum

foreach idx 1 2
  if $idx = 1
    set sfx = ""
    let ts = 1u
    let drift = 2e-4
  else
    set sfx = "_10n"
    let ts = 75u
    let drift = 0.03
  end
  let tb0 = ts - 0.5u
  let tb1 = ts - 0.01u
  let te0 = ts - 0.95u
  let te1 = ts - 0.9u
  let tp1 = ts + 3u
  let to1 = ts + 0.3u

* DC figures come from the stepped rig just before each step, and a drift before the
* step flags an operating point that did not settle. At 10 nA OUT1 may still ring by
* 10 to 20 mV after the ramp, so its drift limit is wider there.
  meas tran out1 avg v(xa.xcore.out1) from=$&tb0 to=$&tb1
  meas tran out1early avg v(xa.xcore.out1) from=$&te0 to=$&te1
  meas tran out2 avg v(xa.xcore.out2) from=$&tb0 to=$&tb1
  meas tran vin avg v(xa.in) from=$&tb0 to=$&tb1
  meas tran vin2 avg v(xa.xcore.in2) from=$&tb0 to=$&tb1
  meas tran vref2n avg v(xa.vref2) from=$&tb0 to=$&tb1
  meas tran vsum1 avg v(xa.sum1) from=$&tb0 to=$&tb1
  meas tran idda avg i(v.xa.vmdd) from=$&tb0 to=$&tb1
  meas tran vg1n avg v(xa.vg1) from=$&tb0 to=$&tb1
  meas tran vg2n avg v(xa.vg2) from=$&tb0 to=$&tb1
  meas tran base1 avg v(v1) from=$&tb0 to=$&tb1
  meas tran v1early avg v(v1) from=$&te0 to=$&te1
  meas tran xnode avg v(xa.xcore.xpre.x) from=$&tb0 to=$&tb1
  meas tran pcnode avg v(xa.xcore.xpre.pc) from=$&tb0 to=$&tb1
  meas tran ncnode avg v(xa.xcore.xpre.nc) from=$&tb0 to=$&tb1
  let idd = idda*1e6
  let ok = abs(vin2 - vref2n) lt 0.02 and abs(vsum1 - 1.3) lt 0.001 and out1 gt 0.5 and out1 lt 3.6 and idda gt 1e-4 and idda lt 1e-3 and abs(out1 - out1early) lt drift and abs(base1 - v1early) lt 2e-4
  echo "op_converged$sfx = $&ok"
  echo "out1_dc$sfx = $&out1"
  echo "out2_dc$sfx = $&out2"
  echo "in_dc$sfx = $&vin"
  echo "in2_dc$sfx = $&vin2"
  echo "idd_ua$sfx = $&idd"
  echo "vg1_node$sfx = $&vg1n"
  echo "vg2_node$sfx = $&vg2n"
  echo "x_dc$sfx = $&xnode"
  echo "pc_dc$sfx = $&pcnode"
  echo "nc_dc$sfx = $&ncnode"

* pulse, read as the difference of the two rigs
  meas tran height max dv1 from=$&ts to=$&tp1
  let vtop = 0.999*height
  meas tran tpk when dv1=$&vtop rise=1 from=$&ts
  let tlate = tpk + 5u
  meas tran vlate find dv1 at=$&tlate
  let residual = vlate/height*100
  meas tran qsum integ dsum from=$&tb1 to=$&tp1
  meas tran qinj integ i(vtest) from=$&tb1 to=$&tp1
  let ratio = qsum/abs(qinj)
  let qinjfc = abs(qinj)*1e15
  meas tran qt integ tw from=$&tb1 to=$&tp1
  let delay = (qt/qsum - ts - 5n)*1e9
  meas tran o1pk max dout1 from=$&ts to=$&to1
  let o1lo = 0.1*o1pk
  let o1hi = 0.9*o1pk
  meas tran t1 when dout1=$&o1lo rise=1 from=$&ts
  meas tran t2 when dout1=$&o1hi rise=1 from=$&ts
  let rise = (t2 - t1)*1e9
  meas tran out2min min v(xa.xcore.out2) from=$&ts to=$&tp1
  let hmv = height*1e3
  let tpkn = (tpk - ts)*1e9
  echo "charge_ratio$sfx = $&ratio"
  echo "q_injected_fc$sfx = $&qinjfc"
  echo "delay_ns$sfx = $&delay"
  echo "v1_base$sfx = $&base1"
  echo "v1_peak_mv$sfx = $&hmv"
  echo "v1_peak_time_ns$sfx = $&tpkn"
  echo "residual_pct$sfx = $&residual"
  echo "out1_rise_ns$sfx = $&rise"
  echo "out2_min$sfx = $&out2min"
  if $idx = 1
    set h1 = $&height
    meas tran v3pk max dv3 from=1u to=5u
    let v3gain = v3pk/(abs(qinj)/1.602e-19)
    set gain3 = $&v3gain
  else
    let change = (height/$h1 - 1)*100
    echo "gain_change_pct = $&change"
  end
end

let enc = {$noiseplot}.onoise_total/$gain3
echo "enc_amp_e = $&enc"
.endc

.end
