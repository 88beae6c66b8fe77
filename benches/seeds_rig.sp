* OPERATING POINT SEEDS OF THE STABILITY RIG AT EACH CORNER
* Written by make seeds from the operating point of the channel on the core's
* schematic, at 1 nA and mid codes: each node under the rig's name and under the
* reference macro's, at slow_cold and fast_hot. The supply picks the corner.

.if (vdd < 3.15)
.nodeset v(in)=0.703189
.nodeset v(in_ref)=0.703189
.nodeset v(out)=0.330898
.nodeset v(out_ref)=0.330898
.nodeset v(ib_a1)=1.31395
.nodeset v(xref.ib_a1)=1.31395
.nodeset v(ib_a2)=1.86271
.nodeset v(xref.ib_a2)=1.86271
.nodeset v(ib_buf)=2.01915
.nodeset v(xref.ib_buf)=2.01915
.nodeset v(ib_dac)=1.90675
.nodeset v(xref.ib_dac)=1.90675
.nodeset v(ib_s1)=1.91421
.nodeset v(xref.ib_s1)=1.91421
.nodeset v(ib_s2)=1.91421
.nodeset v(xref.ib_s2)=1.91421
.nodeset v(ib_s3)=1.91421
.nodeset v(xref.ib_s3)=1.91421
.nodeset v(ib_servo)=1.68996
.nodeset v(xref.ib_servo)=1.68996
.nodeset v(sum1)=1.41607
.nodeset v(xref.sum1)=1.41607
.nodeset v(v3)=0.33078
.nodeset v(xref.v3)=0.33078
.nodeset v(vbl)=0.328937
.nodeset v(xref.vbl)=0.328937
.nodeset v(vg1)=1.29722
.nodeset v(xref.vg1)=1.29722
.nodeset v(vg2)=1.99083
.nodeset v(xref.vg2)=1.99083
.nodeset v(vref)=1.41628
.nodeset v(xref.vref)=1.41628
.nodeset v(vref2)=1.41654
.nodeset v(xref.vref2)=1.41654
.nodeset v(xbias.gq)=2.29358
.nodeset v(xref.xbias.gq)=2.29358
.nodeset v(xbias.gqa)=2.99251
.nodeset v(xref.xbias.gqa)=2.99251
.nodeset v(xbias.gqb)=2.98226
.nodeset v(xref.xbias.gqb)=2.98226
.nodeset v(xbias.gqc)=2.96537
.nodeset v(xref.xbias.gqc)=2.96537
.nodeset v(xbias.gr)=2.29358
.nodeset v(xref.xbias.gr)=2.29358
.nodeset v(xbias.gra)=2.99251
.nodeset v(xref.xbias.gra)=2.99251
.nodeset v(xbias.grb)=2.98226
.nodeset v(xref.xbias.grb)=2.98226
.nodeset v(xbias.grc)=2.96537
.nodeset v(xref.xbias.grc)=2.96537
.nodeset v(xbias.k1_0)=0.0663181
.nodeset v(xref.xbias.k1_0)=0.0663181
.nodeset v(xbias.k1_1)=0.0483976
.nodeset v(xref.xbias.k1_1)=0.0483976
.nodeset v(xbias.k1_2)=0.0373321
.nodeset v(xref.xbias.k1_2)=0.0373321
.nodeset v(xbias.k1_3)=0.0291153
.nodeset v(xref.xbias.k1_3)=0.0291153
.nodeset v(xbias.k1_4)=0.0224833
.nodeset v(xref.xbias.k1_4)=0.0224833
.nodeset v(xbias.k1_5)=0.016869
.nodeset v(xref.xbias.k1_5)=0.016869
.nodeset v(xbias.k1_6)=0.0119675
.nodeset v(xref.xbias.k1_6)=0.0119675
.nodeset v(xbias.k1_7)=0.00759554
.nodeset v(xref.xbias.k1_7)=0.00759554
.nodeset v(xbias.k1_8)=0.00363374
.nodeset v(xref.xbias.k1_8)=0.00363374
.nodeset v(xbias.ncas)=1.94636
.nodeset v(xref.xbias.ncas)=1.94636
.nodeset v(xbias.ncasm)=0.951139
.nodeset v(xref.xbias.ncasm)=0.951139
.nodeset v(xbias.nm)=0.635379
.nodeset v(xref.xbias.nm)=0.635379
.nodeset v(xbias.np)=2.01472
.nodeset v(xref.xbias.np)=2.01472
.nodeset v(xbias.nq)=2.33032
.nodeset v(xref.xbias.nq)=2.33032
.nodeset v(xbias.rawq)=1.41693
.nodeset v(xref.xbias.rawq)=1.41693
.nodeset v(xbias.rawr)=1.41693
.nodeset v(xref.xbias.rawr)=1.41693
.nodeset v(xbias.sink_a1)=0.924062
.nodeset v(xref.xbias.sink_a1)=0.924062
.nodeset v(xbias.sink_a2)=0.930319
.nodeset v(xref.xbias.sink_a2)=0.930319
.nodeset v(xbias.sink_buf)=0.931758
.nodeset v(xref.xbias.sink_buf)=0.931758
.nodeset v(xbias.sink_dac)=0.930732
.nodeset v(xref.xbias.sink_dac)=0.930732
.nodeset v(xbias.sink_s1)=0.930801
.nodeset v(xref.xbias.sink_s1)=0.930801
.nodeset v(xbias.sink_s2)=0.930801
.nodeset v(xref.xbias.sink_s2)=0.930801
.nodeset v(xbias.sink_s3)=0.930801
.nodeset v(xref.xbias.sink_s3)=0.930801
.nodeset v(xbias.sink_servo)=0.928616
.nodeset v(xref.xbias.sink_servo)=0.928616
.nodeset v(xbias.t1)=2.12456
.nodeset v(xref.xbias.t1)=2.12456
.nodeset v(xbias.t2)=0.981182
.nodeset v(xref.xbias.t2)=0.981182
.nodeset v(xbias.u1a)=2.11083
.nodeset v(xref.xbias.u1a)=2.11083
.nodeset v(xbias.u1b)=2.09354
.nodeset v(xref.xbias.u1b)=2.09354
.nodeset v(xbias.u1c)=2.06836
.nodeset v(xref.xbias.u1c)=2.06836
.nodeset v(xbias.u2a)=1.02031
.nodeset v(xref.xbias.u2a)=1.02031
.nodeset v(xbias.xcg1.1)=1.29722
.nodeset v(xref.xbias.xcg1.1)=1.29722
.nodeset v(xbias.xcg2.1)=1.99083
.nodeset v(xref.xbias.xcg2.1)=1.99083
.nodeset v(xbias.xcq.1)=1.41654
.nodeset v(xref.xbias.xcq.1)=1.41654
.nodeset v(xbias.xcr.1)=1.41628
.nodeset v(xref.xbias.xcr.1)=1.41628
.nodeset v(xbias.xrq.dt)=0
.nodeset v(xref.xbias.xrq.dt)=0
.nodeset v(xbias.xrr.dt)=0
.nodeset v(xref.xbias.xrr.dt)=0
.nodeset v(xbias.xrt1.dt)=0
.nodeset v(xref.xbias.xrt1.dt)=0
.nodeset v(xbias.xrt2.dt)=0
.nodeset v(xref.xbias.xrt2.dt)=0
.nodeset v(xbuffer.d1)=0.868315
.nodeset v(xref.xbuffer.xamp.d1)=0.868315
.nodeset v(xbuffer.d2)=0.876518
.nodeset v(xref.xbuffer.xamp.d2)=0.876518
.nodeset v(xbuffer.tail)=1.21565
.nodeset v(xref.xbuffer.xamp.tail)=1.21565
.nodeset v(xbuffer.xcc.1)=0.876518
.nodeset v(xref.xbuffer.xamp.xcc.1)=0.876518
.nodeset v(xbuffer.xrz.dt)=0
.nodeset v(xref.xbuffer.xamp.xrz.dt)=0
.nodeset v(xbuffer.zc)=0.876518
.nodeset v(xref.xbuffer.xamp.zc)=0.876518
.nodeset v(in2)=1.41574
.nodeset v(xref.xcore.in2)=1.41574
.nodeset v(out1)=2.11856
.nodeset v(xref.xcore.out1)=2.11856
.nodeset v(out2)=0.984105
.nodeset v(xref.xcore.out2)=0.984105
.nodeset v(xct.1)=1.5
.nodeset v(xref.xcore.xct.1)=1.5
.nodeset v(xfb1.n1)=2.10519
.nodeset v(xref.xcore.xfb1.n1)=2.10519
.nodeset v(xfb1.n2)=2.08832
.nodeset v(xref.xcore.xfb1.n2)=2.08832
.nodeset v(xfb1.n3)=2.06365
.nodeset v(xref.xcore.xfb1.n3)=2.06365
.nodeset v(xfb1.xcf.1)=2.11856
.nodeset v(xref.xcore.xfb1.xcf.1)=2.11856
.nodeset v(xfb2.n1)=1.02246
.nodeset v(xref.xcore.xfb2.n1)=1.02246
.nodeset v(xfb2.xcf.1)=1.41574
.nodeset v(xref.xcore.xfb2.xcf.1)=1.41574
.nodeset v(xpre.gr)=0.690238
.nodeset v(xref.xcore.xpre.gr)=0.690238
.nodeset v(xpre.nc)=0.707815
.nodeset v(xref.xcore.xpre.nc)=0.707815
.nodeset v(xpre.pc)=2.0867
.nodeset v(xref.xcore.xpre.pc)=2.0867
.nodeset v(xpre.vbl)=2.00149
.nodeset v(xref.xcore.xpre.vbl)=2.00149
.nodeset v(xpre.vbn)=1.12151
.nodeset v(xref.xcore.xpre.vbn)=1.12151
.nodeset v(xpre.vbp)=1.31393
.nodeset v(xref.xcore.xpre.vbp)=1.31393
.nodeset v(xpre.vbpc)=1.09762
.nodeset v(xref.xcore.xpre.vbpc)=1.09762
.nodeset v(xpre.vcg)=1.71418
.nodeset v(xref.xcore.xpre.vcg)=1.71418
.nodeset v(xpre.x)=1.34613
.nodeset v(xref.xcore.xpre.x)=1.34613
.nodeset v(xpre.xcbl.1)=2.00149
.nodeset v(xref.xcore.xpre.xcbl.1)=2.00149
.nodeset v(xpre.xcbpc.1)=1.09762
.nodeset v(xref.xcore.xpre.xcbpc.1)=1.09762
.nodeset v(xpre.xcc.1)=1.34613
.nodeset v(xref.xcore.xpre.xcc.1)=1.34613
.nodeset v(xpre.xcf.1)=1.31393
.nodeset v(xref.xcore.xpre.xcf.1)=1.31393
.nodeset v(xpre.xcg.1)=1.71418
.nodeset v(xref.xcore.xpre.xcg.1)=1.71418
.nodeset v(xrn1.n1)=1.02246
.nodeset v(xref.xcore.xrn1.n1)=1.02246
.nodeset v(xrn1.xcf.1)=1.41607
.nodeset v(xref.xcore.xrn1.xcf.1)=1.41607
.nodeset v(xrn2.n1)=1.02246
.nodeset v(xref.xcore.xrn2.n1)=1.02246
.nodeset v(xrn2.xcf.1)=1.41607
.nodeset v(xref.xcore.xrn2.xcf.1)=1.41607
.nodeset v(xrn3.n1)=1.02246
.nodeset v(xref.xcore.xrn3.n1)=1.02246
.nodeset v(xrn3.xcf.1)=1.41607
.nodeset v(xref.xcore.xrn3.xcf.1)=1.41607
.nodeset v(xrn4.n1)=1.02246
.nodeset v(xref.xcore.xrn4.n1)=1.02246
.nodeset v(xrn4.xcf.1)=1.41607
.nodeset v(xref.xcore.xrn4.xcf.1)=1.41607
.nodeset v(xrn5.n1)=1.02246
.nodeset v(xref.xcore.xrn5.n1)=1.02246
.nodeset v(xrn5.xcf.1)=1.41607
.nodeset v(xref.xcore.xrn5.xcf.1)=1.41607
.nodeset v(xrp1.n1)=2.10519
.nodeset v(xref.xcore.xrp1.n1)=2.10519
.nodeset v(xrp1.n2)=2.08833
.nodeset v(xref.xcore.xrp1.n2)=2.08833
.nodeset v(xrp1.n3)=2.06367
.nodeset v(xref.xcore.xrp1.n3)=2.06367
.nodeset v(xrp1.xcf.1)=2.11856
.nodeset v(xref.xcore.xrp1.xcf.1)=2.11856
.nodeset v(xrp10.n1)=2.10519
.nodeset v(xref.xcore.xrp10.n1)=2.10519
.nodeset v(xrp10.n2)=2.08833
.nodeset v(xref.xcore.xrp10.n2)=2.08833
.nodeset v(xrp10.n3)=2.06367
.nodeset v(xref.xcore.xrp10.n3)=2.06367
.nodeset v(xrp10.xcf.1)=2.11856
.nodeset v(xref.xcore.xrp10.xcf.1)=2.11856
.nodeset v(xrp2.n1)=2.10519
.nodeset v(xref.xcore.xrp2.n1)=2.10519
.nodeset v(xrp2.n2)=2.08833
.nodeset v(xref.xcore.xrp2.n2)=2.08833
.nodeset v(xrp2.n3)=2.06367
.nodeset v(xref.xcore.xrp2.n3)=2.06367
.nodeset v(xrp2.xcf.1)=2.11856
.nodeset v(xref.xcore.xrp2.xcf.1)=2.11856
.nodeset v(xrp3.n1)=2.10519
.nodeset v(xref.xcore.xrp3.n1)=2.10519
.nodeset v(xrp3.n2)=2.08833
.nodeset v(xref.xcore.xrp3.n2)=2.08833
.nodeset v(xrp3.n3)=2.06367
.nodeset v(xref.xcore.xrp3.n3)=2.06367
.nodeset v(xrp3.xcf.1)=2.11856
.nodeset v(xref.xcore.xrp3.xcf.1)=2.11856
.nodeset v(xrp4.n1)=2.10519
.nodeset v(xref.xcore.xrp4.n1)=2.10519
.nodeset v(xrp4.n2)=2.08833
.nodeset v(xref.xcore.xrp4.n2)=2.08833
.nodeset v(xrp4.n3)=2.06367
.nodeset v(xref.xcore.xrp4.n3)=2.06367
.nodeset v(xrp4.xcf.1)=2.11856
.nodeset v(xref.xcore.xrp4.xcf.1)=2.11856
.nodeset v(xrp5.n1)=2.10519
.nodeset v(xref.xcore.xrp5.n1)=2.10519
.nodeset v(xrp5.n2)=2.08833
.nodeset v(xref.xcore.xrp5.n2)=2.08833
.nodeset v(xrp5.n3)=2.06367
.nodeset v(xref.xcore.xrp5.n3)=2.06367
.nodeset v(xrp5.xcf.1)=2.11856
.nodeset v(xref.xcore.xrp5.xcf.1)=2.11856
.nodeset v(xrp6.n1)=2.10519
.nodeset v(xref.xcore.xrp6.n1)=2.10519
.nodeset v(xrp6.n2)=2.08833
.nodeset v(xref.xcore.xrp6.n2)=2.08833
.nodeset v(xrp6.n3)=2.06367
.nodeset v(xref.xcore.xrp6.n3)=2.06367
.nodeset v(xrp6.xcf.1)=2.11856
.nodeset v(xref.xcore.xrp6.xcf.1)=2.11856
.nodeset v(xrp7.n1)=2.10519
.nodeset v(xref.xcore.xrp7.n1)=2.10519
.nodeset v(xrp7.n2)=2.08833
.nodeset v(xref.xcore.xrp7.n2)=2.08833
.nodeset v(xrp7.n3)=2.06367
.nodeset v(xref.xcore.xrp7.n3)=2.06367
.nodeset v(xrp7.xcf.1)=2.11856
.nodeset v(xref.xcore.xrp7.xcf.1)=2.11856
.nodeset v(xrp8.n1)=2.10519
.nodeset v(xref.xcore.xrp8.n1)=2.10519
.nodeset v(xrp8.n2)=2.08833
.nodeset v(xref.xcore.xrp8.n2)=2.08833
.nodeset v(xrp8.n3)=2.06367
.nodeset v(xref.xcore.xrp8.n3)=2.06367
.nodeset v(xrp8.xcf.1)=2.11856
.nodeset v(xref.xcore.xrp8.xcf.1)=2.11856
.nodeset v(xrp9.n1)=2.10519
.nodeset v(xref.xcore.xrp9.n1)=2.10519
.nodeset v(xrp9.n2)=2.08833
.nodeset v(xref.xcore.xrp9.n2)=2.08833
.nodeset v(xrp9.n3)=2.06367
.nodeset v(xref.xcore.xrp9.n3)=2.06367
.nodeset v(xrp9.xcf.1)=2.11856
.nodeset v(xref.xcore.xrp9.xcf.1)=2.11856
.nodeset v(xst2.da)=1.10768
.nodeset v(xref.xcore.xst2.da)=1.10768
.nodeset v(xst2.tail)=2.22031
.nodeset v(xref.xcore.xst2.tail)=2.22031
.nodeset v(xst2.vbn)=0.821896
.nodeset v(xref.xcore.xst2.vbn)=0.821896
.nodeset v(xst2.xcc.1)=1.88882
.nodeset v(xref.xcore.xst2.xcc.1)=1.88882
.nodeset v(xst2.xrz.dt)=0
.nodeset v(xref.xcore.xst2.xrz.dt)=0
.nodeset v(xst2.y1)=0.746494
.nodeset v(xref.xcore.xst2.y1)=0.746494
.nodeset v(xst2.z)=1.88882
.nodeset v(xref.xcore.xst2.z)=1.88882
.nodeset v(xst2.zc)=1.88882
.nodeset v(xref.xcore.xst2.zc)=1.88882
.nodeset v(xdac.base_0)=2.97359
.nodeset v(xref.xdac.base_0)=2.97359
.nodeset v(xdac.base_1)=2.94312
.nodeset v(xref.xdac.base_1)=2.94312
.nodeset v(xdac.base_2)=2.90607
.nodeset v(xref.xdac.base_2)=2.90607
.nodeset v(xdac.base_3)=2.85547
.nodeset v(xref.xdac.base_3)=2.85547
.nodeset v(xdac.bb0)=8.65441e-12
.nodeset v(xref.xdac.bb0)=8.65441e-12
.nodeset v(xdac.bb1)=8.65441e-12
.nodeset v(xref.xdac.bb1)=8.65441e-12
.nodeset v(xdac.bb2)=8.65441e-12
.nodeset v(xref.xdac.bb2)=8.65441e-12
.nodeset v(xdac.bb3)=8.65441e-12
.nodeset v(xref.xdac.bb3)=8.65441e-12
.nodeset v(xdac.bb4)=3
.nodeset v(xref.xdac.bb4)=3
.nodeset v(xdac.bit0_0)=2.97359
.nodeset v(xref.xdac.bit0_0)=2.97359
.nodeset v(xdac.bit0_1)=2.94312
.nodeset v(xref.xdac.bit0_1)=2.94312
.nodeset v(xdac.bit0_2)=2.90605
.nodeset v(xref.xdac.bit0_2)=2.90605
.nodeset v(xdac.bit0_3)=2.85545
.nodeset v(xref.xdac.bit0_3)=2.85545
.nodeset v(xdac.bit1_0)=2.97359
.nodeset v(xref.xdac.bit1_0)=2.97359
.nodeset v(xdac.bit1_1)=2.94312
.nodeset v(xref.xdac.bit1_1)=2.94312
.nodeset v(xdac.bit1_2)=2.90606
.nodeset v(xref.xdac.bit1_2)=2.90606
.nodeset v(xdac.bit1_3)=2.85545
.nodeset v(xref.xdac.bit1_3)=2.85545
.nodeset v(xdac.bit2_0)=2.97359
.nodeset v(xref.xdac.bit2_0)=2.97359
.nodeset v(xdac.bit2_1)=2.94312
.nodeset v(xref.xdac.bit2_1)=2.94312
.nodeset v(xdac.bit2_2)=2.90606
.nodeset v(xref.xdac.bit2_2)=2.90606
.nodeset v(xdac.bit2_3)=2.85545
.nodeset v(xref.xdac.bit2_3)=2.85545
.nodeset v(xdac.bit3_0)=2.97359
.nodeset v(xref.xdac.bit3_0)=2.97359
.nodeset v(xdac.bit3_1)=2.94312
.nodeset v(xref.xdac.bit3_1)=2.94312
.nodeset v(xdac.bit3_2)=2.90606
.nodeset v(xref.xdac.bit3_2)=2.90606
.nodeset v(xdac.bit3_3)=2.85545
.nodeset v(xref.xdac.bit3_3)=2.85545
.nodeset v(xdac.bit4_0)=2.97359
.nodeset v(xref.xdac.bit4_0)=2.97359
.nodeset v(xdac.bit4_1)=2.94312
.nodeset v(xref.xdac.bit4_1)=2.94312
.nodeset v(xdac.bit4_2)=2.90607
.nodeset v(xref.xdac.bit4_2)=2.90607
.nodeset v(xdac.bit4_3)=2.85547
.nodeset v(xref.xdac.bit4_3)=2.85547
.nodeset v(xdac.bn0)=3
.nodeset v(xref.xdac.bn0)=3
.nodeset v(xdac.bn1)=3
.nodeset v(xref.xdac.bn1)=3
.nodeset v(xdac.bn2)=3
.nodeset v(xref.xdac.bn2)=3
.nodeset v(xdac.bn3)=3
.nodeset v(xref.xdac.bn3)=3
.nodeset v(xdac.bn4)=8.65442e-12
.nodeset v(xref.xdac.bn4)=8.65442e-12
.nodeset v(xdac.c_base)=0.337484
.nodeset v(xref.xdac.c_base)=0.337484
.nodeset v(xdac.c_bit0)=0.000171703
.nodeset v(xref.xdac.c_bit0)=0.000171703
.nodeset v(xdac.c_bit1)=0.000343435
.nodeset v(xref.xdac.c_bit1)=0.000343435
.nodeset v(xdac.c_bit2)=0.000686928
.nodeset v(xref.xdac.c_bit2)=0.000686928
.nodeset v(xdac.c_bit3)=0.00137403
.nodeset v(xref.xdac.c_bit3)=0.00137403
.nodeset v(xdac.c_bit4)=0.332042
.nodeset v(xref.xdac.c_bit4)=0.332042
.nodeset v(xdac.vblraw)=0.328938
.nodeset v(xref.xdac.vblraw)=0.328938
.nodeset v(xdac.xcfil.1)=0.328937
.nodeset v(xref.xdac.xcfil.1)=0.328937
.nodeset v(xdac.xrfil.dt)=0
.nodeset v(xref.xdac.xrfil.dt)=0
.nodeset v(xdac.xrout.dt)=0
.nodeset v(xref.xdac.xrout.dt)=0
.nodeset v(xservo.a)=1.4063
.nodeset v(xref.xservo.a)=1.4063
.nodeset v(xservo.aref)=1.45154
.nodeset v(xref.xservo.aref)=1.45154
.nodeset v(xservo.cl)=0.0982882
.nodeset v(xref.xservo.cl)=0.0982882
.nodeset v(xservo.ct)=0.967669
.nodeset v(xref.xservo.ct)=0.967669
.nodeset v(xservo.d)=0.681415
.nodeset v(xref.xservo.d)=0.681415
.nodeset v(xservo.da)=0.553421
.nodeset v(xref.xservo.da)=0.553421
.nodeset v(xservo.db)=0.55747
.nodeset v(xref.xservo.db)=0.55747
.nodeset v(xservo.f)=0.622874
.nodeset v(xref.xservo.f)=0.622874
.nodeset v(xservo.fd)=2.98782
.nodeset v(xref.xservo.fd)=2.98782
.nodeset v(xservo.fr)=0.658828
.nodeset v(xref.xservo.fr)=0.658828
.nodeset v(xservo.frd)=2.98781
.nodeset v(xref.xservo.frd)=2.98781
.nodeset v(xservo.na)=0.797744
.nodeset v(xref.xservo.na)=0.797744
.nodeset v(xservo.nb)=0.802294
.nodeset v(xref.xservo.nb)=0.802294
.nodeset v(xservo.np)=0.603971
.nodeset v(xref.xservo.np)=0.603971
.nodeset v(xservo.nr)=0.80006
.nodeset v(xref.xservo.nr)=0.80006
.nodeset v(xservo.nt)=0.727984
.nodeset v(xref.xservo.nt)=0.727984
.nodeset v(xservo.oa0)=0.0727093
.nodeset v(xref.xservo.oa0)=0.0727093
.nodeset v(xservo.oa1)=0.0562773
.nodeset v(xref.xservo.oa1)=0.0562773
.nodeset v(xservo.oa10)=0.0150875
.nodeset v(xref.xservo.oa10)=0.0150875
.nodeset v(xservo.oa11)=0.0129245
.nodeset v(xref.xservo.oa11)=0.0129245
.nodeset v(xservo.oa12)=0.010926
.nodeset v(xref.xservo.oa12)=0.010926
.nodeset v(xservo.oa13)=0.00906783
.nodeset v(xref.xservo.oa13)=0.00906783
.nodeset v(xservo.oa14)=0.00733056
.nodeset v(xref.xservo.oa14)=0.00733056
.nodeset v(xservo.oa15)=0.00569865
.nodeset v(xref.xservo.oa15)=0.00569865
.nodeset v(xservo.oa16)=0.00415937
.nodeset v(xref.xservo.oa16)=0.00415937
.nodeset v(xservo.oa17)=0.00270217
.nodeset v(xref.xservo.oa17)=0.00270217
.nodeset v(xservo.oa18)=0.0013182
.nodeset v(xref.xservo.oa18)=0.0013182
.nodeset v(xservo.oa2)=0.0466128
.nodeset v(xref.xservo.oa2)=0.0466128
.nodeset v(xservo.oa3)=0.039721
.nodeset v(xref.xservo.oa3)=0.039721
.nodeset v(xservo.oa4)=0.034349
.nodeset v(xref.xservo.oa4)=0.034349
.nodeset v(xservo.oa5)=0.0299386
.nodeset v(xref.xservo.oa5)=0.0299386
.nodeset v(xservo.oa6)=0.0261921
.nodeset v(xref.xservo.oa6)=0.0261921
.nodeset v(xservo.oa7)=0.0229316
.nodeset v(xref.xservo.oa7)=0.0229316
.nodeset v(xservo.oa8)=0.0200425
.nodeset v(xref.xservo.oa8)=0.0200425
.nodeset v(xservo.oa9)=0.0174464
.nodeset v(xref.xservo.oa9)=0.0174464
.nodeset v(xservo.ob0)=0.0728155
.nodeset v(xref.xservo.ob0)=0.0728155
.nodeset v(xservo.ob1)=0.0564499
.nodeset v(xref.xservo.ob1)=0.0564499
.nodeset v(xservo.ob10)=0.0151976
.nodeset v(xref.xservo.ob10)=0.0151976
.nodeset v(xservo.ob11)=0.0130223
.nodeset v(xref.xservo.ob11)=0.0130223
.nodeset v(xservo.ob12)=0.0110115
.nodeset v(xref.xservo.ob12)=0.0110115
.nodeset v(xservo.ob13)=0.00914095
.nodeset v(xref.xservo.ob13)=0.00914095
.nodeset v(xservo.ob14)=0.00739137
.nodeset v(xref.xservo.ob14)=0.00739137
.nodeset v(xservo.ob15)=0.00574718
.nodeset v(xref.xservo.ob15)=0.00574718
.nodeset v(xservo.ob16)=0.00419567
.nodeset v(xref.xservo.ob16)=0.00419567
.nodeset v(xservo.ob17)=0.00272629
.nodeset v(xref.xservo.ob17)=0.00272629
.nodeset v(xservo.ob18)=0.00133023
.nodeset v(xref.xservo.ob18)=0.00133023
.nodeset v(xservo.ob2)=0.0467975
.nodeset v(xref.xservo.ob2)=0.0467975
.nodeset v(xservo.ob3)=0.0399044
.nodeset v(xref.xservo.ob3)=0.0399044
.nodeset v(xservo.ob4)=0.0345258
.nodeset v(xref.xservo.ob4)=0.0345258
.nodeset v(xservo.ob5)=0.0301064
.nodeset v(xref.xservo.ob5)=0.0301064
.nodeset v(xservo.ob6)=0.0263494
.nodeset v(xref.xservo.ob6)=0.0263494
.nodeset v(xservo.ob7)=0.0230777
.nodeset v(xref.xservo.ob7)=0.0230777
.nodeset v(xservo.ob8)=0.0201768
.nodeset v(xref.xservo.ob8)=0.0201768
.nodeset v(xservo.ob9)=0.0175687
.nodeset v(xref.xservo.ob9)=0.0175687
.nodeset v(xservo.pm)=2.39259
.nodeset v(xref.xservo.pm)=2.39259
.nodeset v(xservo.pm0)=2.9667
.nodeset v(xref.xservo.pm0)=2.9667
.nodeset v(xservo.pm1)=2.98314
.nodeset v(xref.xservo.pm1)=2.98314
.nodeset v(xservo.pm2)=2.99294
.nodeset v(xref.xservo.pm2)=2.99294
.nodeset v(xservo.po0)=2.96667
.nodeset v(xref.xservo.po0)=2.96667
.nodeset v(xservo.po1)=2.98313
.nodeset v(xref.xservo.po1)=2.98313
.nodeset v(xservo.po2)=2.99294
.nodeset v(xref.xservo.po2)=2.99294
.nodeset v(xservo.pq)=2.26221
.nodeset v(xref.xservo.pq)=2.26221
.nodeset v(xservo.rd0)=1.37084
.nodeset v(xref.xservo.rd0)=1.37084
.nodeset v(xservo.rd1)=1.36646
.nodeset v(xref.xservo.rd1)=1.36646
.nodeset v(xservo.rd2)=1.36208
.nodeset v(xref.xservo.rd2)=1.36208
.nodeset v(xservo.rd3)=1.3577
.nodeset v(xref.xservo.rd3)=1.3577
.nodeset v(xservo.rd4)=1.35332
.nodeset v(xref.xservo.rd4)=1.35332
.nodeset v(xservo.rd5)=1.34895
.nodeset v(xref.xservo.rd5)=1.34895
.nodeset v(xservo.rl)=2.59603
.nodeset v(xref.xservo.rl)=2.59603
.nodeset v(xservo.rt)=1.11441
.nodeset v(xref.xservo.rt)=1.11441
.nodeset v(xservo.sa)=1.37523
.nodeset v(xref.xservo.sa)=1.37523
.nodeset v(xservo.sb)=1.34457
.nodeset v(xref.xservo.sb)=1.34457
.nodeset v(xservo.t)=0.228064
.nodeset v(xref.xservo.t)=0.228064
.nodeset v(xservo.ta)=1.03356
.nodeset v(xref.xservo.ta)=1.03356
.nodeset v(xservo.tgate)=0.826298
.nodeset v(xref.xservo.tgate)=0.826298
.nodeset v(xservo.tm)=0.622978
.nodeset v(xref.xservo.tm)=0.622978
.nodeset v(xservo.tup)=2.07678
.nodeset v(xref.xservo.tup)=2.07678
.nodeset v(xservo.u)=0.622984
.nodeset v(xref.xservo.u)=0.622984
.nodeset v(xservo.vint)=1.49055
.nodeset v(xref.xservo.vint)=1.49055
.nodeset v(xservo.xcd.1)=0.681415
.nodeset v(xref.xservo.xcd.1)=0.681415
.nodeset v(xservo.xcfd.1)=2.98782
.nodeset v(xref.xservo.xcfd.1)=2.98782
.nodeset v(xservo.xcfrd.1)=2.98781
.nodeset v(xref.xservo.xcfrd.1)=2.98781
.nodeset v(xservo.xcint.1)=1.49055
.nodeset v(xref.xservo.xcint.1)=1.49055
.nodeset v(xservo.xcp.1)=0.622874
.nodeset v(xref.xservo.xcp.1)=0.622874
.nodeset v(xservo.xcpr.1)=0.658828
.nodeset v(xref.xservo.xcpr.1)=0.658828
.nodeset v(xservo.xcu.1)=0.622984
.nodeset v(xref.xservo.xcu.1)=0.622984
.nodeset v(xservo.xrd0.dt)=0
.nodeset v(xref.xservo.xrd0.dt)=0
.nodeset v(xservo.xrd1.dt)=0
.nodeset v(xref.xservo.xrd1.dt)=0
.nodeset v(xservo.xrd2.dt)=0
.nodeset v(xref.xservo.xrd2.dt)=0
.nodeset v(xservo.xrd3.dt)=0
.nodeset v(xref.xservo.xrd3.dt)=0
.nodeset v(xservo.xrd4.dt)=0
.nodeset v(xref.xservo.xrd4.dt)=0
.nodeset v(xservo.xrd5.dt)=0
.nodeset v(xref.xservo.xrd5.dt)=0
.nodeset v(xservo.xrd6.dt)=0
.nodeset v(xref.xservo.xrd6.dt)=0
.nodeset v(xservo.xrl.dt)=0
.nodeset v(xref.xservo.xrl.dt)=0
.nodeset v(xservo.xrra.dt)=0
.nodeset v(xref.xservo.xrra.dt)=0
.nodeset v(xservo.xrrb.dt)=0
.nodeset v(xref.xservo.xrrb.dt)=0
.nodeset v(xservo.xrrc.dt)=0
.nodeset v(xref.xservo.xrrc.dt)=0
.nodeset v(n2)=1.41581
.nodeset v(xref.xshaper.n2)=1.41581
.nodeset v(n3)=1.41655
.nodeset v(xref.xshaper.n3)=1.41655
.nodeset v(v1)=1.27961
.nodeset v(xref.xshaper.v1)=1.27961
.nodeset v(v2)=1.68821
.nodeset v(xref.xshaper.v2)=1.68821
.nodeset v(xn1.xc1.1)=1.41607
.nodeset v(xref.xshaper.xn1.xc1.1)=1.41607
.nodeset v(xn1.xr1.dt)=0
.nodeset v(xref.xshaper.xn1.xr1.dt)=0
.nodeset v(xn2.xc2.1)=1.41581
.nodeset v(xref.xshaper.xn2.xc2.1)=1.41581
.nodeset v(xn2.xra.dt)=0
.nodeset v(xref.xshaper.xn2.xra.dt)=0
.nodeset v(xn2.xrb.dt)=0
.nodeset v(xref.xshaper.xn2.xrb.dt)=0
.nodeset v(xn2.xrf.dt)=0
.nodeset v(xref.xshaper.xn2.xrf.dt)=0
.nodeset v(xn3.mid)=0.873664
.nodeset v(xref.xshaper.xn3.mid)=0.873664
.nodeset v(xn3.xc3.1)=1.41655
.nodeset v(xref.xshaper.xn3.xc3.1)=1.41655
.nodeset v(xn3.xra.dt)=0
.nodeset v(xref.xshaper.xn3.xra.dt)=0
.nodeset v(xn3.xrb.dt)=0
.nodeset v(xref.xshaper.xn3.xrb.dt)=0
.nodeset v(xn3.xtrim.high)=2.99983
.nodeset v(xref.xshaper.xn3.xtrim.high)=2.99983
.nodeset v(xn3.xtrim.mid)=2.99992
.nodeset v(xref.xshaper.xn3.xtrim.mid)=2.99992
.nodeset v(xn3.xtrim.s0)=1.4336e-11
.nodeset v(xref.xshaper.xn3.xtrim.s0)=1.4336e-11
.nodeset v(xn3.xtrim.s1)=1.43359e-11
.nodeset v(xref.xshaper.xn3.xtrim.s1)=1.43359e-11
.nodeset v(xn3.xtrim.s2)=1.43359e-11
.nodeset v(xref.xshaper.xn3.xtrim.s2)=1.43359e-11
.nodeset v(xn3.xtrim.s3)=1.43359e-11
.nodeset v(xref.xshaper.xn3.xtrim.s3)=1.43359e-11
.nodeset v(xn3.xtrim.s4)=2.99983
.nodeset v(xref.xshaper.xn3.xtrim.s4)=2.99983
.nodeset v(xn3.xtrim.t0)=1.68648
.nodeset v(xref.xshaper.xn3.xtrim.t0)=1.68648
.nodeset v(xn3.xtrim.t1)=1.68301
.nodeset v(xref.xshaper.xn3.xtrim.t1)=1.68301
.nodeset v(xn3.xtrim.t2)=1.67606
.nodeset v(xref.xshaper.xn3.xtrim.t2)=1.67606
.nodeset v(xn3.xtrim.t3)=1.66217
.nodeset v(xref.xshaper.xn3.xtrim.t3)=1.66217
.nodeset v(xn3.xtrim.t4)=1.66169
.nodeset v(xref.xshaper.xn3.xtrim.t4)=1.66169
.nodeset v(xn3.xtrim.xcq.1)=2.99983
.nodeset v(xref.xshaper.xn3.xtrim.xcq.1)=2.99983
.nodeset v(xn3.xtrim.xd0.coden)=2.99983
.nodeset v(xref.xshaper.xn3.xtrim.xd0.coden)=2.99983
.nodeset v(xn3.xtrim.xd1.coden)=2.99983
.nodeset v(xref.xshaper.xn3.xtrim.xd1.coden)=2.99983
.nodeset v(xn3.xtrim.xd2.coden)=2.99983
.nodeset v(xref.xshaper.xn3.xtrim.xd2.coden)=2.99983
.nodeset v(xn3.xtrim.xd3.coden)=2.99983
.nodeset v(xref.xshaper.xn3.xtrim.xd3.coden)=2.99983
.nodeset v(xn3.xtrim.xd4.coden)=1.43209e-11
.nodeset v(xref.xshaper.xn3.xtrim.xd4.coden)=1.43209e-11
.nodeset v(xn3.xtrim.xr0.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xr0.dt)=0
.nodeset v(xn3.xtrim.xr1.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xr1.dt)=0
.nodeset v(xn3.xtrim.xr2.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xr2.dt)=0
.nodeset v(xn3.xtrim.xr3.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xr3.dt)=0
.nodeset v(xn3.xtrim.xr4.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xr4.dt)=0
.nodeset v(xn3.xtrim.xrf.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xrf.dt)=0
.nodeset v(xn3.xtrim.xrq.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xrq.dt)=0
.nodeset v(xn3.xtrim.xrq2.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xrq2.dt)=0
.nodeset v(xs1.nz)=0.753256
.nodeset v(xref.xshaper.xs1.nz)=0.753256
.nodeset v(xs1.tail)=2.14885
.nodeset v(xref.xshaper.xs1.tail)=2.14885
.nodeset v(xs1.x1)=0.761892
.nodeset v(xref.xshaper.xs1.x1)=0.761892
.nodeset v(xs1.x2)=0.753256
.nodeset v(xref.xshaper.xs1.x2)=0.753256
.nodeset v(xs1.xcc.1)=0.753256
.nodeset v(xref.xshaper.xs1.xcc.1)=0.753256
.nodeset v(xs1.xrz.dt)=0
.nodeset v(xref.xshaper.xs1.xrz.dt)=0
.nodeset v(xs2.nz)=0.742359
.nodeset v(xref.xshaper.xs2.nz)=0.742359
.nodeset v(xs2.tail)=2.1487
.nodeset v(xref.xshaper.xs2.tail)=2.1487
.nodeset v(xs2.x1)=0.761999
.nodeset v(xref.xshaper.xs2.x1)=0.761999
.nodeset v(xs2.x2)=0.742359
.nodeset v(xref.xshaper.xs2.x2)=0.742359
.nodeset v(xs2.xcc.1)=0.742359
.nodeset v(xref.xshaper.xs2.xcc.1)=0.742359
.nodeset v(xs2.xrz.dt)=0
.nodeset v(xref.xshaper.xs2.xrz.dt)=0
.nodeset v(xs3.nz)=0.772893
.nodeset v(xref.xshaper.xs3.nz)=0.772893
.nodeset v(xs3.tail)=2.14913
.nodeset v(xref.xshaper.xs3.tail)=2.14913
.nodeset v(xs3.x1)=0.7617
.nodeset v(xref.xshaper.xs3.x1)=0.7617
.nodeset v(xs3.x2)=0.772893
.nodeset v(xref.xshaper.xs3.x2)=0.772893
.nodeset v(xs3.xcc.1)=0.772893
.nodeset v(xref.xshaper.xs3.xcc.1)=0.772893
.nodeset v(xs3.xrz.dt)=0
.nodeset v(xref.xshaper.xs3.xrz.dt)=0
.endif

.if (vdd > 3.45)
.nodeset v(in)=0.525221
.nodeset v(in_ref)=0.525221
.nodeset v(out)=0.275615
.nodeset v(out_ref)=0.275615
.nodeset v(ib_a1)=2.00568
.nodeset v(xref.ib_a1)=2.00568
.nodeset v(ib_a2)=2.60707
.nodeset v(xref.ib_a2)=2.60707
.nodeset v(ib_buf)=2.77979
.nodeset v(xref.ib_buf)=2.77979
.nodeset v(ib_dac)=2.65094
.nodeset v(xref.ib_dac)=2.65094
.nodeset v(ib_s1)=2.66274
.nodeset v(xref.ib_s1)=2.66274
.nodeset v(ib_s2)=2.66274
.nodeset v(xref.ib_s2)=2.66274
.nodeset v(ib_s3)=2.66274
.nodeset v(xref.ib_s3)=2.66274
.nodeset v(ib_servo)=2.4109
.nodeset v(xref.ib_servo)=2.4109
.nodeset v(sum1)=1.18959
.nodeset v(xref.sum1)=1.18959
.nodeset v(v3)=0.275341
.nodeset v(xref.v3)=0.275341
.nodeset v(vbl)=0.273241
.nodeset v(xref.vbl)=0.273241
.nodeset v(vg1)=1.13425
.nodeset v(xref.vg1)=1.13425
.nodeset v(vg2)=1.63916
.nodeset v(xref.vg2)=1.63916
.nodeset v(vref)=1.18978
.nodeset v(xref.vref)=1.18978
.nodeset v(vref2)=1.19004
.nodeset v(xref.vref2)=1.19004
.nodeset v(xbias.gq)=1.82207
.nodeset v(xref.xbias.gq)=1.82207
.nodeset v(xbias.gqa)=3.59072
.nodeset v(xref.xbias.gqa)=3.59072
.nodeset v(xbias.gqb)=3.57799
.nodeset v(xref.xbias.gqb)=3.57799
.nodeset v(xbias.gqc)=3.55689
.nodeset v(xref.xbias.gqc)=3.55689
.nodeset v(xbias.gr)=1.82207
.nodeset v(xref.xbias.gr)=1.82207
.nodeset v(xbias.gra)=3.59072
.nodeset v(xref.xbias.gra)=3.59072
.nodeset v(xbias.grb)=3.57799
.nodeset v(xref.xbias.grb)=3.57799
.nodeset v(xbias.grc)=3.55689
.nodeset v(xref.xbias.grc)=3.55689
.nodeset v(xbias.k1_0)=0.0786667
.nodeset v(xref.xbias.k1_0)=0.0786667
.nodeset v(xbias.k1_1)=0.0569145
.nodeset v(xref.xbias.k1_1)=0.0569145
.nodeset v(xbias.k1_2)=0.0436415
.nodeset v(xref.xbias.k1_2)=0.0436415
.nodeset v(xbias.k1_3)=0.0338826
.nodeset v(xref.xbias.k1_3)=0.0338826
.nodeset v(xbias.k1_4)=0.0260698
.nodeset v(xref.xbias.k1_4)=0.0260698
.nodeset v(xbias.k1_5)=0.0195007
.nodeset v(xref.xbias.k1_5)=0.0195007
.nodeset v(xbias.k1_6)=0.0137988
.nodeset v(xref.xbias.k1_6)=0.0137988
.nodeset v(xbias.k1_7)=0.0087381
.nodeset v(xref.xbias.k1_7)=0.0087381
.nodeset v(xbias.k1_8)=0.00417202
.nodeset v(xref.xbias.k1_8)=0.00417202
.nodeset v(xbias.ncas)=1.6597
.nodeset v(xref.xbias.ncas)=1.6597
.nodeset v(xbias.ncasm)=0.819915
.nodeset v(xref.xbias.ncasm)=0.819915
.nodeset v(xbias.nm)=0.466733
.nodeset v(xref.xbias.nm)=0.466733
.nodeset v(xbias.np)=2.76938
.nodeset v(xref.xbias.np)=2.76938
.nodeset v(xbias.nq)=3.13492
.nodeset v(xref.xbias.nq)=3.13492
.nodeset v(xbias.rawq)=1.19044
.nodeset v(xref.xbias.rawq)=1.19044
.nodeset v(xbias.rawr)=1.19044
.nodeset v(xref.xbias.rawr)=1.19044
.nodeset v(xbias.sink_a1)=0.809976
.nodeset v(xref.xbias.sink_a1)=0.809976
.nodeset v(xbias.sink_a2)=0.814694
.nodeset v(xref.xbias.sink_a2)=0.814694
.nodeset v(xbias.sink_buf)=0.81597
.nodeset v(xref.xbias.sink_buf)=0.81597
.nodeset v(xbias.sink_dac)=0.81502
.nodeset v(xref.xbias.sink_dac)=0.81502
.nodeset v(xbias.sink_s1)=0.815108
.nodeset v(xref.xbias.sink_s1)=0.815108
.nodeset v(xbias.sink_s2)=0.815108
.nodeset v(xref.xbias.sink_s2)=0.815108
.nodeset v(xbias.sink_s3)=0.815108
.nodeset v(xref.xbias.sink_s3)=0.815108
.nodeset v(xbias.sink_servo)=0.813209
.nodeset v(xref.xbias.sink_servo)=0.813209
.nodeset v(xbias.t1)=1.78614
.nodeset v(xref.xbias.t1)=1.78614
.nodeset v(xbias.t2)=0.824295
.nodeset v(xref.xbias.t2)=0.824295
.nodeset v(xbias.u1a)=1.77032
.nodeset v(xref.xbias.u1a)=1.77032
.nodeset v(xbias.u1b)=1.75027
.nodeset v(xref.xbias.u1b)=1.75027
.nodeset v(xbias.u1c)=1.72068
.nodeset v(xref.xbias.u1c)=1.72068
.nodeset v(xbias.u2a)=0.866978
.nodeset v(xref.xbias.u2a)=0.866978
.nodeset v(xbias.xcg1.1)=1.13425
.nodeset v(xref.xbias.xcg1.1)=1.13425
.nodeset v(xbias.xcg2.1)=1.63916
.nodeset v(xref.xbias.xcg2.1)=1.63916
.nodeset v(xbias.xcq.1)=1.19004
.nodeset v(xref.xbias.xcq.1)=1.19004
.nodeset v(xbias.xcr.1)=1.18978
.nodeset v(xref.xbias.xcr.1)=1.18978
.nodeset v(xbias.xrq.dt)=0
.nodeset v(xref.xbias.xrq.dt)=0
.nodeset v(xbias.xrr.dt)=0
.nodeset v(xref.xbias.xrr.dt)=0
.nodeset v(xbias.xrt1.dt)=0
.nodeset v(xref.xbias.xrt1.dt)=0
.nodeset v(xbias.xrt2.dt)=0
.nodeset v(xref.xbias.xrt2.dt)=0
.nodeset v(xbuffer.d1)=0.73566
.nodeset v(xref.xbuffer.xamp.d1)=0.73566
.nodeset v(xbuffer.d2)=0.744873
.nodeset v(xref.xbuffer.xamp.d2)=0.744873
.nodeset v(xbuffer.tail)=0.988726
.nodeset v(xref.xbuffer.xamp.tail)=0.988726
.nodeset v(xbuffer.xcc.1)=0.744873
.nodeset v(xref.xbuffer.xamp.xcc.1)=0.744873
.nodeset v(xbuffer.xrz.dt)=0
.nodeset v(xref.xbuffer.xamp.xrz.dt)=0
.nodeset v(xbuffer.zc)=0.744873
.nodeset v(xref.xbuffer.xamp.zc)=0.744873
.nodeset v(in2)=1.18892
.nodeset v(xref.xcore.in2)=1.18892
.nodeset v(out1)=1.77787
.nodeset v(xref.xcore.out1)=1.77787
.nodeset v(out2)=0.829783
.nodeset v(xref.xcore.out2)=0.829783
.nodeset v(xct.1)=1.5
.nodeset v(xref.xcore.xct.1)=1.5
.nodeset v(xfb1.n1)=1.76252
.nodeset v(xref.xcore.xfb1.n1)=1.76252
.nodeset v(xfb1.n2)=1.74301
.nodeset v(xref.xcore.xfb1.n2)=1.74301
.nodeset v(xfb1.n3)=1.71408
.nodeset v(xref.xcore.xfb1.n3)=1.71408
.nodeset v(xfb1.xcf.1)=1.77787
.nodeset v(xref.xcore.xfb1.xcf.1)=1.77787
.nodeset v(xfb2.n1)=0.871248
.nodeset v(xref.xcore.xfb2.n1)=0.871248
.nodeset v(xfb2.xcf.1)=1.18892
.nodeset v(xref.xcore.xfb2.xcf.1)=1.18892
.nodeset v(xpre.gr)=1.5967
.nodeset v(xref.xcore.xpre.gr)=1.5967
.nodeset v(xpre.nc)=0.558349
.nodeset v(xref.xcore.xpre.nc)=0.558349
.nodeset v(xpre.pc)=2.56498
.nodeset v(xref.xcore.xpre.pc)=2.56498
.nodeset v(xpre.vbl)=2.76148
.nodeset v(xref.xcore.xpre.vbl)=2.76148
.nodeset v(xpre.vbn)=1.00145
.nodeset v(xref.xcore.xpre.vbn)=1.00145
.nodeset v(xpre.vbp)=2.00565
.nodeset v(xref.xcore.xpre.vbp)=2.00565
.nodeset v(xpre.vbpc)=1.75848
.nodeset v(xref.xcore.xpre.vbpc)=1.75848
.nodeset v(xpre.vcg)=1.38048
.nodeset v(xref.xcore.xpre.vcg)=1.38048
.nodeset v(xpre.x)=1.19838
.nodeset v(xref.xcore.xpre.x)=1.19838
.nodeset v(xpre.xcbl.1)=2.76148
.nodeset v(xref.xcore.xpre.xcbl.1)=2.76148
.nodeset v(xpre.xcbpc.1)=1.75848
.nodeset v(xref.xcore.xpre.xcbpc.1)=1.75848
.nodeset v(xpre.xcc.1)=1.19838
.nodeset v(xref.xcore.xpre.xcc.1)=1.19838
.nodeset v(xpre.xcf.1)=2.00565
.nodeset v(xref.xcore.xpre.xcf.1)=2.00565
.nodeset v(xpre.xcg.1)=1.38048
.nodeset v(xref.xcore.xpre.xcg.1)=1.38048
.nodeset v(xrn1.n1)=0.871249
.nodeset v(xref.xcore.xrn1.n1)=0.871249
.nodeset v(xrn1.xcf.1)=1.18959
.nodeset v(xref.xcore.xrn1.xcf.1)=1.18959
.nodeset v(xrn2.n1)=0.871249
.nodeset v(xref.xcore.xrn2.n1)=0.871249
.nodeset v(xrn2.xcf.1)=1.18959
.nodeset v(xref.xcore.xrn2.xcf.1)=1.18959
.nodeset v(xrn3.n1)=0.871249
.nodeset v(xref.xcore.xrn3.n1)=0.871249
.nodeset v(xrn3.xcf.1)=1.18959
.nodeset v(xref.xcore.xrn3.xcf.1)=1.18959
.nodeset v(xrn4.n1)=0.871249
.nodeset v(xref.xcore.xrn4.n1)=0.871249
.nodeset v(xrn4.xcf.1)=1.18959
.nodeset v(xref.xcore.xrn4.xcf.1)=1.18959
.nodeset v(xrn5.n1)=0.871249
.nodeset v(xref.xcore.xrn5.n1)=0.871249
.nodeset v(xrn5.xcf.1)=1.18959
.nodeset v(xref.xcore.xrn5.xcf.1)=1.18959
.nodeset v(xrp1.n1)=1.76252
.nodeset v(xref.xcore.xrp1.n1)=1.76252
.nodeset v(xrp1.n2)=1.74302
.nodeset v(xref.xcore.xrp1.n2)=1.74302
.nodeset v(xrp1.n3)=1.71411
.nodeset v(xref.xcore.xrp1.n3)=1.71411
.nodeset v(xrp1.xcf.1)=1.77787
.nodeset v(xref.xcore.xrp1.xcf.1)=1.77787
.nodeset v(xrp10.n1)=1.76252
.nodeset v(xref.xcore.xrp10.n1)=1.76252
.nodeset v(xrp10.n2)=1.74302
.nodeset v(xref.xcore.xrp10.n2)=1.74302
.nodeset v(xrp10.n3)=1.71411
.nodeset v(xref.xcore.xrp10.n3)=1.71411
.nodeset v(xrp10.xcf.1)=1.77787
.nodeset v(xref.xcore.xrp10.xcf.1)=1.77787
.nodeset v(xrp2.n1)=1.76252
.nodeset v(xref.xcore.xrp2.n1)=1.76252
.nodeset v(xrp2.n2)=1.74302
.nodeset v(xref.xcore.xrp2.n2)=1.74302
.nodeset v(xrp2.n3)=1.71411
.nodeset v(xref.xcore.xrp2.n3)=1.71411
.nodeset v(xrp2.xcf.1)=1.77787
.nodeset v(xref.xcore.xrp2.xcf.1)=1.77787
.nodeset v(xrp3.n1)=1.76252
.nodeset v(xref.xcore.xrp3.n1)=1.76252
.nodeset v(xrp3.n2)=1.74302
.nodeset v(xref.xcore.xrp3.n2)=1.74302
.nodeset v(xrp3.n3)=1.71411
.nodeset v(xref.xcore.xrp3.n3)=1.71411
.nodeset v(xrp3.xcf.1)=1.77787
.nodeset v(xref.xcore.xrp3.xcf.1)=1.77787
.nodeset v(xrp4.n1)=1.76252
.nodeset v(xref.xcore.xrp4.n1)=1.76252
.nodeset v(xrp4.n2)=1.74302
.nodeset v(xref.xcore.xrp4.n2)=1.74302
.nodeset v(xrp4.n3)=1.71411
.nodeset v(xref.xcore.xrp4.n3)=1.71411
.nodeset v(xrp4.xcf.1)=1.77787
.nodeset v(xref.xcore.xrp4.xcf.1)=1.77787
.nodeset v(xrp5.n1)=1.76252
.nodeset v(xref.xcore.xrp5.n1)=1.76252
.nodeset v(xrp5.n2)=1.74302
.nodeset v(xref.xcore.xrp5.n2)=1.74302
.nodeset v(xrp5.n3)=1.71411
.nodeset v(xref.xcore.xrp5.n3)=1.71411
.nodeset v(xrp5.xcf.1)=1.77787
.nodeset v(xref.xcore.xrp5.xcf.1)=1.77787
.nodeset v(xrp6.n1)=1.76252
.nodeset v(xref.xcore.xrp6.n1)=1.76252
.nodeset v(xrp6.n2)=1.74302
.nodeset v(xref.xcore.xrp6.n2)=1.74302
.nodeset v(xrp6.n3)=1.71411
.nodeset v(xref.xcore.xrp6.n3)=1.71411
.nodeset v(xrp6.xcf.1)=1.77787
.nodeset v(xref.xcore.xrp6.xcf.1)=1.77787
.nodeset v(xrp7.n1)=1.76252
.nodeset v(xref.xcore.xrp7.n1)=1.76252
.nodeset v(xrp7.n2)=1.74302
.nodeset v(xref.xcore.xrp7.n2)=1.74302
.nodeset v(xrp7.n3)=1.71411
.nodeset v(xref.xcore.xrp7.n3)=1.71411
.nodeset v(xrp7.xcf.1)=1.77787
.nodeset v(xref.xcore.xrp7.xcf.1)=1.77787
.nodeset v(xrp8.n1)=1.76252
.nodeset v(xref.xcore.xrp8.n1)=1.76252
.nodeset v(xrp8.n2)=1.74302
.nodeset v(xref.xcore.xrp8.n2)=1.74302
.nodeset v(xrp8.n3)=1.71411
.nodeset v(xref.xcore.xrp8.n3)=1.71411
.nodeset v(xrp8.xcf.1)=1.77787
.nodeset v(xref.xcore.xrp8.xcf.1)=1.77787
.nodeset v(xrp9.n1)=1.76252
.nodeset v(xref.xcore.xrp9.n1)=1.76252
.nodeset v(xrp9.n2)=1.74302
.nodeset v(xref.xcore.xrp9.n2)=1.74302
.nodeset v(xrp9.n3)=1.71411
.nodeset v(xref.xcore.xrp9.n3)=1.71411
.nodeset v(xrp9.xcf.1)=1.77787
.nodeset v(xref.xcore.xrp9.xcf.1)=1.77787
.nodeset v(xst2.da)=0.987272
.nodeset v(xref.xcore.xst2.da)=0.987272
.nodeset v(xst2.tail)=1.81166
.nodeset v(xref.xcore.xst2.tail)=1.81166
.nodeset v(xst2.vbn)=0.685118
.nodeset v(xref.xcore.xst2.vbn)=0.685118
.nodeset v(xst2.xcc.1)=1.52322
.nodeset v(xref.xcore.xst2.xcc.1)=1.52322
.nodeset v(xst2.xrz.dt)=0
.nodeset v(xref.xcore.xst2.xrz.dt)=0
.nodeset v(xst2.y1)=0.602527
.nodeset v(xref.xcore.xst2.y1)=0.602527
.nodeset v(xst2.z)=1.52322
.nodeset v(xref.xcore.xst2.z)=1.52322
.nodeset v(xst2.zc)=1.52322
.nodeset v(xref.xcore.xst2.zc)=1.52322
.nodeset v(xdac.base_0)=3.57048
.nodeset v(xref.xdac.base_0)=3.57048
.nodeset v(xdac.base_1)=3.53636
.nodeset v(xref.xdac.base_1)=3.53636
.nodeset v(xdac.base_2)=3.49474
.nodeset v(xref.xdac.base_2)=3.49474
.nodeset v(xdac.base_3)=3.43758
.nodeset v(xref.xdac.base_3)=3.43758
.nodeset v(xdac.bb0)=4.35515e-08
.nodeset v(xref.xdac.bb0)=4.35515e-08
.nodeset v(xdac.bb1)=4.35515e-08
.nodeset v(xref.xdac.bb1)=4.35515e-08
.nodeset v(xdac.bb2)=4.35515e-08
.nodeset v(xref.xdac.bb2)=4.35515e-08
.nodeset v(xdac.bb3)=4.35515e-08
.nodeset v(xref.xdac.bb3)=4.35515e-08
.nodeset v(xdac.bb4)=3.6
.nodeset v(xref.xdac.bb4)=3.6
.nodeset v(xdac.bit0_0)=3.57047
.nodeset v(xref.xdac.bit0_0)=3.57047
.nodeset v(xdac.bit0_1)=3.53635
.nodeset v(xref.xdac.bit0_1)=3.53635
.nodeset v(xdac.bit0_2)=3.49472
.nodeset v(xref.xdac.bit0_2)=3.49472
.nodeset v(xdac.bit0_3)=3.43756
.nodeset v(xref.xdac.bit0_3)=3.43756
.nodeset v(xdac.bit1_0)=3.57048
.nodeset v(xref.xdac.bit1_0)=3.57048
.nodeset v(xdac.bit1_1)=3.53635
.nodeset v(xref.xdac.bit1_1)=3.53635
.nodeset v(xdac.bit1_2)=3.49473
.nodeset v(xref.xdac.bit1_2)=3.49473
.nodeset v(xdac.bit1_3)=3.43756
.nodeset v(xref.xdac.bit1_3)=3.43756
.nodeset v(xdac.bit2_0)=3.57048
.nodeset v(xref.xdac.bit2_0)=3.57048
.nodeset v(xdac.bit2_1)=3.53635
.nodeset v(xref.xdac.bit2_1)=3.53635
.nodeset v(xdac.bit2_2)=3.49473
.nodeset v(xref.xdac.bit2_2)=3.49473
.nodeset v(xdac.bit2_3)=3.43756
.nodeset v(xref.xdac.bit2_3)=3.43756
.nodeset v(xdac.bit3_0)=3.57048
.nodeset v(xref.xdac.bit3_0)=3.57048
.nodeset v(xdac.bit3_1)=3.53635
.nodeset v(xref.xdac.bit3_1)=3.53635
.nodeset v(xdac.bit3_2)=3.49473
.nodeset v(xref.xdac.bit3_2)=3.49473
.nodeset v(xdac.bit3_3)=3.43757
.nodeset v(xref.xdac.bit3_3)=3.43757
.nodeset v(xdac.bit4_0)=3.57048
.nodeset v(xref.xdac.bit4_0)=3.57048
.nodeset v(xdac.bit4_1)=3.53636
.nodeset v(xref.xdac.bit4_1)=3.53636
.nodeset v(xdac.bit4_2)=3.49474
.nodeset v(xref.xdac.bit4_2)=3.49474
.nodeset v(xdac.bit4_3)=3.43758
.nodeset v(xref.xdac.bit4_3)=3.43758
.nodeset v(xdac.bn0)=3.6
.nodeset v(xref.xdac.bn0)=3.6
.nodeset v(xdac.bn1)=3.6
.nodeset v(xref.xdac.bn1)=3.6
.nodeset v(xdac.bn2)=3.6
.nodeset v(xref.xdac.bn2)=3.6
.nodeset v(xdac.bn3)=3.6
.nodeset v(xref.xdac.bn3)=3.6
.nodeset v(xdac.bn4)=4.35515e-08
.nodeset v(xref.xdac.bn4)=4.35515e-08
.nodeset v(xdac.c_base)=0.281594
.nodeset v(xref.xdac.c_base)=0.281594
.nodeset v(xdac.c_bit0)=0.000176564
.nodeset v(xref.xdac.c_bit0)=0.000176564
.nodeset v(xdac.c_bit1)=0.000353158
.nodeset v(xref.xdac.c_bit1)=0.000353158
.nodeset v(xdac.c_bit2)=0.000706368
.nodeset v(xref.xdac.c_bit2)=0.000706368
.nodeset v(xdac.c_bit3)=0.00141288
.nodeset v(xref.xdac.c_bit3)=0.00141288
.nodeset v(xdac.c_bit4)=0.276277
.nodeset v(xref.xdac.c_bit4)=0.276277
.nodeset v(xdac.vblraw)=0.273242
.nodeset v(xref.xdac.vblraw)=0.273242
.nodeset v(xdac.xcfil.1)=0.273241
.nodeset v(xref.xdac.xcfil.1)=0.273241
.nodeset v(xdac.xrfil.dt)=0
.nodeset v(xref.xdac.xrfil.dt)=0
.nodeset v(xdac.xrout.dt)=0
.nodeset v(xref.xdac.xrout.dt)=0
.nodeset v(xservo.a)=2.26727
.nodeset v(xref.xservo.a)=2.26727
.nodeset v(xservo.aref)=2.29971
.nodeset v(xref.xservo.aref)=2.29971
.nodeset v(xservo.cl)=0.169511
.nodeset v(xref.xservo.cl)=0.169511
.nodeset v(xservo.ct)=1.6759
.nodeset v(xref.xservo.ct)=1.6759
.nodeset v(xservo.d)=1.53577
.nodeset v(xref.xservo.d)=1.53577
.nodeset v(xservo.da)=0.370267
.nodeset v(xref.xservo.da)=0.370267
.nodeset v(xservo.db)=0.374505
.nodeset v(xref.xservo.db)=0.374505
.nodeset v(xservo.f)=1.4648
.nodeset v(xref.xservo.f)=1.4648
.nodeset v(xservo.fd)=3.58548
.nodeset v(xref.xservo.fd)=3.58548
.nodeset v(xservo.fr)=1.49171
.nodeset v(xref.xservo.fr)=1.49171
.nodeset v(xservo.frd)=3.58547
.nodeset v(xref.xservo.frd)=3.58547
.nodeset v(xservo.na)=0.647171
.nodeset v(xref.xservo.na)=0.647171
.nodeset v(xservo.nb)=0.651905
.nodeset v(xref.xservo.nb)=0.651905
.nodeset v(xservo.np)=0.42929
.nodeset v(xref.xservo.np)=0.42929
.nodeset v(xservo.nr)=0.649567
.nodeset v(xref.xservo.nr)=0.649567
.nodeset v(xservo.nt)=0.569708
.nodeset v(xref.xservo.nt)=0.569708
.nodeset v(xservo.oa0)=0.0904035
.nodeset v(xref.xservo.oa0)=0.0904035
.nodeset v(xservo.oa1)=0.0698082
.nodeset v(xref.xservo.oa1)=0.0698082
.nodeset v(xservo.oa10)=0.0185248
.nodeset v(xref.xservo.oa10)=0.0185248
.nodeset v(xservo.oa11)=0.0158568
.nodeset v(xref.xservo.oa11)=0.0158568
.nodeset v(xservo.oa12)=0.0133951
.nodeset v(xref.xservo.oa12)=0.0133951
.nodeset v(xservo.oa13)=0.0111092
.nodeset v(xref.xservo.oa13)=0.0111092
.nodeset v(xservo.oa14)=0.00897473
.nodeset v(xref.xservo.oa14)=0.00897473
.nodeset v(xservo.oa15)=0.00697227
.nodeset v(xref.xservo.oa15)=0.00697227
.nodeset v(xservo.oa16)=0.00508578
.nodeset v(xref.xservo.oa16)=0.00508578
.nodeset v(xservo.oa17)=0.00330201
.nodeset v(xref.xservo.oa17)=0.00330201
.nodeset v(xservo.oa18)=0.00160988
.nodeset v(xref.xservo.oa18)=0.00160988
.nodeset v(xservo.oa2)=0.0577189
.nodeset v(xref.xservo.oa2)=0.0577189
.nodeset v(xservo.oa3)=0.0491134
.nodeset v(xref.xservo.oa3)=0.0491134
.nodeset v(xservo.oa4)=0.0424171
.nodeset v(xref.xservo.oa4)=0.0424171
.nodeset v(xservo.oa5)=0.0369285
.nodeset v(xref.xservo.oa5)=0.0369285
.nodeset v(xservo.oa6)=0.0322735
.nodeset v(xref.xservo.oa6)=0.0322735
.nodeset v(xservo.oa7)=0.0282286
.nodeset v(xref.xservo.oa7)=0.0282286
.nodeset v(xservo.oa8)=0.0246497
.nodeset v(xref.xservo.oa8)=0.0246497
.nodeset v(xservo.oa9)=0.0214385
.nodeset v(xref.xservo.oa9)=0.0214385
.nodeset v(xservo.ob0)=0.0904196
.nodeset v(xref.xservo.ob0)=0.0904196
.nodeset v(xservo.ob1)=0.0699046
.nodeset v(xref.xservo.ob1)=0.0699046
.nodeset v(xservo.ob10)=0.0186029
.nodeset v(xref.xservo.ob10)=0.0186029
.nodeset v(xservo.ob11)=0.0159264
.nodeset v(xref.xservo.ob11)=0.0159264
.nodeset v(xservo.ob12)=0.0134561
.nodeset v(xref.xservo.ob12)=0.0134561
.nodeset v(xservo.ob13)=0.0111616
.nodeset v(xref.xservo.ob13)=0.0111616
.nodeset v(xservo.ob14)=0.00901842
.nodeset v(xref.xservo.ob14)=0.00901842
.nodeset v(xservo.ob15)=0.00700722
.nodeset v(xref.xservo.ob15)=0.00700722
.nodeset v(xservo.ob16)=0.00511197
.nodeset v(xref.xservo.ob16)=0.00511197
.nodeset v(xservo.ob17)=0.00331946
.nodeset v(xref.xservo.ob17)=0.00331946
.nodeset v(xservo.ob18)=0.0016186
.nodeset v(xref.xservo.ob18)=0.0016186
.nodeset v(xservo.ob2)=0.057835
.nodeset v(xref.xservo.ob2)=0.057835
.nodeset v(xservo.ob3)=0.0492341
.nodeset v(xref.xservo.ob3)=0.0492341
.nodeset v(xservo.ob4)=0.0425364
.nodeset v(xref.xservo.ob4)=0.0425364
.nodeset v(xservo.ob5)=0.0370434
.nodeset v(xref.xservo.ob5)=0.0370434
.nodeset v(xservo.ob6)=0.0323824
.nodeset v(xref.xservo.ob6)=0.0323824
.nodeset v(xservo.ob7)=0.0283305
.nodeset v(xref.xservo.ob7)=0.0283305
.nodeset v(xservo.ob8)=0.0247441
.nodeset v(xref.xservo.ob8)=0.0247441
.nodeset v(xservo.ob9)=0.0215249
.nodeset v(xref.xservo.ob9)=0.0215249
.nodeset v(xservo.pm)=3.21467
.nodeset v(xref.xservo.pm)=3.21467
.nodeset v(xservo.pm0)=3.5582
.nodeset v(xref.xservo.pm0)=3.5582
.nodeset v(xservo.pm1)=3.57883
.nodeset v(xref.xservo.pm1)=3.57883
.nodeset v(xservo.pm2)=3.59114
.nodeset v(xref.xservo.pm2)=3.59114
.nodeset v(xservo.po0)=3.55814
.nodeset v(xref.xservo.po0)=3.55814
.nodeset v(xservo.po1)=3.57881
.nodeset v(xref.xservo.po1)=3.57881
.nodeset v(xservo.po2)=3.59113
.nodeset v(xref.xservo.po2)=3.59113
.nodeset v(xservo.pq)=3.05286
.nodeset v(xref.xservo.pq)=3.05286
.nodeset v(xservo.rd0)=2.00658
.nodeset v(xref.xservo.rd0)=2.00658
.nodeset v(xservo.rd1)=2.00349
.nodeset v(xref.xservo.rd1)=2.00349
.nodeset v(xservo.rd2)=2.00042
.nodeset v(xref.xservo.rd2)=2.00042
.nodeset v(xservo.rd3)=1.99734
.nodeset v(xref.xservo.rd3)=1.99734
.nodeset v(xservo.rd4)=1.99427
.nodeset v(xref.xservo.rd4)=1.99427
.nodeset v(xservo.rd5)=1.9912
.nodeset v(xref.xservo.rd5)=1.9912
.nodeset v(xservo.rl)=3.46148
.nodeset v(xref.xservo.rl)=3.46148
.nodeset v(xservo.rt)=1.87014
.nodeset v(xref.xservo.rt)=1.87014
.nodeset v(xservo.sa)=2.00966
.nodeset v(xref.xservo.sa)=2.00966
.nodeset v(xservo.sb)=1.98814
.nodeset v(xref.xservo.sb)=1.98814
.nodeset v(xservo.t)=1.13032
.nodeset v(xref.xservo.t)=1.13032
.nodeset v(xservo.ta)=0.778528
.nodeset v(xref.xservo.ta)=0.778528
.nodeset v(xservo.tgate)=1.77468
.nodeset v(xref.xservo.tgate)=1.77468
.nodeset v(xservo.tm)=1.46086
.nodeset v(xref.xservo.tm)=1.46086
.nodeset v(xservo.tup)=2.82475
.nodeset v(xref.xservo.tup)=2.82475
.nodeset v(xservo.u)=1.46087
.nodeset v(xref.xservo.u)=1.46087
.nodeset v(xservo.vint)=2.19055
.nodeset v(xref.xservo.vint)=2.19055
.nodeset v(xservo.xcd.1)=1.53577
.nodeset v(xref.xservo.xcd.1)=1.53577
.nodeset v(xservo.xcfd.1)=3.58548
.nodeset v(xref.xservo.xcfd.1)=3.58548
.nodeset v(xservo.xcfrd.1)=3.58547
.nodeset v(xref.xservo.xcfrd.1)=3.58547
.nodeset v(xservo.xcint.1)=2.19055
.nodeset v(xref.xservo.xcint.1)=2.19055
.nodeset v(xservo.xcp.1)=1.4648
.nodeset v(xref.xservo.xcp.1)=1.4648
.nodeset v(xservo.xcpr.1)=1.49171
.nodeset v(xref.xservo.xcpr.1)=1.49171
.nodeset v(xservo.xcu.1)=1.46087
.nodeset v(xref.xservo.xcu.1)=1.46087
.nodeset v(xservo.xrd0.dt)=0
.nodeset v(xref.xservo.xrd0.dt)=0
.nodeset v(xservo.xrd1.dt)=0
.nodeset v(xref.xservo.xrd1.dt)=0
.nodeset v(xservo.xrd2.dt)=0
.nodeset v(xref.xservo.xrd2.dt)=0
.nodeset v(xservo.xrd3.dt)=0
.nodeset v(xref.xservo.xrd3.dt)=0
.nodeset v(xservo.xrd4.dt)=0
.nodeset v(xref.xservo.xrd4.dt)=0
.nodeset v(xservo.xrd5.dt)=0
.nodeset v(xref.xservo.xrd5.dt)=0
.nodeset v(xservo.xrd6.dt)=0
.nodeset v(xref.xservo.xrd6.dt)=0
.nodeset v(xservo.xrl.dt)=0
.nodeset v(xref.xservo.xrl.dt)=0
.nodeset v(xservo.xrra.dt)=0
.nodeset v(xref.xservo.xrra.dt)=0
.nodeset v(xservo.xrrb.dt)=0
.nodeset v(xref.xservo.xrrb.dt)=0
.nodeset v(xservo.xrrc.dt)=0
.nodeset v(xref.xservo.xrrc.dt)=0
.nodeset v(n2)=1.18933
.nodeset v(xref.xshaper.n2)=1.18933
.nodeset v(n3)=1.19002
.nodeset v(xref.xshaper.n3)=1.19002
.nodeset v(v1)=1.07467
.nodeset v(xref.xshaper.v1)=1.07467
.nodeset v(v2)=1.41865
.nodeset v(xref.xshaper.v2)=1.41865
.nodeset v(xn1.xc1.1)=1.18959
.nodeset v(xref.xshaper.xn1.xc1.1)=1.18959
.nodeset v(xn1.xr1.dt)=0
.nodeset v(xref.xshaper.xn1.xr1.dt)=0
.nodeset v(xn2.xc2.1)=1.18933
.nodeset v(xref.xshaper.xn2.xc2.1)=1.18933
.nodeset v(xn2.xra.dt)=0
.nodeset v(xref.xshaper.xn2.xra.dt)=0
.nodeset v(xn2.xrb.dt)=0
.nodeset v(xref.xshaper.xn2.xrb.dt)=0
.nodeset v(xn2.xrf.dt)=0
.nodeset v(xref.xshaper.xn2.xrf.dt)=0
.nodeset v(xn3.mid)=0.732678
.nodeset v(xref.xshaper.xn3.mid)=0.732678
.nodeset v(xn3.xc3.1)=1.19002
.nodeset v(xref.xshaper.xn3.xc3.1)=1.19002
.nodeset v(xn3.xra.dt)=0
.nodeset v(xref.xshaper.xn3.xra.dt)=0
.nodeset v(xn3.xrb.dt)=0
.nodeset v(xref.xshaper.xn3.xrb.dt)=0
.nodeset v(xn3.xtrim.high)=3.59977
.nodeset v(xref.xshaper.xn3.xtrim.high)=3.59977
.nodeset v(xn3.xtrim.mid)=3.59988
.nodeset v(xref.xshaper.xn3.xtrim.mid)=3.59988
.nodeset v(xn3.xtrim.s0)=4.76733e-08
.nodeset v(xref.xshaper.xn3.xtrim.s0)=4.76733e-08
.nodeset v(xn3.xtrim.s1)=4.76733e-08
.nodeset v(xref.xshaper.xn3.xtrim.s1)=4.76733e-08
.nodeset v(xn3.xtrim.s2)=4.76733e-08
.nodeset v(xref.xshaper.xn3.xtrim.s2)=4.76733e-08
.nodeset v(xn3.xtrim.s3)=4.76733e-08
.nodeset v(xref.xshaper.xn3.xtrim.s3)=4.76733e-08
.nodeset v(xn3.xtrim.s4)=3.59977
.nodeset v(xref.xshaper.xn3.xtrim.s4)=3.59977
.nodeset v(xn3.xtrim.t0)=1.41718
.nodeset v(xref.xshaper.xn3.xtrim.t0)=1.41718
.nodeset v(xn3.xtrim.t1)=1.41425
.nodeset v(xref.xshaper.xn3.xtrim.t1)=1.41425
.nodeset v(xn3.xtrim.t2)=1.40839
.nodeset v(xref.xshaper.xn3.xtrim.t2)=1.40839
.nodeset v(xn3.xtrim.t3)=1.39668
.nodeset v(xref.xshaper.xn3.xtrim.t3)=1.39668
.nodeset v(xn3.xtrim.t4)=1.39654
.nodeset v(xref.xshaper.xn3.xtrim.t4)=1.39654
.nodeset v(xn3.xtrim.xcq.1)=3.59977
.nodeset v(xref.xshaper.xn3.xtrim.xcq.1)=3.59977
.nodeset v(xn3.xtrim.xd0.coden)=3.59977
.nodeset v(xref.xshaper.xn3.xtrim.xd0.coden)=3.59977
.nodeset v(xn3.xtrim.xd1.coden)=3.59977
.nodeset v(xref.xshaper.xn3.xtrim.xd1.coden)=3.59977
.nodeset v(xn3.xtrim.xd2.coden)=3.59977
.nodeset v(xref.xshaper.xn3.xtrim.xd2.coden)=3.59977
.nodeset v(xn3.xtrim.xd3.coden)=3.59977
.nodeset v(xref.xshaper.xn3.xtrim.xd3.coden)=3.59977
.nodeset v(xn3.xtrim.xd4.coden)=4.75916e-08
.nodeset v(xref.xshaper.xn3.xtrim.xd4.coden)=4.75916e-08
.nodeset v(xn3.xtrim.xr0.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xr0.dt)=0
.nodeset v(xn3.xtrim.xr1.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xr1.dt)=0
.nodeset v(xn3.xtrim.xr2.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xr2.dt)=0
.nodeset v(xn3.xtrim.xr3.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xr3.dt)=0
.nodeset v(xn3.xtrim.xr4.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xr4.dt)=0
.nodeset v(xn3.xtrim.xrf.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xrf.dt)=0
.nodeset v(xn3.xtrim.xrq.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xrq.dt)=0
.nodeset v(xn3.xtrim.xrq2.dt)=0
.nodeset v(xref.xshaper.xn3.xtrim.xrq2.dt)=0
.nodeset v(xs1.nz)=0.591072
.nodeset v(xref.xshaper.xs1.nz)=0.591072
.nodeset v(xs1.tail)=1.72309
.nodeset v(xref.xshaper.xs1.tail)=1.72309
.nodeset v(xs1.x1)=0.599036
.nodeset v(xref.xshaper.xs1.x1)=0.599036
.nodeset v(xs1.x2)=0.591072
.nodeset v(xref.xshaper.xs1.x2)=0.591072
.nodeset v(xs1.xcc.1)=0.591072
.nodeset v(xref.xshaper.xs1.xcc.1)=0.591072
.nodeset v(xs1.xrz.dt)=0
.nodeset v(xref.xshaper.xs1.xrz.dt)=0
.nodeset v(xs2.nz)=0.58069
.nodeset v(xref.xshaper.xs2.nz)=0.58069
.nodeset v(xs2.tail)=1.72294
.nodeset v(xref.xshaper.xs2.tail)=1.72294
.nodeset v(xs2.x1)=0.599143
.nodeset v(xref.xshaper.xs2.x1)=0.599143
.nodeset v(xs2.x2)=0.58069
.nodeset v(xref.xshaper.xs2.x2)=0.58069
.nodeset v(xs2.xcc.1)=0.58069
.nodeset v(xref.xshaper.xs2.xcc.1)=0.58069
.nodeset v(xs2.xrz.dt)=0
.nodeset v(xref.xshaper.xs2.xrz.dt)=0
.nodeset v(xs3.nz)=0.608565
.nodeset v(xref.xshaper.xs3.nz)=0.608565
.nodeset v(xs3.tail)=1.72334
.nodeset v(xref.xshaper.xs3.tail)=1.72334
.nodeset v(xs3.x1)=0.598857
.nodeset v(xref.xshaper.xs3.x1)=0.598857
.nodeset v(xs3.x2)=0.608565
.nodeset v(xref.xshaper.xs3.x2)=0.608565
.nodeset v(xs3.xcc.1)=0.608565
.nodeset v(xref.xshaper.xs3.xcc.1)=0.608565
.nodeset v(xs3.xrz.dt)=0
.nodeset v(xref.xshaper.xs3.xrz.dt)=0
.endif
