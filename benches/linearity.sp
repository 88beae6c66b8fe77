linearity: 0.5 to 12 fC test pulses 20 us apart, 1 nA of leakage unless ileak is set
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp
.include benches/seeds_corners.sp

* TEST STAIRCASE
* Each step goes down by Q / 50 fF and the source never steps back, so no
* pulse of the opposite sign falls inside a measurement window.
vtest tsrc 0 pwl(0 1.5 5u 1.5 5.01u 1.49 25u 1.49 25.01u 1.47 45u 1.47 45.01u 1.43
+ 65u 1.43 65.01u 1.35 85u 1.35 85.01u 1.23 105u 1.23 105.01u 1.07 125u 1.07 125.01u 0.87
+ 145u 0.87 145.01u 0.63)

* With the core extracted, the operating point at 10 nA sometimes came from
* source stepping and was not at rest: the bias filters and OUT moved by several
* mV in the first microseconds. The staircase run checks the rest level before
* its first step, and a run that moves, or rests outside 150 to 550 mV, starts
* again from the levels it went to.
.option method=gear
.control
set wr_singlescale
set wr_vecnames
save out in xdut.vref xdut.vref2 xdut.vg1 xdut.vg2 xdut.xcore.out1 xdut.xcore.in2 xdut.xcore.out2 xdut.sum1 xdut.xservo.vint @ileak[current]
foreach attempt 1 2 3
  destroy all
  tran 5n 160u 0 20n
  meas tran out_start find v(out) at=0
  meas tran out_rest find v(out) at=4.85u
  let drifted = abs(out_rest - out_start) gt 0.5e-3
  let dead = (out_rest lt 0.15) + (out_rest gt 0.55)
  let moved = drifted + dead
  if moved eq 0
    break
  end
  echo linearity: operating point moved, starting again from the levels it moved to
  meas tran at_vref find v(xdut.vref) at=4.85u
  alterparam seed_vref = $&at_vref
  meas tran at_vref2 find v(xdut.vref2) at=4.85u
  alterparam seed_vref2 = $&at_vref2
  meas tran at_vg1 find v(xdut.vg1) at=4.85u
  alterparam seed_vg1 = $&at_vg1
  meas tran at_vg2 find v(xdut.vg2) at=4.85u
  alterparam seed_vg2 = $&at_vg2
  meas tran at_in find v(in) at=4.85u
  alterparam seed_in = $&at_in
  meas tran at_out1 find v(xdut.xcore.out1) at=4.85u
  alterparam seed_out1 = $&at_out1
  meas tran at_in2 find v(xdut.xcore.in2) at=4.85u
  alterparam seed_in2 = $&at_in2
  meas tran at_out2 find v(xdut.xcore.out2) at=4.85u
  alterparam seed_out2 = $&at_out2
  meas tran at_sum1 find v(xdut.sum1) at=4.85u
  alterparam seed_sum1 = $&at_sum1
  meas tran at_vint find v(xdut.xservo.vint) at=4.85u
  alterparam seed_vint = $&at_vint
  reset
end
wrdata linearity.dat v(out) v(xdut.xcore.out1) v(xdut.xcore.out2) @ileak[current]
quit 0
.endc
.end
