leakage: 5 fC test pulse at 1, 2, 5 and 10 nA of detector leakage
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp

* TEST STEP
vtest tsrc 0 pwl(0 1.5 2u 1.5 2.01u 1.4)

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save out
foreach current 1n 2n 5n 10n
  alterparam ileak = $current
  reset
  tran 2n 11u 0 10n
  wrdata pulse_{$current}.dat v(out)
  destroy all
end
quit 0
.endc
.end
