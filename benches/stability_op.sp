stability_op: operating point of the probed loop rig against cells/channel.sp
.include cells/shaper.sp
.include cells/channel.sp
.include benches/stability_rig.sp

* REFERENCE CHANNEL
* The macro itself, on the same supply and code pins, with its own reference,
* detector and load.
xref vdd 0 in_ref test_ref out_ref iref_ref gain0 gain1 gain2 gain3 gain4 base0 base1 base2 base3 base4 channel
iref_ref_src vdd iref_ref 10u
rref_ref_out vdd iref_ref 100meg
cdet_ref in_ref 0 2p
ileak_ref in_ref 0 {ileak}
rtest_ref tsrc test_ref 50
cload_ref out_ref 0 2p
.nodeset v(xref.vref)=1.3 v(xref.vref2)=1.3 v(xref.vg1)=1.2 v(xref.vg2)=1.8 v(xref.vbl)=0.3
.nodeset v(in_ref)=0.63 v(xref.xcore.out1)=1.95 v(xref.xcore.in2)=1.3 v(xref.xcore.out2)=0.9
.nodeset v(xref.sum1)=1.3 v(xref.xshaper.v1)=1.175 v(xref.xshaper.v2)=1.55 v(xref.v3)=0.3 v(out_ref)=0.3
.nodeset v(xref.xservo.vint)=1.85

.control
set wr_singlescale
set wr_vecnames
op
wrdata op_nodes.dat v(out) v(out_ref) v(out1) v(xref.xcore.out1) v(out2) v(xref.xcore.out2) v(sum1) v(xref.sum1) v(v1) v(xref.xshaper.v1) v(v2) v(xref.xshaper.v2) v(v3) v(xref.v3) v(vg1) v(xref.vg1) v(vg2) v(xref.vg2)
quit 0
.endc
.end
