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

* TEST STEP
* 0.5 fC with a 1 ns edge, fast against the A1 and A2 loops, so the overshoot
* of OUT1 and OUT2 shows their damping.
vtest tsrc 0 pwl(0 1.5 1u 1.5 1.001u 1.49)

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save out xdut.xcore.out1 xdut.xcore.out2
tran 0.1n 1.6u 0 0.1n
wrdata core_step.dat v(xdut.xcore.out1) v(xdut.xcore.out2) v(out)
quit 0
.endc
.end
