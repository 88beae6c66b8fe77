stability: loop gain of every feedback loop at the channel's operating point
.include cells/shaper.sp
.include benches/stability_rig.sp

.control
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(out)

alter vp_a1 acmag = 1
ac dec 10 1k 2g
let v1 = v(x_a1)
let i1 = i(vp_a1)
wrdata loop_a1_v.dat v1 i1
alter vp_a1 acmag = 0
alter ip_a1 acmag = 1
ac dec 10 1k 2g
let v2 = v(x_a1)
let i2 = i(vp_a1)
wrdata loop_a1_i.dat v2 i2
alter ip_a1 acmag = 0
destroy all

alter vp_a2 acmag = 1
ac dec 10 1k 2g
let v1 = v(x_a2)
let i1 = i(vp_a2)
wrdata loop_a2_v.dat v1 i1
alter vp_a2 acmag = 0
alter ip_a2 acmag = 1
ac dec 10 1k 2g
let v2 = v(x_a2)
let i2 = i(vp_a2)
wrdata loop_a2_i.dat v2 i2
alter ip_a2 acmag = 0
destroy all

alter vp_s1 acmag = 1
ac dec 10 1k 2g
let v1 = v(x_s1)
let i1 = i(vp_s1)
wrdata loop_s1_v.dat v1 i1
let a = v(x_s1) / (v(vref) - v(sum1))
wrdata loop_s1_a.dat a
alter vp_s1 acmag = 0
alter ip_s1 acmag = 1
ac dec 10 1k 2g
let v2 = v(x_s1)
let i2 = i(vp_s1)
wrdata loop_s1_i.dat v2 i2
alter ip_s1 acmag = 0
destroy all

alter vp_s2 acmag = 1
ac dec 10 1k 2g
let v1 = v(x_s2)
let i1 = i(vp_s2)
wrdata loop_s2_v.dat v1 i1
let a = v(x_s2) / (v(vref) - v(n2))
wrdata loop_s2_a.dat a
alter vp_s2 acmag = 0
alter ip_s2 acmag = 1
ac dec 10 1k 2g
let v2 = v(x_s2)
let i2 = i(vp_s2)
wrdata loop_s2_i.dat v2 i2
alter ip_s2 acmag = 0
destroy all

alter vp_s3 acmag = 1
ac dec 10 1k 2g
let v1 = v(x_s3)
let i1 = i(vp_s3)
wrdata loop_s3_v.dat v1 i1
let a = v(x_s3) / (v(vref) - v(n3))
wrdata loop_s3_a.dat a
alter vp_s3 acmag = 0
alter ip_s3 acmag = 1
ac dec 10 1k 2g
let v2 = v(x_s3)
let i2 = i(vp_s3)
wrdata loop_s3_i.dat v2 i2
alter ip_s3 acmag = 0
destroy all

alter vp_buffer acmag = 1
ac dec 10 1k 2g
let v1 = v(x_buffer)
let i1 = i(vp_buffer)
wrdata loop_buffer_v.dat v1 i1
alter vp_buffer acmag = 0
alter ip_buffer acmag = 1
ac dec 10 1k 2g
let v2 = v(x_buffer)
let i2 = i(vp_buffer)
wrdata loop_buffer_i.dat v2 i2
alter ip_buffer acmag = 0
destroy all

alter vp_servo acmag = 1
ac dec 10 0.1 100k
let v1 = v(x_servo)
let i1 = i(vp_servo)
wrdata loop_servo_v.dat v1 i1
alter vp_servo acmag = 0
alter ip_servo acmag = 1
ac dec 10 0.1 100k
let v2 = v(x_servo)
let i2 = i(vp_servo)
wrdata loop_servo_i.dat v2 i2
alter ip_servo acmag = 0
destroy all
quit 0
.endc
.end
