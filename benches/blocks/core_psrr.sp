core_psrr: supply rejection of the channel, vdd of A1 and A2 apart
.include cells/shaper.sp

* CELL LIST
* Never instantiated. It names the leaf cells whose inner subcircuits the probes
* below use, so that the simulator is given them.
.subckt stability_cells n1 n2 n3 n4 n5 n6 n7 n8 n9 n10
xcore n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 core
xbuffer n1 n2 n3 n4 n5 buffer
.ends stability_cells
.param vsup={vdd} ileak=1n
vsupply vdd 0 {vsup}
.param aa2=0 ab=0 ac_=0 as=0 abu=0 ad=0 asv=0 ap=0
vdd_bias vdd_bias vdd 0 ac {ab}
vdd_a1 vdd_a1 vdd 0 ac {ac_}
vdd_a2 vdd_a2 vdd 0 ac {aa2}
vdd_sh vdd_sh vdd 0 ac {as}
vdd_buf vdd_buf vdd 0 ac {abu}
vdd_dac vdd_dac vdd 0 ac {ad}
vdd_servo vdd_servo vdd 0 ac {asv}
vdd_pins vdd_pins vdd 0 ac {ap}
iref_src vdd_bias iref 10u
cdet in 0 2p
ileak in 0 {ileak}
vtest tsrc 0 1.5
rtest tsrc test 50
cload out 0 2p
rg4 vdd_pins gain4 1k
rb4 vdd_pins base4 1k
xbias iref vref vref2 vg1 vg2 ib_a1 ib_a2 ib_s1 ib_s2 ib_s3 ib_buf ib_servo ib_dac vdd_bias 0 bias
xct test in cap_cmim w=5.685u l=5.685u
xpre in out1 ib_a1 vdd_a1 0 preamp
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
xst2 in2 out2 vref2 ib_a2 vdd_a2 0 stage2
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
xshaper sum1 v3 vref 0 0 0 0 gain4 ib_s1 ib_s2 ib_s3 vdd_sh 0 shaper
xbuffer v3 out ib_buf vdd_buf 0 buffer
xdac vbl 0 0 0 0 base4 ib_dac vdd_dac 0 baseline_dac
xservo out vbl sum1 ib_servo vdd_servo 0 servo
.option rshunt=1e13
.nodeset v(vref)=1.3 v(vref2)=1.3 v(vg1)=1.2 v(vg2)=1.8 v(vbl)=0.3 v(in)=0.63 v(out1)=1.95 v(in2)=1.3 v(out2)=0.9
.nodeset v(sum1)=1.3 v(xshaper.v1)=1.175 v(xshaper.v2)=1.55 v(v3)=0.3 v(out)=0.3 v(xservo.vint)=1.85
.control
foreach blk ac_
  alterparam $blk = 1
  reset
  ac dec 10 1k 1meg
  meas ac g250 find vm(out) at=251e3
  meas ac g1m find vm(out) at=1e6
  meas ac g10k find vm(out) at=10e3
  meas ac vg1_250 find vm(out1) at=251e3
  meas ac vref2_250 find vm(in) at=251e3
  meas ac vref_250 find vm(vref) at=251e3
  meas ac m_x find vm(xpre.x) at=251e3
  meas ac m_nc find vm(xpre.nc) at=251e3
  meas ac m_vcg find vm(xpre.vcg) at=251e3
  meas ac m_vbp find vm(xpre.vbp) at=251e3
  meas ac m_vbpc find vm(xpre.vbpc) at=251e3
  meas ac m_pc find vm(xpre.pc) at=251e3
  meas ac m_vbl find vm(xpre.vbl) at=251e3
  meas ac m_ib find vm(ib_a1) at=251e3
  meas ac m_in2 find vm(in2) at=251e3
  meas ac m_out2 find vm(out2) at=251e3
  meas ac m_sum1 find vm(sum1) at=251e3
  echo "NODES x=$&m_x nc=$&m_nc vcg=$&m_vcg vbp=$&m_vbp vbpc=$&m_vbpc pc=$&m_pc vbl=$&m_vbl ib=$&m_ib in2=$&m_in2 out2=$&m_out2 sum1=$&m_sum1"
  echo "BLOCK $blk g10k=$&g10k g250k=$&g250 g1m=$&g1m vg1=$&vg1_250 vref2=$&vref2_250 vref=$&vref_250"
  alterparam $blk = 0
  destroy all
end
.endc
.end
