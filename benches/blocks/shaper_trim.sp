shaper gain trim ladder, gain of stage 3 over the code, supply and temperature

.include cells/shaper.sp

* LADDER AND FEEDBACK RESISTOR AT THEIR OPERATING POINT
vsup vdd 0 {vdd}
vv2 v2 0 1.55
vn3 n3 0 1.3
vv3 v3 0 0.3
xnet v2 n3 v3 g0 g1 g2 g3 g4 vdd 0 shaper_net3

* CODE FROM ONE SWEPT SOURCE
vcode code 0 0
bg0 g0 0 v = v(vdd) * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
bg1 g1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bg2 g2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bg3 g3 0 v = v(vdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bg4 g4 0 v = v(vdd) * floor((v(code) + 0.5) / 16)

.control
* CODE SWEEP AT THE CORNER
dc vcode 0 31 1
let gain = (i(vv2) / 0.25) / (-i(vv3) / 1.0)
let step = (gain[1,31] / gain[0,30] - 1) * 100
let g3_code0 = gain[0]
let g3_code16 = gain[16]
let g3_code31 = gain[31]
let step_min_pct = vecmin(step)
let step_max_pct = vecmax(step)
let step_mean_pct = mean(step)
let monotonic = 0
if step_min_pct gt 0
  let monotonic = 1
end
echo "g3_code0 = $&g3_code0"
echo "g3_code16 = $&g3_code16"
echo "g3_code31 = $&g3_code31"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_mean_pct = $&step_mean_pct"
echo "monotonic = $&monotonic"

* DRIFT FROM 27 C AND 3.3 V OVER 0 TO 70 C AND 3.0 TO 3.6 V
set worst = 0
foreach code 0 8 16 24 31
  alter @vcode[dc] = $code
  dc vsup 3.3 3.3 1 temp 27 27 1
  let reference = (i(vv2) / 0.25) / (-i(vv3) / 1.0)
  set trimmed = $&reference
  dc vsup 3.0 3.6 0.3 temp 0 70 70
  let gain = (i(vv2) / 0.25) / (-i(vv3) / 1.0)
  let drift = vecmax(abs(100 * (gain / $trimmed - 1)))
  echo "code $code drift $&drift"
  if drift gt $worst
    set worst = $&drift
  end
end
echo "condition_drift_pct = $worst"
.endc
.end
