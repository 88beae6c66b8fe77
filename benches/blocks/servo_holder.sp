servo_holder: gain of the holder amplifier at rest and the follower's slew, on the servo alone
.include cells/servo.sp
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-14

Vdd vdd 0 {vdd}
Ib ib 0 10u
Vbl vbl 0 0.3
Vsum sum1 0 1.3   ; SUM1 held at VREF, so the integrator stays open
Vout out 0 dc 0.3 pwl(0 0.3 1 0.3)
xdut out vbl sum1 ib vdd 0 servo
.nodeset v(xdut.t)=0.8 v(xdut.d)=1.1

* The rest is the OUT at which F meets FR, where the integrator would hold it, and G_d is
* the fall of A per volt of OUT over 3 mV either side of it, as the model bench reads it.

.control
set num_threads=1

* OPERATING POINT
op
let boost_v = v(xdut.t)-v(xdut.d)
echo "boost_v = $&boost_v"

* GAIN AT REST
dc vout 0 1.6 0.002
let error = v(xdut.fr)-v(xdut.f)
meas dc rest_v when error=0 rise=1
let low = rest_v-0.003
let high = rest_v+0.003
meas dc gate_low find v(xdut.a) at=$&low
meas dc gate_high find v(xdut.a) at=$&high
meas dc gate_rest find v(xdut.a) at=$&rest_v
let holder_gain = (gate_low-gate_high)/(high-low)
let rest_offset_mv = (rest_v-0.3)*1000
echo "rest_offset_mv = $&rest_offset_mv"
echo "gate_rest_v = $&gate_rest"
echo "holder_gain = $&holder_gain"

* FOLLOWER SLEW
* OUT steps 0.5 V above rest for 20 us, so A drops and F falls on its sink alone, then
* returns, so F climbs on its drain source. Printed for reference, not judged.
let step_v = rest_v+0.5
alter @vout[pwl] = [ 0 $&rest_v 5u $&rest_v 5.01u $&step_v 25u $&step_v 25.01u $&rest_v ]
tran 10n 30u
meas tran fall_first find v(xdut.f) at=10u
meas tran fall_last find v(xdut.f) at=24u
meas tran rise_first find v(xdut.f) at=25.51u
meas tran rise_last find v(xdut.f) at=27.51u
let fall_mv_us = (fall_first-fall_last)*1000/14
let rise_mv_us = (rise_last-rise_first)*1000/2
echo "fall_mv_us = $&fall_mv_us"
echo "rise_mv_us = $&rise_mv_us"
.endc
.end
