power: idle supply power, bias reference included
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp
.include benches/seeds_corners.sp

vtest tsrc 0 1.5

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save vdd out i(vsupply)
tran 10n 6u 0 20n
wrdata supply.dat i(vsupply) v(vdd) v(out)
quit 0
.endc
.end
