linearity: 0.5 to 12 fC test pulses 20 us apart, 1 nA of leakage unless ileak is set
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp

* TEST STAIRCASE
* Each step goes down by Q / 50 fF and the source never steps back, so no
* pulse of the opposite sign falls inside a measurement window.
vtest tsrc 0 pwl(0 1.5 5u 1.5 5.01u 1.49 25u 1.49 25.01u 1.47 45u 1.47 45.01u 1.43
+ 65u 1.43 65.01u 1.35 85u 1.35 85.01u 1.23 105u 1.23 105.01u 1.07 125u 1.07 125.01u 0.87
+ 145u 0.87 145.01u 0.63)

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save out xdut.xcore.out1 xdut.xcore.out2 @ileak[current]
tran 5n 160u 0 20n
wrdata linearity.dat v(out) v(xdut.xcore.out1) v(xdut.xcore.out2) @ileak[current]
quit 0
.endc
.end
