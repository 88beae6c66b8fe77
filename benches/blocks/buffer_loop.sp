buffer loop gain, vdd rejection, range and step response into 2 pF

.include cells/buffer.sp
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd} ac 0
Ib ib 0 10u
Vinp inp 0 dc 0.3 ac 0 pwl(0 0.3 1u 0.3 1.001u 1.5 3u 1.5 3.001u 0.3)
xamp inp inn out ib vdd 0 buffer_amp
Cload out 0 2.2p   ; 2 pF load plus 0.2 pF wire load estimate

* LOOP PROBE
Vi inn out dc 0 ac 0
Ii 0 inn dc 0 ac 0

.control
set num_threads=1

* OPERATING POINT
op
let ivdd = -i(vdd)*1e6
let vout_op = v(out)
let offset_mv = (v(out)-v(inp))*1000
echo "i_vdd_ua = $&ivdd"
echo "out_op_v = $&vout_op"
echo "offset_mv = $&offset_mv"

* LOOP GAIN AT 0.3 V
alter @vi[acmag]=1
ac dec 40 1k 2g
let tv = -v(out)/v(inn)
alter @vi[acmag]=0
alter @ii[acmag]=1
ac dec 40 1k 2g
let ti = i(vi)/(1-i(vi))
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_lo when tdb=0
meas ac ph_lo find tph when tdb=0
meas ac dc_gain_db find tdb at=1k
let ugf_lo_mhz = ugf_lo/1e6
let pm_lo = 180+ph_lo
echo "ugf_lo_mhz = $&ugf_lo_mhz"
echo "pm_lo_deg = $&pm_lo"
echo "gain_1khz_db = $&dc_gain_db"

* LOOP GAIN AT 1.5 V
alter @vinp[dc]=1.5
alter @ii[acmag]=0
alter @vi[acmag]=1
ac dec 40 1k 2g
let tv = -v(out)/v(inn)
alter @vi[acmag]=0
alter @ii[acmag]=1
ac dec 40 1k 2g
let ti = i(vi)/(1-i(vi))
let t = (ac3.tv*ti-1)/(ac3.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hi when tdb=0
meas ac ph_hi find tph when tdb=0
let ugf_hi_mhz = ugf_hi/1e6
let pm_hi = 180+ph_hi
echo "ugf_hi_mhz = $&ugf_hi_mhz"
echo "pm_hi_deg = $&pm_hi"

* VDD REJECTION AT 0.3 V
alter @vinp[dc]=0.3
alter @ii[acmag]=0
alter @vdd[acmag]=1
ac dec 20 1 2meg
let psr = -db(v(out))
meas ac psrr_1khz_db find psr at=1k
meas ac psrr_100khz_db find psr at=100k
meas ac psrr_1mhz_db find psr at=1meg
meas ac psrr_min_db min psr from=1 to=1meg

* CLOSED-LOOP DELAY
alter @vdd[acmag]=0
alter @vinp[acmag]=1
ac dec 40 10k 2g
let gph = cph(v(out))
let gd = -deriv(gph)/(2*pi)
let gdb = db(v(out))
meas ac gd_100k find gd at=100k
meas ac gd_1m find gd at=1meg
meas ac bw_cl when gdb=-3
let delay_ns = gd_100k*1e9
let bw_cl_mhz = bw_cl/1e6
echo "delay_ns = $&delay_ns"
echo "bw_cl_mhz = $&bw_cl_mhz"

* INPUT RANGE
* The top of the range is where the tail current has lost 10 %, since the loop still follows at DC beyond it.
alter @vinp[acmag]=0
dc vinp -0.2 3.6 0.005
let aerr = abs(v(out)-v(inp))
meas dc out_floor_v find v(out) at=-0.2
let follows = aerr lt 0.01
let in_low_v = vecmin(v(inp)+10*(1-follows))
let isupply = -i(vdd)
meas dc i_mid find isupply at=0.8
let sagging = (isupply lt (i_mid-4u))*(v(inp) gt 0.8)
let in_high_v = vecmin(v(inp)+10*(1-sagging))
echo "in_low_v = $&in_low_v"
echo "in_high_v = $&in_high_v"

* STEP 0.3 TO 1.5 V
tran 0.2n 5u
meas tran t_a when v(out)=0.42 rise=1
meas tran t_b when v(out)=1.38 rise=1
meas tran t_c when v(out)=0.9 rise=1
meas tran v_top find v(out) at=2.95u
meas tran v_bot find v(out) at=4.95u
meas tran v_peak max v(out) from=1u to=3u
let slew_v_us = 0.96/(t_b-t_a)/1e6
let step_delay_ns = (t_c-1.0005u)*1e9
let overshoot_mv = (v_peak-v_top)*1000
let err = abs(v(out)-v_top)
meas tran t_set when err=0.002 cross=last from=1u to=2.9u
let settle_ns = (t_set-1u)*1e9
meas tran t_d when v(out)=0.42 fall=1
meas tran t_e when v(out)=1.38 fall=1
let slew_fall_v_us = 0.96/(t_d-t_e)/1e6
echo "slew_v_us = $&slew_v_us"
echo "slew_fall_v_us = $&slew_fall_v_us"
echo "step_delay_ns = $&step_delay_ns"
echo "overshoot_mv = $&overshoot_mv"
echo "settle_2mv_ns = $&settle_ns"
.endc
.end
