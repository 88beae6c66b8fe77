startup: vdd ramped from 0 in 10 us with the bias reference present
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart=0 ileak=1n gcode=16 bcode=16
.include benches/fixture.sp

* NO SEEDS
* With uic, ngspice starts the transient from the .nodeset levels, so a seeded
* start-up would begin at rest instead of from zero.

vtest tsrc 0 1.5

.control
set wr_singlescale
set wr_vecnames
save out
op
wrdata op.dat v(out)
destroy all
option method=gear reltol=1e-5 trtol=1
tran 10u 25m 0 10u uic
wrdata startup.dat v(out)
quit 0
.endc
.end
