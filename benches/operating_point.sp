operating_point: every node of the channel at rest, at 1 nA and mid codes
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp
.include benches/seeds_corners.sp

* The last seeds start the search. From the rough seeds alone, the gmin and source
* steps found no solution at slow_cold once the holder's boost joined the DC loop;
* the first seeds of the holder came from runs with its pull-down cut.

vtest tsrc 0 1.5

.control
save out
op
let rest_out = v(out)
print rest_out
wrnodev nodes.txt
quit 0
.endc
.end
