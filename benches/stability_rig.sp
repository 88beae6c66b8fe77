.param vsup={vdd} ileak=1n gcode=16 bcode=16

* The channel is composed here from the same blocks as cells/channel.sp,
* cells/core.sp and cells/shaper.sp, with a Tian probe in each loop: a series
* source vp_NAME from the amplifier side x_NAME to the rest of the net, and a
* shunt source ip_NAME into x_NAME. With both at zero AC the circuit is the channel,
* and the stability_op bench holds its operating point to that of cells/channel.sp.

* SUPPLY, REFERENCE, DETECTOR, LOAD
vsupply vdd 0 {vsup}
iref_src vdd iref 10u
rref_out vdd iref 100meg
cdet in 0 2p
ileak in 0 {ileak}
vtest tsrc 0 1.5
rtest tsrc test 50
cload out 0 2p
egain0 g0 0 vdd 0 {floor(gcode/1)-2*floor(gcode/2)}
rgain0 g0 gain0 1k
egain1 g1 0 vdd 0 {floor(gcode/2)-2*floor(gcode/4)}
rgain1 g1 gain1 1k
egain2 g2 0 vdd 0 {floor(gcode/4)-2*floor(gcode/8)}
rgain2 g2 gain2 1k
egain3 g3 0 vdd 0 {floor(gcode/8)-2*floor(gcode/16)}
rgain3 g3 gain3 1k
egain4 g4 0 vdd 0 {floor(gcode/16)-2*floor(gcode/32)}
rgain4 g4 gain4 1k
ebase0 b0 0 vdd 0 {floor(bcode/1)-2*floor(bcode/2)}
rbase0 b0 base0 1k
ebase1 b1 0 vdd 0 {floor(bcode/2)-2*floor(bcode/4)}
rbase1 b1 base1 1k
ebase2 b2 0 vdd 0 {floor(bcode/4)-2*floor(bcode/8)}
rbase2 b2 base2 1k
ebase3 b3 0 vdd 0 {floor(bcode/8)-2*floor(bcode/16)}
rbase3 b3 base3 1k
ebase4 b4 0 vdd 0 {floor(bcode/16)-2*floor(bcode/32)}
rbase4 b4 base4 1k

* BIAS
xbias iref vref vref2 vg1 vg2 ib_a1 ib_a2 ib_s1 ib_s2 ib_s3 ib_buf ib_servo ib_dac vdd 0 bias

* CORE
xct test in cap_cmim w=5.685u l=5.685u
xpre in x_a1 ib_a1 vdd 0 preamp
xfb1 out1 in vg1 out1 reset_p
xrp1 out1 in2 vg1 out1 reset_p
xrp2 out1 in2 vg1 out1 reset_p
xrp3 out1 in2 vg1 out1 reset_p
xrp4 out1 in2 vg1 out1 reset_p
xrp5 out1 in2 vg1 out1 reset_p
xrp6 out1 in2 vg1 out1 reset_p
xrp7 out1 in2 vg1 out1 reset_p
xrp8 out1 in2 vg1 out1 reset_p
xrp9 out1 in2 vg1 out1 reset_p
xrp10 out1 in2 vg1 out1 reset_p
xst2 in2 x_a2 vref2 ib_a2 vdd 0 stage2
xfb2 in2 out2 vg2 0 reset_n
xrn1 sum1 out2 vg2 0 reset_n
xrn2 sum1 out2 vg2 0 reset_n
xrn3 sum1 out2 vg2 0 reset_n
xrn4 sum1 out2 vg2 0 reset_n
xrn5 sum1 out2 vg2 0 reset_n
cwin in 0 5f
cwout1 out1 0 20f
cwin2 in2 0 10f
cwout2 out2 0 20f
cwsum1 sum1 0 20f

* SHAPER
xs1 vref sum1 x_s1 ib_s1 vdd 0 opamp
xn1 sum1 v1 0 shaper_net1
xs2 vref n2 x_s2 ib_s2 vdd 0 opamp
xn2 v1 n2 v2 0 shaper_net2
xs3 vref n3 x_s3 ib_s3 vdd 0 opamp
xn3 v2 n3 v3 gain0 gain1 gain2 gain3 gain4 vdd 0 shaper_net3

* BUFFER
xbuffer v3 out x_buffer ib_buf vdd 0 buffer_amp

* BASELINE LOOP
xdac vbl base0 base1 base2 base3 base4 ib_dac vdd 0 baseline_dac
xservo out vbl x_servo ib_servo vdd 0 servo

* CHANNEL WIRING
cw_vref vref 0 30f
cw_vbl vbl 0 10f
cw_v3 v3 0 20f
cw_out out 0 50f

* OPERATING POINT HINTS
* As in the channel fixture: a 1 Tohm shunt on every node and seeds on the
* nodes that the nA loops set.
.option rshunt=1e12
.nodeset v(vref)=1.3 v(vref2)=1.3 v(vg1)=1.2 v(vg2)=1.8 v(vbl)=0.3
.nodeset v(in)=0.63 v(out1)=1.95 v(in2)=1.3 v(out2)=0.9
.nodeset v(sum1)=1.3 v(v1)=1.175 v(v2)=1.55 v(v3)=0.3 v(out)=0.3
.nodeset v(xservo.vint)=1.85 v(xservo.fd)={vsup-0.05} v(xservo.frd)={vsup-0.05}
.include benches/seeds_rig.sp

* LOOP PROBES
vp_a1 out1 x_a1 dc 0 ac 0
ip_a1 0 x_a1 dc 0 ac 0
vp_a2 out2 x_a2 dc 0 ac 0
ip_a2 0 x_a2 dc 0 ac 0
vp_s1 v1 x_s1 dc 0 ac 0
ip_s1 0 x_s1 dc 0 ac 0
vp_s2 v2 x_s2 dc 0 ac 0
ip_s2 0 x_s2 dc 0 ac 0
vp_s3 v3 x_s3 dc 0 ac 0
ip_s3 0 x_s3 dc 0 ac 0
vp_buffer out x_buffer dc 0 ac 0
ip_buffer 0 x_buffer dc 0 ac 0
vp_servo sum1 x_servo dc 0 ac 0
ip_servo 0 x_servo dc 0 ac 0

