servo loop with a stand-in chain: loop gain, current, error, noise and start-up

.option method=gear reltol=1e-4 sparse

Vdd vdd 0 dc {vdd} ac 0 pwl(0 0 10u {vdd})
Ib ib 0 dc 10u pwl(0 0 10u 0 20u 10u)
Vbl vblsrc 0 dc 0.3 ac 0
Rbl vblsrc vbl 10k
Vsum sum1 0 1.3
xservo out vbl sum1 ib vdd 0 servo

* CHAIN STAND-IN
* OUT falls 3.44 mV per nA of servo current beyond what the chain needs, after a 1 us pole, within 0.1 to 2.0 V.
Vneed need 0 0.5
Bchain craw 0 V = max(0.1, min(2.0, 0.3 + 3.44e6*(v(need)*1e-6 - i(vsum)) + v(pulse)))

* TEST PULSES
* Two shaped pulses of 1.2 V and 0.6 V peak at 20 ms and 25 ms, each (t/tau)^2/2 exp(-t/tau) with tau = 465 ns,
* written point by point so that the transient steps onto them.
Vpulse pulse 0 pwl(0.0000m 0.00000 20.0000m 0.00000 20.0001m 0.08268 20.0002m 0.26673 
+ 20.0003m 0.48401 20.0004m 0.69397 20.0005m 0.87450 20.0006m 1.01561 20.0007m 1.11487 
+ 20.0008m 1.17439 20.0009m 1.19873 20.0010m 1.19354 20.0011m 1.16474 20.0012m 1.11791 
+ 20.0013m 1.05812 20.0014m 0.98971 20.0015m 0.91630 20.0016m 0.84081 20.0017m 0.76553 
+ 20.0018m 0.69217 20.0019m 0.62198 20.0020m 0.55582 20.0021m 0.49421 20.0022m 0.43745 
+ 20.0023m 0.38560 20.0024m 0.33862 20.0025m 0.29633 20.0026m 0.25849 20.0027m 0.22481 
+ 20.0028m 0.19499 20.0029m 0.16869 20.0030m 0.14560 20.0031m 0.12538 20.0032m 0.10775 
+ 20.0033m 0.09242 20.0034m 0.07912 20.0035m 0.06762 20.0036m 0.05769 20.0037m 0.04915 
+ 20.0038m 0.04181 20.0039m 0.03552 20.0040m 0.03013 20.0041m 0.02553 20.0042m 0.02161 
+ 20.0043m 0.01827 20.0044m 0.01543 20.0045m 0.01301 20.0046m 0.01097 20.0047m 0.00923 
+ 20.0048m 0.00777 20.0049m 0.00653 20.0050m 0.00548 20.0051m 0.00460 20.0052m 0.00386 
+ 20.0053m 0.00323 20.0054m 0.00271 20.0055m 0.00226 20.0056m 0.00189 20.0057m 0.00158 
+ 20.0058m 0.00132 20.0059m 0.00110 20.0060m 0.00092 20.0200m 0.00000 25.0000m 0.00000 
+ 25.0001m 0.04134 25.0002m 0.13337 25.0003m 0.24201 25.0004m 0.34698 25.0005m 0.43725 
+ 25.0006m 0.50781 25.0007m 0.55744 25.0008m 0.58719 25.0009m 0.59936 25.0010m 0.59677 
+ 25.0011m 0.58237 25.0012m 0.55896 25.0013m 0.52906 25.0014m 0.49486 25.0015m 0.45815 
+ 25.0016m 0.42041 25.0017m 0.38276 25.0018m 0.34608 25.0019m 0.31099 25.0020m 0.27791 
+ 25.0021m 0.24711 25.0022m 0.21872 25.0023m 0.19280 25.0024m 0.16931 25.0025m 0.14816 
+ 25.0026m 0.12924 25.0027m 0.11241 25.0028m 0.09750 25.0029m 0.08435 25.0030m 0.07280 
+ 25.0031m 0.06269 25.0032m 0.05387 25.0033m 0.04621 25.0034m 0.03956 25.0035m 0.03381 
+ 25.0036m 0.02885 25.0037m 0.02458 25.0038m 0.02091 25.0039m 0.01776 25.0040m 0.01507 
+ 25.0041m 0.01277 25.0042m 0.01080 25.0043m 0.00913 25.0044m 0.00771 25.0045m 0.00651 
+ 25.0046m 0.00548 25.0047m 0.00462 25.0048m 0.00388 25.0049m 0.00326 25.0050m 0.00274 
+ 25.0051m 0.00230 25.0052m 0.00193 25.0053m 0.00162 25.0054m 0.00135 25.0055m 0.00113 
+ 25.0056m 0.00095 25.0057m 0.00079 25.0058m 0.00066 25.0059m 0.00055 25.0060m 0.00046 
+ 25.0200m 0.00000)
Rchain craw chain 1k
Cchain chain 0 1n

* LOOP PROBE
Vi out chain dc 0 ac 0
Ii 0 out dc 0 ac 0

* CURRENT SENSE
Hsense isense 0 vsum 1

.control
set num_threads=1

* OPERATING POINT
op
let iservo_ua = i(vsum)*1e6
let error_mv = (v(out)-v(vbl))*1000
let supply_ua = -i(vdd)*1e6
let own_ua = supply_ua-10
let vint_v = v(xservo.vint)
let follower_mv = (v(xservo.f)-v(xservo.fr))*1000
echo "iservo_ua = $&iservo_ua"
echo "error_mv = $&error_mv"
echo "supply_ua = $&supply_ua"
echo "own_ua = $&own_ua"
echo "vint_v = $&vint_v"
echo "follower_mv = $&follower_mv"

* LOOP GAIN
alter @vi[acmag]=1
ac dec 20 0.1 1meg
let tv = -v(chain)/v(out)
alter @vi[acmag]=0
alter @ii[acmag]=1
ac dec 20 0.1 1meg
let ti = i(vi)/(1-i(vi))
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac f_cross when tdb=0
meas ac ph_cross find tph when tdb=0
meas ac gain_01hz_db find tdb at=0.1
let pm_deg = 180+ph_cross
echo "f_cross_hz = $&f_cross"
echo "pm_deg = $&pm_deg"

* VDD RIPPLE AT OUT
alter @ii[acmag]=0
alter @vdd[acmag]=1
ac dec 10 10 1meg
let psr = -db(v(out))
meas ac psrr_100hz_db find psr at=100
meas ac psrr_1khz_db find psr at=1k
meas ac psrr_10khz_db find psr at=10k
meas ac psrr_100khz_db find psr at=100k
alter @vdd[acmag]=0

* CURRENT NOISE INTO SUM1
alter @vbl[acmag]=1
noise v(isense) vbl dec 1 1k 100k
setplot previous
let in_1k_pa = onoise_spectrum[0]*1e12
let in_10k_pa = onoise_spectrum[1]*1e12
let in_100k_pa = onoise_spectrum[2]*1e12
let budget_pa = 50*sqrt(2*1.602e-19*1e-9)*1e12
echo "in_1k_pa = $&in_1k_pa"
echo "in_10k_pa = $&in_10k_pa"
echo "in_100k_pa = $&in_100k_pa"
echo "budget_pa = $&budget_pa"

* RANGE OF THE NEEDED CURRENT
dc vneed 0.15 1.2 0.05
let err_mv = (v(out)-v(vbl))*1000
meas dc error_015_mv find err_mv at=0.15
meas dc error_120_mv find err_mv at=1.2
meas dc vint_120 find v(xservo.vint) at=1.2

* START-UP
* The operating point of a transient takes each source's DC value, so the supplies start from zero only after this.
alter @vdd[dc]=0
alter @ib[dc]=0
tran 10u 30m
let aerr = abs(v(out)-v(vbl))
meas tran t_settle when aerr=0.01 cross=last from=0 to=19.9m
meas tran vint_5us find v(xservo.vint) at=5u
meas tran out_10ms find v(out) at=10m
meas tran iservo_1ms find i(vsum) at=1m
let settle_ms = t_settle*1e3
echo "settle_ms = $&settle_ms"

* UNDERSHOOT AFTER A PULSE
* The holder follows a pulse at its slew rate only, so the undershoot is far below
* the linear loop's and no longer scales with the pulse.
meas tran base_a find v(out) at=19.99m
meas tran after_a find v(out) at=20.06m
meas tran base_b find v(out) at=24.99m
meas tran after_b find v(out) at=25.06m
meas tran peak_a max v(out) from=20m to=20.01m
let undershoot_1v2_mv = (base_a-after_a)*1000
let undershoot_0v6_mv = (base_b-after_b)*1000
echo "undershoot_1v2_mv = $&undershoot_1v2_mv"
echo "undershoot_0v6_mv = $&undershoot_0v6_mv"
.endc
.end
