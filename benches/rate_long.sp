rate_long: 10 fC current pulses at IN at 200 kcps for 5 ms, 1 nA of leakage, mid codes
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp
.include benches/seeds_corners.sp

* PULSE TRAIN
* 1 uA for 10 ns drawn from IN is 10 fC, a 1 V pulse at OUT. The first pulse
* comes at 20 us, after the rest level has been read.
.param rate=200k
vtest tsrc 0 1.5
itrain in 0 pulse(0 1u 20u 1n 1n 9n {1/rate})

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save out xdut.xservo.f xdut.xservo.fr
tran 10n 5020u 0 200n
wrdata rate.dat v(out) v(xdut.xservo.f) v(xdut.xservo.fr)
quit 0
.endc
.end
