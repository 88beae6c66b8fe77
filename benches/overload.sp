overload: 60 fC through the test capacitor between two 5 fC pulses, 1 nA of leakage, mid codes
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp
.include benches/seeds_corners.sp

* TEST STEPS
* 5 fC at 5 us, 60 fC (six times full scale) at 40 us and 5 fC again 200 us
* after the overload. The source only steps down, so no pulse of the opposite
* sign falls inside a measurement window.
vtest tsrc 0 pwl(0 1.5 5u 1.5 5.01u 1.4 40u 1.4 40.01u 0.2 240u 0.2 240.01u 0.1)

* With the default tolerance the transient stopped at the overload (timestep
* too small at IREF, tt). It runs through with reltol=1e-4.
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save out
tran 5n 246u 0 100n
wrdata overload.dat v(out)
quit 0
.endc
.end
