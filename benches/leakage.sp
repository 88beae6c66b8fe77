leakage: 5 fC test pulse at 1, 2, 5 and 10 nA of detector leakage
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp

* TEST STEP
vtest tsrc 0 pwl(0 1.5 2u 1.5 2.01u 1.4)

* With the core extracted, the direct Newton start and the gmin steps often ended
* at 2 to 10 nA in a state that drifts by 5 mV in the first 2 us. Going straight
* to the gmin steps (noopiter) from the levels found at 1 nA converged in most
* runs, and the fixed seeds in the rest, so a run that drifts is run once more
* from the fixed seeds. The post-processing still refuses any run that drifts.
.option method=gear noopiter
.control
set wr_singlescale
set wr_vecnames
save out in xdut.vref xdut.vref2 xdut.vg1 xdut.vg2 xdut.xcore.out1 xdut.xcore.in2 xdut.xcore.out2 xdut.sum1 xdut.xservo.vint
tran 2n 11u 0 10n
wrdata pulse_1n.dat v(out)

* LEVELS AT 1 NA
meas tran at_vref find v(xdut.vref) at=1.9u
set found_vref = $&at_vref
meas tran at_vref2 find v(xdut.vref2) at=1.9u
set found_vref2 = $&at_vref2
meas tran at_vg1 find v(xdut.vg1) at=1.9u
set found_vg1 = $&at_vg1
meas tran at_vg2 find v(xdut.vg2) at=1.9u
set found_vg2 = $&at_vg2
meas tran at_in find v(in) at=1.9u
set found_in = $&at_in
meas tran at_out1 find v(xdut.xcore.out1) at=1.9u
set found_out1 = $&at_out1
meas tran at_in2 find v(xdut.xcore.in2) at=1.9u
set found_in2 = $&at_in2
meas tran at_out2 find v(xdut.xcore.out2) at=1.9u
set found_out2 = $&at_out2
meas tran at_sum1 find v(xdut.sum1) at=1.9u
set found_sum1 = $&at_sum1
meas tran at_vint find v(xdut.xservo.vint) at=1.9u
set found_vint = $&at_vint
destroy all

foreach current 2n 5n 10n
  alterparam ileak = $current
  alterparam seed_vref = $found_vref
  alterparam seed_vref2 = $found_vref2
  alterparam seed_vg1 = $found_vg1
  alterparam seed_vg2 = $found_vg2
  alterparam seed_in = $found_in
  alterparam seed_out1 = $found_out1
  alterparam seed_in2 = $found_in2
  alterparam seed_out2 = $found_out2
  alterparam seed_sum1 = $found_sum1
  alterparam seed_vint = $found_vint
  reset
  tran 2n 11u 0 10n
  meas tran out_start find v(out) at=0
  meas tran out_rest find v(out) at=1.9u
  let drift = abs(out_rest - out_start)
  if drift gt 0.5e-3
    echo leakage $current: drifting operating point, run again from the fixed seeds
    alterparam seed_vref = 1.3
    alterparam seed_vref2 = 1.3
    alterparam seed_vg1 = 1.2
    alterparam seed_vg2 = 1.8
    alterparam seed_in = 0.63
    alterparam seed_out1 = 1.95
    alterparam seed_in2 = 1.3
    alterparam seed_out2 = 0.9
    alterparam seed_sum1 = 1.3
    alterparam seed_vint = 1.85
    reset
    tran 2n 11u 0 10n
  end
  wrdata pulse_{$current}.dat v(out)
  destroy all
end
quit 0
.endc
.end
