.subckt channel vdd vss in test out iref gain0 gain1 gain2 gain3 gain4 base0 base1 base2 base3 base4

* BIAS
xbias iref vref vref2 vg1 vg2 ib_a1 ib_a2 ib_s1 ib_s2 ib_s3 ib_buf ib_servo ib_dac vdd vss bias

* SIGNAL PATH
xcore in test sum1 vg1 vg2 vref2 ib_a1 ib_a2 vdd vss core
xshaper sum1 v3 vref gain0 gain1 gain2 gain3 gain4 ib_s1 ib_s2 ib_s3 vdd vss shaper
xbuffer v3 out ib_buf vdd vss buffer

* BASELINE LOOP
xdac vbl base0 base1 base2 base3 base4 ib_dac vdd vss baseline_dac
xservo out vbl sum1 ib_servo vdd vss servo

* WIRING
cw_vref vref vss 30f      $ wire load estimate, reference spine to S1 to S3 and servo
cw_vbl vbl vss 10f        $ wire load estimate
cw_v3 v3 vss 20f          $ wire load estimate
cw_out out vss 50f        $ wire load estimate, output to the macro pin
.ends channel
