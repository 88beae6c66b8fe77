opamp loop gain and vdd rejection in the three shaper stages

.include cells/shaper.sp

* SUPPLIES, ONE FOR EACH STAGE
vdd1 vdd1 0 dc {vdd} ac 0
vdd2 vdd2 0 dc {vdd} ac 0
vdd3 vdd3 0 dc {vdd} ac 0

* REFERENCES THROUGH THEIR SOURCE RESISTANCE
vr1 vrs1 0 dc 1.3 ac 0
rr1 vrs1 vref1 10k
vr2 vrs2 0 dc 1.3 ac 0
rr2 vrs2 vref2 10k
vr3 vrs3 0 dc 1.3 ac 0
rr3 vrs3 vref3 10k

* BIAS SINKS
ib1 ib1 0 10u
ib2 ib2 0 10u
ib3 ib3 0 10u

* CORE STAND-IN ON SUM1
csum sum1 0 3p
iin 0 sum1 0.34u
iout sum1 0 0.05u

* CODE 16
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 {vdd}

* STAGE 1 WITH LOOP PROBE
xa1 vref1 sum1 a1 ib1 vdd1 0 opamp
vp1 a1 v1 dc 0 ac 0
ip1 0 v1 dc 0 ac 0
xn1 sum1 v1 0 shaper_net1

* STAGE 2 WITH LOOP PROBE
xa2 vref2 n2 a2 ib2 vdd2 0 opamp
vp2 a2 v2 dc 0 ac 0
ip2 0 v2 dc 0 ac 0
xn2 v1 n2 v2 0 shaper_net2

* STAGE 3 WITH LOOP PROBE
xa3 vref3 n3 a3 ib3 vdd3 0 opamp
vp3 a3 v3 dc 0 ac 0
ip3 0 v3 dc 0 ac 0
xn3 v2 n3 v3 g0 g1 g2 g3 g4 vdd3 0 shaper_net3

* WIRES AND BUFFER INPUT
csum1 sum1 0 50f
cv1 v1 0 30f
cn2 n2 0 20f
cv2 v2 0 30f
cn3 n3 0 20f
cv3 v3 0 30f
cbuf v3 0 0.2p

.control
op
let vin1 = v(vref1) - v(sum1)
let vin2 = v(vref2) - v(n2)
let vin3 = v(vref3) - v(n3)
let op_converged = 0
if abs(vin1) lt 0.005
  if abs(vin2) lt 0.005
    if abs(vin3) lt 0.005
      let op_converged = 1
    end
  end
end
let v1_dc = v(v1)
let v2_dc = v(v2)
let v3_dc = v(v3)
let idd_ua = -(i(vdd1) + i(vdd2) + i(vdd3)) / 3 * 1e6
echo "op_converged = $&op_converged"
echo "v1_dc = $&v1_dc"
echo "v2_dc = $&v2_dc"
echo "v3_dc = $&v3_dc"
echo "opamp_current_ua = $&idd_ua"
let level = v(vdd3)
set codehigh = $&level
let vin1 = vin1 * 1e3
let vin2 = vin2 * 1e3
let vin3 = vin3 * 1e3
echo "s1_input_offset_mv = $&vin1"
echo "s2_input_offset_mv = $&vin2"
echo "s3_input_offset_mv = $&vin3"

* STAGE 1
* Each probe is a voltage source from the opamp output to its network and a current source
* into the network side. With vb and ib from the voltage run and vb2 from the current run,
* the return ratio is T = -1 - vb / (vb^2 - vb2 ib).
* The unity-gain frequency is taken from the gain at 1 MHz, on the one-pole slope. The
* gain read at the pins crosses 0 dB early in stage 1, where the 3 pF on SUM1 and the
* feedthrough of the input pair leave a notch in the differential input near 35 MHz.
alter @vp1[acmag] = 1
ac dec 20 1 1g
let vb = v(v1)
let ib = i(vp1)
let aol = v(a1) / (v(vref1) - v(sum1))
alter @vp1[acmag] = 0
alter @ip1[acmag] = 1
ac dec 20 1 1g
let vb2 = v(v1)
let t = -1 - ac1.vb / (ac1.vb * ac1.vb - vb2 * ac1.ib)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let adb = db(ac1.aol)
meas ac s1_a0_db find adb at=10
meas ac s1_pin_crossing_hz when adb=0
meas ac s1_a_1mhz_db find adb at=1e6
let s1_ugf_hz = 1e6 * 10^(s1_a_1mhz_db / 20)
echo "s1_ugf_hz = $&s1_ugf_hz"
meas ac s1_loop_fc_hz when tdb=0
meas ac s1_loop_phase find tph at=$&s1_loop_fc_hz
let s1_pm_deg = 180 + s1_loop_phase
echo "s1_pm_deg = $&s1_pm_deg"
wrdata loop1.txt adb tdb tph
alter @ip1[acmag] = 0
alter @vdd1[acmag] = 1
ac dec 20 1 1g
let vs = v(v1)
alter @vdd1[acmag] = 0
alter @vr1[acmag] = 1
ac dec 20 1 1g
let ng = v(v1) / v(vref1)
let rej = db(ng / ac3.vs)
meas ac s1_psrr_min_db min rej from=1 to=1e6
meas ac s1_psrr_1mhz_db find rej at=1e6
alter @vr1[acmag] = 0

* STAGE 2
alter @vp2[acmag] = 1
ac dec 20 1 1g
let vb = v(v2)
let ib = i(vp2)
let aol = v(a2) / (v(vref2) - v(n2))
alter @vp2[acmag] = 0
alter @ip2[acmag] = 1
ac dec 20 1 1g
let vb2 = v(v2)
let t = -1 - ac5.vb / (ac5.vb * ac5.vb - vb2 * ac5.ib)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let adb = db(ac5.aol)
meas ac s2_a0_db find adb at=10
meas ac s2_pin_crossing_hz when adb=0
meas ac s2_a_1mhz_db find adb at=1e6
let s2_ugf_hz = 1e6 * 10^(s2_a_1mhz_db / 20)
echo "s2_ugf_hz = $&s2_ugf_hz"
meas ac s2_loop_fc_hz when tdb=0
meas ac s2_loop_phase find tph at=$&s2_loop_fc_hz
let s2_pm_deg = 180 + s2_loop_phase
echo "s2_pm_deg = $&s2_pm_deg"
wrdata loop2.txt adb tdb tph
alter @ip2[acmag] = 0
alter @vdd2[acmag] = 1
ac dec 20 1 1g
let vs = v(v2)
alter @vdd2[acmag] = 0
alter @vr2[acmag] = 1
ac dec 20 1 1g
let ng = v(v2) / v(vref2)
let rej = db(ng / ac7.vs)
meas ac s2_psrr_min_db min rej from=1 to=1e6
meas ac s2_psrr_1mhz_db find rej at=1e6
alter @vr2[acmag] = 0

* STAGE 3
alter @vp3[acmag] = 1
ac dec 20 1 1g
let vb = v(v3)
let ib = i(vp3)
let aol = v(a3) / (v(vref3) - v(n3))
alter @vp3[acmag] = 0
alter @ip3[acmag] = 1
ac dec 20 1 1g
let vb2 = v(v3)
let t = -1 - ac9.vb / (ac9.vb * ac9.vb - vb2 * ac9.ib)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let adb = db(ac9.aol)
meas ac s3_a0_db find adb at=10
meas ac s3_pin_crossing_hz when adb=0
meas ac s3_a_1mhz_db find adb at=1e6
let s3_ugf_hz = 1e6 * 10^(s3_a_1mhz_db / 20)
echo "s3_ugf_hz = $&s3_ugf_hz"
meas ac s3_loop_fc_hz when tdb=0
meas ac s3_loop_phase find tph at=$&s3_loop_fc_hz
let s3_pm_deg = 180 + s3_loop_phase
echo "s3_pm_deg = $&s3_pm_deg"
wrdata loop3.txt adb tdb tph
alter @ip3[acmag] = 0
alter @vdd3[acmag] = 1
ac dec 20 1 1g
let vs = v(v3)
alter @vdd3[acmag] = 0
alter @vr3[acmag] = 1
ac dec 20 1 1g
let ng = v(v3) / v(vref3)
let rej = db(ng / ac11.vs)
meas ac s3_psrr_min_db min rej from=1 to=1e6
meas ac s3_psrr_1mhz_db find rej at=1e6
wrdata psrr3.txt rej
alter @vr3[acmag] = 0

* THIRD STAGE AT CODE 31
alter @vg0[dc] = $codehigh
alter @vg1[dc] = $codehigh
alter @vg2[dc] = $codehigh
alter @vg3[dc] = $codehigh
alter @vdd3[acmag] = 1
ac dec 20 1 1g
let vs = v(v3)
alter @vdd3[acmag] = 0
alter @vr3[acmag] = 1
ac dec 20 1 1g
let ng = v(v3) / v(vref3)
let rej = db(ng / ac13.vs)
meas ac s3_code31_psrr_min_db min rej from=1 to=1e6
meas ac s3_code31_psrr_100khz_db find rej at=1e5
meas ac s3_code31_psrr_1mhz_db find rej at=1e6
wrdata psrr3_code31.txt rej

* OUTPUT RANGE OF STAGE 1, INPUT ERROR AT 0.15 V AND AT VDD - 0.3 V
dc iin -7u 3.5u 0.02u
let error = (v(vref1) - v(sum1)) * 1e3
let top = $codehigh - 0.3
meas dc s1_error_at_0v15_mv find error when v(v1)=0.15
meas dc s1_error_at_top_mv find error when v(v1)=$&top

* INPUT COMMON MODE OF STAGE 2 OVER 1.15 TO 1.45 V
dc vr2 1.15 1.45 0.01
let error = abs(v(vref2) - v(n2)) * 1e3
let s2_cm_error_max_mv = vecmax(error)
echo "s2_cm_error_max_mv = $&s2_cm_error_max_mv"
.endc
.end
