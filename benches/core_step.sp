core_step: A1 and A2 closed-loop step response at 1 nA, mid codes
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
* 0.5 fC with a 1 ns edge, fast against the A1 and A2 loops, so the overshoot
* of OUT1 and OUT2 shows their damping.
* The step comes 200 ns after the start, enough for the 100 ns level before it.
vtest tsrc 0 pwl(0 1.5 0.2u 1.5 0.201u 1.49)

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save out xdut.xcore.out1 xdut.xcore.out2
tran 0.1n 0.8u 0 0.1n
wrdata core_step.dat v(xdut.xcore.out1) v(xdut.xcore.out2) v(out)
quit 0
.endc
.end
