baseline DAC output at every code

.option method=gear reltol=1e-4

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Ib ib 0 dc 10u pwl(0 0 10u 0 30u 10u)
Cib ib 0 1p   ; drain capacitance of the bias block's sink
Vcode code 0 0
* The swept node holds code + 0.5, and each bit pin takes its binary digit at the level of vdd.
Bb0 b0 0 V = v(vdd)*(floor(v(code)) - 2*floor(v(code)/2))
Bb1 b1 0 V = v(vdd)*(floor(v(code)/2) - 2*floor(v(code)/4))
Bb2 b2 0 V = v(vdd)*(floor(v(code)/4) - 2*floor(v(code)/8))
Bb3 b3 0 V = v(vdd)*(floor(v(code)/8) - 2*floor(v(code)/16))
Bb4 b4 0 V = v(vdd)*(floor(v(code)/16) - 2*floor(v(code)/32))
xdac vbl b0 b1 b2 b3 b4 ib vdd 0 baseline_dac

.control
set num_threads=1
dc vcode 0.5 31.5 1
let vbl_mv = v(vbl)*1000
let vbl_code0_mv = vbl_mv[0]
let vbl_code15_mv = vbl_mv[15]
let vbl_code16_mv = vbl_mv[16]
let vbl_code17_mv = vbl_mv[17]
let vbl_code31_mv = vbl_mv[31]
let steps = vbl_mv[1,31]-vbl_mv[0,30]
let step_error_mv = vecmax(abs(steps-5))
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let supply_ua = -i(vdd)[16]*1e6
echo "vbl_code0_mv = $&vbl_code0_mv"
echo "vbl_code15_mv = $&vbl_code15_mv"
echo "vbl_code16_mv = $&vbl_code16_mv"
echo "vbl_code17_mv = $&vbl_code17_mv"
echo "vbl_code31_mv = $&vbl_code31_mv"
echo "step_error_mv = $&step_error_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "supply_ua = $&supply_ua"

let vbl_final = vbl_code16_mv/1000

* START-UP AT CODE 16
* The operating point of a transient takes each source's DC value, so the supplies start from zero only after this.
alter @vcode[dc]=16.5
alter @vdd[dc]=0
alter @ib[dc]=0
tran 1u 2m
let err = abs(v(vbl)-dc1.vbl_final)
meas tran t_set when err=1m cross=last
meas tran vbl_5us find v(vbl) at=5u
meas tran vbl_20us find v(vbl) at=20u
meas tran vbl_100us find v(vbl) at=100u
meas tran vbl_1ms find v(vbl) at=1m
let settle_us = t_set*1e6
echo "settle_us = $&settle_us"
.endc
.end
