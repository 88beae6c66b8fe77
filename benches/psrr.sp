psrr: output-referred supply rejection, DC points and .ac on vdd
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp
.include benches/seeds_corners.sp

vtest tsrc 0 1.5

.control
set wr_singlescale
set wr_vecnames
save out vdd
op
let nominal = v(vdd)
let low = nominal - 0.1
let high = nominal + 0.1
set supply_low = $&low
set supply_high = $&high
set supply_nominal = $&nominal

* DC POINTS
* Each side is swept from the nominal supply, so the operating point moves by
* continuation. A fresh op at 3.1 V fell to the dead state at slow_cold.
dc vsupply $supply_nominal $supply_low -0.025
wrdata op_low.dat v(out)
dc vsupply $supply_nominal $supply_high 0.025
wrdata op_high.dat v(out)
alter vsupply dc = $supply_nominal
alter vsupply acmag = 1
ac dec 20 1 1meg
wrdata psrr.dat v(out)
quit 0
.endc
.end
