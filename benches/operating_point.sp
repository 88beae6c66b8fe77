operating_point: every node of the channel at rest, at 1 nA and mid codes
.include cells/shaper.sp
.include cells/channel.sp
.param vsup={vdd} vstart={vdd} ileak=1n gcode=16 bcode=16
.include benches/fixture.sp
.include benches/seeds.sp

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
