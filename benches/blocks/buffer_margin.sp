buffer_margin: loop phase margin of the buffer cell as a follower into 2.2 pF
.include cells/buffer.sp
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Ib ib 0 10u
Vinp inp 0 dc 0.3 ac 1
xdut inp out ib vdd 0 buffer
Cload out 0 2.2p   ; 2 pF load plus 0.2 pF wire load estimate

* The extracted cell joins the inverting input to out inside one flat netlist, so no probe
* can break the loop. With unity feedback the closed-loop response is H = T/(1+T), and the
* loop gain is taken back as T = H/(1-H). On the schematic this reads 0.4 to 0.5 deg above the
* probed loop of the buffer_loop bench at the three corners, since the two inputs of the pair
* do not see the mirror's pole equally.

.control
set num_threads=1

* OPERATING POINT
op
let offset_mv = (v(out)-v(inp))*1000
echo "offset_mv = $&offset_mv"

* LOOP AT 0.3 V
ac dec 40 1k 2g
let h = v(out)/v(inp)
let t = h/(1-h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_lo when tdb=0
meas ac ph_lo find tph when tdb=0
let ugf_lo_mhz = ugf_lo/1e6
let pm_lo = 180+ph_lo
echo "ugf_lo_mhz = $&ugf_lo_mhz"
echo "pm_lo_deg = $&pm_lo"

* LOOP AT 1.5 V
alter @vinp[dc]=1.5
ac dec 40 1k 2g
let h = v(out)/v(inp)
let t = h/(1-h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hi when tdb=0
meas ac ph_hi find tph when tdb=0
let ugf_hi_mhz = ugf_hi/1e6
let pm_hi = 180+ph_hi
echo "ugf_hi_mhz = $&ugf_hi_mhz"
echo "pm_hi_deg = $&pm_hi"

* the smaller of the two, the second sweep being the current plot
let loop_pm = pm_hi
if ac1.pm_lo lt pm_hi
  let loop_pm = ac1.pm_lo
end
echo "loop_pm_deg = $&loop_pm"
.endc
.end
