overload: 60 fC through the test capacitor between two 5 fC pulses, 1 nA of leakage, mid codes
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp

* TEST STEPS
* With pair=1, 5 fC at 5 us, 60 fC (five times full scale) at 40 us and 5 fC
* again 200 us after the overload. With pair=0, the 60 fC step at 40 us alone.
* The source only steps down, so no pulse of the opposite sign falls inside a
* measurement window.
.param pair=1
vtest tsrc 0 pwl(0 1.5 5u 1.5 5.01u {1.5-0.1*pair} 40u {1.5-0.1*pair} 40.01u {0.3-0.1*pair}
+ 240u {0.3-0.1*pair} 240.01u {0.3-0.2*pair})

* With the default tolerance the transient stopped at the overload (timestep
* too small at IREF, tt). It runs through with reltol=1e-4.
.option method=gear reltol=1e-4

* RUNS
* The operating point is checked by a short run first, as in the linearity
* bench, and a run that moves is started again from where it went. The pair run
* and the overload run follow, 246 us each with a 100 ns step limit. The servo
* brings OUT back to within 1 mV over milliseconds (and within 10 mV at
* fast_hot), so a recovery run of 8 ms with a 2 us step limit follows. Its steps
* are too long near a fast return, which the post-processing then reads from the
* overload run.
.control
set wr_singlescale
set wr_vecnames
save out in xdut.vref xdut.vref2 xdut.vg1 xdut.vg2 xdut.xcore.out1 xdut.xcore.in2 xdut.xcore.out2 xdut.sum1 xdut.xservo.vint
foreach attempt 1 2 3
  tran 5n 4.9u 0 20n
  meas tran out_start find v(out) at=0
  meas tran out_rest find v(out) at=4.85u
  let drifted = abs(out_rest - out_start) gt 0.5e-3
  let dead = (out_rest lt 0.15) + (out_rest gt 0.55)
  if drifted + dead gt 0
    echo overload: operating point moved, starting again from the levels it moved to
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
  destroy all
end
save out
tran 5n 246u 0 100n
wrdata pair.dat v(out)
destroy all

alterparam pair=0
reset
tran 5n 246u 0 100n
wrdata overload.dat v(out)
destroy all

tran 50n 8m 0 2u
wrdata recovery.dat v(out)
quit 0
.endc
.end
