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

.control
set wr_singlescale
set wr_vecnames
op
wrdata op_nodes.dat v(out) v(out_ref) v(out1) v(xref.xcore.out1) v(out2) v(xref.xcore.out2) v(sum1) v(xref.sum1) v(v1) v(xref.xshaper.v1) v(v2) v(xref.xshaper.v2) v(v3) v(xref.v3) v(vg1) v(xref.vg1) v(vg2) v(xref.vg2)
quit 0
.endc
.end
