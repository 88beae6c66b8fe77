pulse: 5 fC test pulse at 1 nA, mid codes
.include cells/opamp.sp
.include cells/gain_trim.sp
.include cells/baseline_dac.sp
.include cells/servo.sp
.include cells/buffer.sp
.include cells/bias.sp
.include cells/core.sp
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp
.include benches/seeds_corners.sp

* TEST STEP
vtest tsrc 0 pwl(0 1.5 2u 1.5 2.01u 1.4)

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save out
tran 2n 11u 0 10n
wrdata pulse.dat v(out)
quit 0
.endc
.end
