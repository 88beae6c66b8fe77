startup: vdd ramped from 0 in 10 us with the bias reference present
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart=0 ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp
.include benches/seeds_corners.sp

* NO UIC
* The seeds serve the operating point at full supply. With uic, ngspice would start
* the transient from the .nodeset levels, at rest instead of from zero, so the
* transient solves its own start at the sources' zero-time values, vdd off.

vtest tsrc 0 1.5

.control
set wr_singlescale
set wr_vecnames
save out
op
wrdata op.dat v(out)
destroy all
option method=gear reltol=1e-5 trtol=1
tran 10u 25m 0 10u
wrdata startup.dat v(out)
quit 0
.endc
.end
