leakage: 5 fC test pulse at 1, 2, 5 and 10 nA of detector leakage
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp
.include benches/seeds_corners.sp

* TEST STEP
vtest tsrc 0 pwl(0 1.5 2u 1.5 2.01u 1.4)

* With the core extracted, operating points that ended in source stepping moved
* by 5 to 8 mV at OUT within the first 2 us, and the fixture's gmin and noopiter
* settings mend most of them. The corner seeds let Newton converge directly. Each
* leakage above 1 nA starts from the levels found at 1 nA. A run that moves by more than 0.5 mV before the test step, or
* rests outside 150 to 550 mV (the dead state that the transient fallback can
* reach), is run again from the levels it went to, then from the fixed seeds,
* then once more from where it went. The post-processing still refuses a run
* that moved or rests outside that range.
.option method=gear
.control
set wr_singlescale
set wr_vecnames
save out in xdut.vref xdut.vref2 xdut.vg1 xdut.vg2 xdut.xcore.out1 xdut.xcore.in2 xdut.xcore.out2 xdut.sum1 xdut.xservo.vint
foreach current 1n 2n 5n 10n
  alterparam ileak = $current
  strcmp first $current 1n
  if $first ne 0
    alterparam seed_vref = $found_vref
    alterparam seed_vref2 = $found_vref2
    alterparam seed_vg1 = $found_vg1
    alterparam seed_vg2 = $found_vg2
    alterparam seed_in = $found_in
    let level = $found_out1 + 0.35*($current - 1n)/9n
    alterparam seed_out1 = $&level
    alterparam seed_in2 = $found_in2
    let level = $found_out2 - 0.2*($current - 1n)/9n
    alterparam seed_out2 = $&level
    alterparam seed_sum1 = $found_sum1
    let level = $found_vint - 0.3*($current - 1n)/9n
    alterparam seed_vint = $&level
  end
  reset
  tran 2n 11u 0 10n
  foreach start moved fixed moved
    meas tran out_start find v(out) at=0
    meas tran out_rest find v(out) at=1.99u
    let drifted = abs(out_rest - out_start) gt 0.5e-3
    let dead = (out_rest lt 0.15) + (out_rest gt 0.55)
    if drifted + dead gt 0
      echo leakage $current: operating point moved, starting again from the $start seeds
      meas tran at_vref find v(xdut.vref) at=1.99u
      set moved_vref = $&at_vref
      meas tran at_vref2 find v(xdut.vref2) at=1.99u
      set moved_vref2 = $&at_vref2
      meas tran at_vg1 find v(xdut.vg1) at=1.99u
      set moved_vg1 = $&at_vg1
      meas tran at_vg2 find v(xdut.vg2) at=1.99u
      set moved_vg2 = $&at_vg2
      meas tran at_in find v(in) at=1.99u
      set moved_in = $&at_in
      meas tran at_out1 find v(xdut.xcore.out1) at=1.99u
      set moved_out1 = $&at_out1
      meas tran at_in2 find v(xdut.xcore.in2) at=1.99u
      set moved_in2 = $&at_in2
      meas tran at_out2 find v(xdut.xcore.out2) at=1.99u
      set moved_out2 = $&at_out2
      meas tran at_sum1 find v(xdut.sum1) at=1.99u
      set moved_sum1 = $&at_sum1
      meas tran at_vint find v(xdut.xservo.vint) at=1.99u
      set moved_vint = $&at_vint
      strcmp moved $start moved
      if $moved ne 0
        alterparam seed_vref = 1.3
        alterparam seed_vref2 = 1.3
        alterparam seed_vg1 = 1.2
        alterparam seed_vg2 = 1.8
        alterparam seed_in = 0.63
        let level = 1.95 + 0.35*($current - 1n)/9n
        alterparam seed_out1 = $&level
        alterparam seed_in2 = 1.3
        let level = 0.9 - 0.2*($current - 1n)/9n
        alterparam seed_out2 = $&level
        alterparam seed_sum1 = 1.3
        let level = 1.85 - 0.3*($current - 1n)/9n
        alterparam seed_vint = $&level
      else
        alterparam seed_vref = $moved_vref
        alterparam seed_vref2 = $moved_vref2
        alterparam seed_vg1 = $moved_vg1
        alterparam seed_vg2 = $moved_vg2
        alterparam seed_in = $moved_in
        alterparam seed_out1 = $moved_out1
        alterparam seed_in2 = $moved_in2
        alterparam seed_out2 = $moved_out2
        alterparam seed_sum1 = $moved_sum1
        alterparam seed_vint = $moved_vint
      end
      reset
      tran 2n 11u 0 10n
    end
  end
  wrdata pulse_{$current}.dat v(out)
  if $first eq 0
    meas tran at_vref find v(xdut.vref) at=1.99u
    set found_vref = $&at_vref
    meas tran at_vref2 find v(xdut.vref2) at=1.99u
    set found_vref2 = $&at_vref2
    meas tran at_vg1 find v(xdut.vg1) at=1.99u
    set found_vg1 = $&at_vg1
    meas tran at_vg2 find v(xdut.vg2) at=1.99u
    set found_vg2 = $&at_vg2
    meas tran at_in find v(in) at=1.99u
    set found_in = $&at_in
    meas tran at_out1 find v(xdut.xcore.out1) at=1.99u
    set found_out1 = $&at_out1
    meas tran at_in2 find v(xdut.xcore.in2) at=1.99u
    set found_in2 = $&at_in2
    meas tran at_out2 find v(xdut.xcore.out2) at=1.99u
    set found_out2 = $&at_out2
    meas tran at_sum1 find v(xdut.sum1) at=1.99u
    set found_sum1 = $&at_sum1
    meas tran at_vint find v(xdut.xservo.vint) at=1.99u
    set found_vint = $&at_vint
  end
  destroy all
end
quit 0
.endc
.end
