events: a large charge at IN between two 5 fC pulses, 1 nA of leakage, mid codes
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp
.include benches/seeds_corners.sp

* CHARGES AT IN
* 5 fC at 10 us, the event as a 100 ns current pulse at 40 us, and 5 fC again
* 2.02 ms after the event, so that a return later than 1 ms is still timed.
.param event=150f
vtest tsrc 0 1.5
iprobe in 0 pwl(0 0 10u 0 10.001u 0.5u 10.010u 0.5u 10.011u 0
+ 2060u 0 2060.001u 0.5u 2060.010u 0.5u 2060.011u 0)
ievent in 0 pwl(0 0 40u 0 40.001u {event/100n} 40.1u {event/100n} 40.101u 0)

* A 1 pC event stopped the transient 35 us later at the default tolerance
* (timestep too small at IREF, fast_hot).
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save out
tran 10n 2080u 0 1u
wrdata events.dat v(out)
quit 0
.endc
.end
