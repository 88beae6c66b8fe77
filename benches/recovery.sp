recovery: leakage beyond the range for 4 ms, then back to 1 nA, mid codes
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp
.include benches/seeds_corners.sp

* LEAKAGE BURST
* 99 nA more from IN between 0.2 and 4.2 ms. OUT is pinned high within microseconds
* and the start-up boost takes the integrator to its low end within 3 ms at every corner,
* so at the return the V-to-I sources far too much and OUT sits on its floor.
vtest tsrc 0 1.5
iburst in 0 pwl(0 0 0.2m 0 0.21m 99n 4.2m 99n 4.21m 0)

* The window ends 21 ms after the return, just past the row's 20 ms, so a run that
* has not settled by then fails with its window's length as the figure.
* At slow_cold the return kicks VG1 by 0.7 V within 4 us as the preamp comes off its rail;
* reltol=1e-5 keeps the step through the inner nodes of the bias's long tracking units,
* where 1e-4 ends the run with 'timestep too small'.
.option method=gear reltol=1e-5
.control
set wr_singlescale
set wr_vecnames
save out xdut.xservo.vint
tran 1u 25.3m 0 10u
wrdata recovery.dat v(out) v(xdut.xservo.vint)
quit 0
.endc
.end
