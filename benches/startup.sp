startup: vdd ramped from 0 in 10 us with the bias reference present
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart=0 ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp
.include benches/seeds_corners.sp

* SEEDS FOR THE OPERATING POINT ONLY
* The seeds steer the op at the full supply, which the post takes as the level the
* start-up must reach; without them the op can land on a false state of the holder.
* The transient is not started with uic, which would begin it from the seeded levels:
* its own op at t = 0 has vdd at 0 V, the seeds are released after the first
* iterations, and the run starts from the unpowered state.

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
