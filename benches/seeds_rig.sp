* OPERATING POINT SEEDS OF THE STABILITY RIG AT EACH CORNER
* Written by make seeds from the operating point of the channel on the core's
* schematic, at 1 nA and mid codes: each node under the rig's name and under the
* reference macro's, at slow_cold and fast_hot. The supply picks the corner.

.if (vdd < 3.15)
.nodeset v(in)=0.703189
.nodeset v(in_ref)=0.703189
.nodeset v(out)=0.330771
.nodeset v(out_ref)=0.330771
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
.nodeset v(v3)=0.330652
.nodeset v(xref.v3)=0.330652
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
.nodeset v(xbuffer.d2)=0.876521
.nodeset v(xref.xbuffer.xamp.d2)=0.876521
.nodeset v(xbuffer.tail)=1.21553
.nodeset v(xref.xbuffer.xamp.tail)=1.21553
.nodeset v(xbuffer.xcc.1)=0.876521
.nodeset v(xref.xbuffer.xamp.xcc.1)=0.876521
.nodeset v(xbuffer.xrz.dt)=0
.nodeset v(xref.xbuffer.xamp.xrz.dt)=0
.nodeset v(xbuffer.zc)=0.876521
.nodeset v(xref.xbuffer.xamp.zc)=0.876521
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
.nodeset v(xdac.bb0)=8.6543e-12
.nodeset v(xref.xdac.bb0)=8.6543e-12
.nodeset v(xdac.bb1)=8.65432e-12
.nodeset v(xref.xdac.bb1)=8.65432e-12
.nodeset v(xdac.bb2)=8.65438e-12
.nodeset v(xref.xdac.bb2)=8.65438e-12
.nodeset v(xdac.bb3)=8.6544e-12
.nodeset v(xref.xdac.bb3)=8.6544e-12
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
.nodeset v(xdac.bn4)=8.65449e-12
.nodeset v(xref.xdac.bn4)=8.65449e-12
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
.nodeset v(xservo.a)=1.40854
.nodeset v(xref.xservo.a)=1.40854
.nodeset v(xservo.aref)=1.45182
.nodeset v(xref.xservo.aref)=1.45182
.nodeset v(xservo.cl)=0.0943349
.nodeset v(xref.xservo.cl)=0.0943349
.nodeset v(xservo.ct)=0.967885
.nodeset v(xref.xservo.ct)=0.967885
.nodeset v(xservo.d)=0.683192
.nodeset v(xref.xservo.d)=0.683192
.nodeset v(xservo.da)=0.553513
.nodeset v(xref.xservo.da)=0.553513
.nodeset v(xservo.db)=0.557387
.nodeset v(xref.xservo.db)=0.557387
.nodeset v(xservo.f)=0.624653
.nodeset v(xref.xservo.f)=0.624653
.nodeset v(xservo.fr)=0.65906
.nodeset v(xref.xservo.fr)=0.65906
.nodeset v(xservo.na)=0.797894
.nodeset v(xref.xservo.na)=0.797894
.nodeset v(xservo.nb)=0.802148
.nodeset v(xref.xservo.nb)=0.802148
.nodeset v(xservo.np)=0.603972
.nodeset v(xref.xservo.np)=0.603972
.nodeset v(xservo.nr)=0.80006
.nodeset v(xref.xservo.nr)=0.80006
.nodeset v(xservo.nt)=0.727984
.nodeset v(xref.xservo.nt)=0.727984
.nodeset v(xservo.oa0)=0.072715
.nodeset v(xref.xservo.oa0)=0.072715
.nodeset v(xservo.oa1)=0.0562827
.nodeset v(xref.xservo.oa1)=0.0562827
.nodeset v(xservo.oa10)=0.01509
.nodeset v(xref.xservo.oa10)=0.01509
.nodeset v(xservo.oa11)=0.0129267
.nodeset v(xref.xservo.oa11)=0.0129267
.nodeset v(xservo.oa12)=0.010928
.nodeset v(xref.xservo.oa12)=0.010928
.nodeset v(xservo.oa13)=0.0090695
.nodeset v(xref.xservo.oa13)=0.0090695
.nodeset v(xservo.oa14)=0.00733195
.nodeset v(xref.xservo.oa14)=0.00733195
.nodeset v(xservo.oa15)=0.00569976
.nodeset v(xref.xservo.oa15)=0.00569976
.nodeset v(xservo.oa16)=0.0041602
.nodeset v(xref.xservo.oa16)=0.0041602
.nodeset v(xservo.oa17)=0.00270272
.nodeset v(xref.xservo.oa17)=0.00270272
.nodeset v(xservo.oa18)=0.00131848
.nodeset v(xref.xservo.oa18)=0.00131848
.nodeset v(xservo.oa2)=0.0466179
.nodeset v(xref.xservo.oa2)=0.0466179
.nodeset v(xservo.oa3)=0.0397257
.nodeset v(xref.xservo.oa3)=0.0397257
.nodeset v(xservo.oa4)=0.0343534
.nodeset v(xref.xservo.oa4)=0.0343534
.nodeset v(xservo.oa5)=0.0299427
.nodeset v(xref.xservo.oa5)=0.0299427
.nodeset v(xservo.oa6)=0.0261959
.nodeset v(xref.xservo.oa6)=0.0261959
.nodeset v(xservo.oa7)=0.0229351
.nodeset v(xref.xservo.oa7)=0.0229351
.nodeset v(xservo.oa8)=0.0200457
.nodeset v(xref.xservo.oa8)=0.0200457
.nodeset v(xservo.oa9)=0.0174493
.nodeset v(xref.xservo.oa9)=0.0174493
.nodeset v(xservo.ob0)=0.0728099
.nodeset v(xref.xservo.ob0)=0.0728099
.nodeset v(xservo.ob1)=0.0564446
.nodeset v(xref.xservo.ob1)=0.0564446
.nodeset v(xservo.ob10)=0.0151951
.nodeset v(xref.xservo.ob10)=0.0151951
.nodeset v(xservo.ob11)=0.01302
.nodeset v(xref.xservo.ob11)=0.01302
.nodeset v(xservo.ob12)=0.0110096
.nodeset v(xref.xservo.ob12)=0.0110096
.nodeset v(xservo.ob13)=0.00913931
.nodeset v(xref.xservo.ob13)=0.00913931
.nodeset v(xservo.ob14)=0.00739001
.nodeset v(xref.xservo.ob14)=0.00739001
.nodeset v(xservo.ob15)=0.0057461
.nodeset v(xref.xservo.ob15)=0.0057461
.nodeset v(xservo.ob16)=0.00419486
.nodeset v(xref.xservo.ob16)=0.00419486
.nodeset v(xservo.ob17)=0.00272576
.nodeset v(xref.xservo.ob17)=0.00272576
.nodeset v(xservo.ob18)=0.00132996
.nodeset v(xref.xservo.ob18)=0.00132996
.nodeset v(xservo.ob2)=0.0467925
.nodeset v(xref.xservo.ob2)=0.0467925
.nodeset v(xservo.ob3)=0.0398997
.nodeset v(xref.xservo.ob3)=0.0398997
.nodeset v(xservo.ob4)=0.0345215
.nodeset v(xref.xservo.ob4)=0.0345215
.nodeset v(xservo.ob5)=0.0301024
.nodeset v(xref.xservo.ob5)=0.0301024
.nodeset v(xservo.ob6)=0.0263457
.nodeset v(xref.xservo.ob6)=0.0263457
.nodeset v(xservo.ob7)=0.0230743
.nodeset v(xref.xservo.ob7)=0.0230743
.nodeset v(xservo.ob8)=0.0201737
.nodeset v(xref.xservo.ob8)=0.0201737
.nodeset v(xservo.ob9)=0.0175659
.nodeset v(xref.xservo.ob9)=0.0175659
.nodeset v(xservo.pm)=2.39251
.nodeset v(xref.xservo.pm)=2.39251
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
.nodeset v(xservo.rd0)=1.37138
.nodeset v(xref.xservo.rd0)=1.37138
.nodeset v(xservo.rd1)=1.36719
.nodeset v(xref.xservo.rd1)=1.36719
.nodeset v(xservo.rd2)=1.36299
.nodeset v(xref.xservo.rd2)=1.36299
.nodeset v(xservo.rd3)=1.3588
.nodeset v(xref.xservo.rd3)=1.3588
.nodeset v(xservo.rd4)=1.35461
.nodeset v(xref.xservo.rd4)=1.35461
.nodeset v(xservo.rd5)=1.35043
.nodeset v(xref.xservo.rd5)=1.35043
.nodeset v(xservo.sa)=1.37558
.nodeset v(xref.xservo.sa)=1.37558
.nodeset v(xservo.sb)=1.34624
.nodeset v(xref.xservo.sb)=1.34624
.nodeset v(xservo.t)=0.228281
.nodeset v(xref.xservo.t)=0.228281
.nodeset v(xservo.ta)=1.03349
.nodeset v(xref.xservo.ta)=1.03349
.nodeset v(xservo.tgate)=0.826582
.nodeset v(xref.xservo.tgate)=0.826582
.nodeset v(xservo.vint)=1.49051
.nodeset v(xref.xservo.vint)=1.49051
.nodeset v(xservo.xcd.1)=0.683192
.nodeset v(xref.xservo.xcd.1)=0.683192
.nodeset v(xservo.xcint.1)=1.49051
.nodeset v(xref.xservo.xcint.1)=1.49051
.nodeset v(xservo.xcp.1)=0.624653
.nodeset v(xref.xservo.xcp.1)=0.624653
.nodeset v(xservo.xcpr.1)=0.65906
.nodeset v(xref.xservo.xcpr.1)=0.65906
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
.nodeset v(n2)=1.41581
.nodeset v(xref.xshaper.n2)=1.41581
.nodeset v(n3)=1.41655
.nodeset v(xref.xshaper.n3)=1.41655
.nodeset v(v1)=1.27959
.nodeset v(xref.xshaper.v1)=1.27959
.nodeset v(v2)=1.68824
.nodeset v(xref.xshaper.v2)=1.68824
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
.nodeset v(xn3.mid)=0.8736
.nodeset v(xref.xshaper.xn3.mid)=0.8736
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
.nodeset v(xn3.xtrim.s0)=1.43358e-11
.nodeset v(xref.xshaper.xn3.xtrim.s0)=1.43358e-11
.nodeset v(xn3.xtrim.s1)=1.43359e-11
.nodeset v(xref.xshaper.xn3.xtrim.s1)=1.43359e-11
.nodeset v(xn3.xtrim.s2)=1.4336e-11
.nodeset v(xref.xshaper.xn3.xtrim.s2)=1.4336e-11
.nodeset v(xn3.xtrim.s3)=1.43359e-11
.nodeset v(xref.xshaper.xn3.xtrim.s3)=1.43359e-11
.nodeset v(xn3.xtrim.s4)=2.99983
.nodeset v(xref.xshaper.xn3.xtrim.s4)=2.99983
.nodeset v(xn3.xtrim.t0)=1.68651
.nodeset v(xref.xshaper.xn3.xtrim.t0)=1.68651
.nodeset v(xn3.xtrim.t1)=1.68304
.nodeset v(xref.xshaper.xn3.xtrim.t1)=1.68304
.nodeset v(xn3.xtrim.t2)=1.67609
.nodeset v(xref.xshaper.xn3.xtrim.t2)=1.67609
.nodeset v(xn3.xtrim.t3)=1.6622
.nodeset v(xref.xshaper.xn3.xtrim.t3)=1.6622
.nodeset v(xn3.xtrim.t4)=1.66172
.nodeset v(xref.xshaper.xn3.xtrim.t4)=1.66172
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
.nodeset v(xn3.xtrim.xd4.coden)=1.43208e-11
.nodeset v(xref.xshaper.xn3.xtrim.xd4.coden)=1.43208e-11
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
.nodeset v(xs2.nz)=0.742358
.nodeset v(xref.xshaper.xs2.nz)=0.742358
.nodeset v(xs2.tail)=2.1487
.nodeset v(xref.xshaper.xs2.tail)=2.1487
.nodeset v(xs2.x1)=0.761999
.nodeset v(xref.xshaper.xs2.x1)=0.761999
.nodeset v(xs2.x2)=0.742358
.nodeset v(xref.xshaper.xs2.x2)=0.742358
.nodeset v(xs2.xcc.1)=0.742358
.nodeset v(xref.xshaper.xs2.xcc.1)=0.742358
.nodeset v(xs2.xrz.dt)=0
.nodeset v(xref.xshaper.xs2.xrz.dt)=0
.nodeset v(xs3.nz)=0.772896
.nodeset v(xref.xshaper.xs3.nz)=0.772896
.nodeset v(xs3.tail)=2.14913
.nodeset v(xref.xshaper.xs3.tail)=2.14913
.nodeset v(xs3.x1)=0.7617
.nodeset v(xref.xshaper.xs3.x1)=0.7617
.nodeset v(xs3.x2)=0.772896
.nodeset v(xref.xshaper.xs3.x2)=0.772896
.nodeset v(xs3.xcc.1)=0.772896
.nodeset v(xref.xshaper.xs3.xcc.1)=0.772896
.nodeset v(xs3.xrz.dt)=0
.nodeset v(xref.xshaper.xs3.xrz.dt)=0
.endif

.if (vdd > 3.45)
.nodeset v(in)=0.525221
.nodeset v(in_ref)=0.525221
.nodeset v(out)=0.275449
.nodeset v(out_ref)=0.275449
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
.nodeset v(v3)=0.275175
.nodeset v(xref.v3)=0.275175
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
.nodeset v(xbuffer.d2)=0.744881
.nodeset v(xref.xbuffer.xamp.d2)=0.744881
.nodeset v(xbuffer.tail)=0.988564
.nodeset v(xref.xbuffer.xamp.tail)=0.988564
.nodeset v(xbuffer.xcc.1)=0.744881
.nodeset v(xref.xbuffer.xamp.xcc.1)=0.744881
.nodeset v(xbuffer.xrz.dt)=0
.nodeset v(xref.xbuffer.xamp.xrz.dt)=0
.nodeset v(xbuffer.zc)=0.744881
.nodeset v(xref.xbuffer.xamp.zc)=0.744881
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
.nodeset v(xservo.a)=2.26921
.nodeset v(xref.xservo.a)=2.26921
.nodeset v(xservo.aref)=2.29999
.nodeset v(xref.xservo.aref)=2.29999
.nodeset v(xservo.cl)=0.168292
.nodeset v(xref.xservo.cl)=0.168292
.nodeset v(xservo.ct)=1.67613
.nodeset v(xref.xservo.ct)=1.67613
.nodeset v(xservo.d)=1.53738
.nodeset v(xref.xservo.d)=1.53738
.nodeset v(xservo.da)=0.370381
.nodeset v(xref.xservo.da)=0.370381
.nodeset v(xservo.db)=0.374401
.nodeset v(xref.xservo.db)=0.374401
.nodeset v(xservo.f)=1.46641
.nodeset v(xref.xservo.f)=1.46641
.nodeset v(xservo.fr)=1.49194
.nodeset v(xref.xservo.fr)=1.49194
.nodeset v(xservo.na)=0.647338
.nodeset v(xref.xservo.na)=0.647338
.nodeset v(xservo.nb)=0.651742
.nodeset v(xref.xservo.nb)=0.651742
.nodeset v(xservo.np)=0.42929
.nodeset v(xref.xservo.np)=0.42929
.nodeset v(xservo.nr)=0.649567
.nodeset v(xref.xservo.nr)=0.649567
.nodeset v(xservo.nt)=0.569708
.nodeset v(xref.xservo.nt)=0.569708
.nodeset v(xservo.oa0)=0.0904085
.nodeset v(xref.xservo.oa0)=0.0904085
.nodeset v(xservo.oa1)=0.0698128
.nodeset v(xref.xservo.oa1)=0.0698128
.nodeset v(xservo.oa10)=0.018527
.nodeset v(xref.xservo.oa10)=0.018527
.nodeset v(xservo.oa11)=0.0158587
.nodeset v(xref.xservo.oa11)=0.0158587
.nodeset v(xservo.oa12)=0.0133968
.nodeset v(xref.xservo.oa12)=0.0133968
.nodeset v(xservo.oa13)=0.0111106
.nodeset v(xref.xservo.oa13)=0.0111106
.nodeset v(xservo.oa14)=0.00897595
.nodeset v(xref.xservo.oa14)=0.00897595
.nodeset v(xservo.oa15)=0.00697324
.nodeset v(xref.xservo.oa15)=0.00697324
.nodeset v(xservo.oa16)=0.0050865
.nodeset v(xref.xservo.oa16)=0.0050865
.nodeset v(xservo.oa17)=0.00330249
.nodeset v(xref.xservo.oa17)=0.00330249
.nodeset v(xservo.oa18)=0.00161012
.nodeset v(xref.xservo.oa18)=0.00161012
.nodeset v(xservo.oa2)=0.0577233
.nodeset v(xref.xservo.oa2)=0.0577233
.nodeset v(xservo.oa3)=0.0491175
.nodeset v(xref.xservo.oa3)=0.0491175
.nodeset v(xservo.oa4)=0.0424209
.nodeset v(xref.xservo.oa4)=0.0424209
.nodeset v(xservo.oa5)=0.0369321
.nodeset v(xref.xservo.oa5)=0.0369321
.nodeset v(xservo.oa6)=0.0322767
.nodeset v(xref.xservo.oa6)=0.0322767
.nodeset v(xservo.oa7)=0.0282316
.nodeset v(xref.xservo.oa7)=0.0282316
.nodeset v(xservo.oa8)=0.0246524
.nodeset v(xref.xservo.oa8)=0.0246524
.nodeset v(xservo.oa9)=0.021441
.nodeset v(xref.xservo.oa9)=0.021441
.nodeset v(xservo.ob0)=0.0904147
.nodeset v(xref.xservo.ob0)=0.0904147
.nodeset v(xservo.ob1)=0.0699
.nodeset v(xref.xservo.ob1)=0.0699
.nodeset v(xservo.ob10)=0.0186007
.nodeset v(xref.xservo.ob10)=0.0186007
.nodeset v(xservo.ob11)=0.0159245
.nodeset v(xref.xservo.ob11)=0.0159245
.nodeset v(xservo.ob12)=0.0134545
.nodeset v(xref.xservo.ob12)=0.0134545
.nodeset v(xservo.ob13)=0.0111601
.nodeset v(xref.xservo.ob13)=0.0111601
.nodeset v(xservo.ob14)=0.00901722
.nodeset v(xref.xservo.ob14)=0.00901722
.nodeset v(xservo.ob15)=0.00700626
.nodeset v(xref.xservo.ob15)=0.00700626
.nodeset v(xservo.ob16)=0.00511126
.nodeset v(xref.xservo.ob16)=0.00511126
.nodeset v(xservo.ob17)=0.00331899
.nodeset v(xref.xservo.ob17)=0.00331899
.nodeset v(xservo.ob18)=0.00161836
.nodeset v(xref.xservo.ob18)=0.00161836
.nodeset v(xservo.ob2)=0.0578307
.nodeset v(xref.xservo.ob2)=0.0578307
.nodeset v(xservo.ob3)=0.0492301
.nodeset v(xref.xservo.ob3)=0.0492301
.nodeset v(xservo.ob4)=0.0425326
.nodeset v(xref.xservo.ob4)=0.0425326
.nodeset v(xservo.ob5)=0.0370399
.nodeset v(xref.xservo.ob5)=0.0370399
.nodeset v(xservo.ob6)=0.0323792
.nodeset v(xref.xservo.ob6)=0.0323792
.nodeset v(xservo.ob7)=0.0283275
.nodeset v(xref.xservo.ob7)=0.0283275
.nodeset v(xservo.ob8)=0.0247413
.nodeset v(xref.xservo.ob8)=0.0247413
.nodeset v(xservo.ob9)=0.0215224
.nodeset v(xref.xservo.ob9)=0.0215224
.nodeset v(xservo.pm)=3.21457
.nodeset v(xref.xservo.pm)=3.21457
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
.nodeset v(xservo.rd0)=2.00711
.nodeset v(xref.xservo.rd0)=2.00711
.nodeset v(xservo.rd1)=2.00419
.nodeset v(xref.xservo.rd1)=2.00419
.nodeset v(xservo.rd2)=2.00127
.nodeset v(xref.xservo.rd2)=2.00127
.nodeset v(xservo.rd3)=1.99835
.nodeset v(xref.xservo.rd3)=1.99835
.nodeset v(xservo.rd4)=1.99544
.nodeset v(xref.xservo.rd4)=1.99544
.nodeset v(xservo.rd5)=1.99253
.nodeset v(xref.xservo.rd5)=1.99253
.nodeset v(xservo.sa)=2.01004
.nodeset v(xref.xservo.sa)=2.01004
.nodeset v(xservo.sb)=1.98962
.nodeset v(xref.xservo.sb)=1.98962
.nodeset v(xservo.t)=1.13054
.nodeset v(xref.xservo.t)=1.13054
.nodeset v(xservo.ta)=0.778448
.nodeset v(xref.xservo.ta)=0.778448
.nodeset v(xservo.tgate)=1.77495
.nodeset v(xref.xservo.tgate)=1.77495
.nodeset v(xservo.vint)=2.19048
.nodeset v(xref.xservo.vint)=2.19048
.nodeset v(xservo.xcd.1)=1.53738
.nodeset v(xref.xservo.xcd.1)=1.53738
.nodeset v(xservo.xcint.1)=2.19048
.nodeset v(xref.xservo.xcint.1)=2.19048
.nodeset v(xservo.xcp.1)=1.46641
.nodeset v(xref.xservo.xcp.1)=1.46641
.nodeset v(xservo.xcpr.1)=1.49194
.nodeset v(xref.xservo.xcpr.1)=1.49194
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
.nodeset v(n2)=1.18933
.nodeset v(xref.xshaper.n2)=1.18933
.nodeset v(n3)=1.19002
.nodeset v(xref.xshaper.n3)=1.19002
.nodeset v(v1)=1.07465
.nodeset v(xref.xshaper.v1)=1.07465
.nodeset v(v2)=1.41869
.nodeset v(xref.xshaper.v2)=1.41869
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
.nodeset v(xn3.mid)=0.732596
.nodeset v(xref.xshaper.xn3.mid)=0.732596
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
.nodeset v(xn3.xtrim.t0)=1.41722
.nodeset v(xref.xshaper.xn3.xtrim.t0)=1.41722
.nodeset v(xn3.xtrim.t1)=1.41429
.nodeset v(xref.xshaper.xn3.xtrim.t1)=1.41429
.nodeset v(xn3.xtrim.t2)=1.40843
.nodeset v(xref.xshaper.xn3.xtrim.t2)=1.40843
.nodeset v(xn3.xtrim.t3)=1.39672
.nodeset v(xref.xshaper.xn3.xtrim.t3)=1.39672
.nodeset v(xn3.xtrim.t4)=1.39658
.nodeset v(xref.xshaper.xn3.xtrim.t4)=1.39658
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
.nodeset v(xn3.xtrim.xd4.coden)=4.75915e-08
.nodeset v(xref.xshaper.xn3.xtrim.xd4.coden)=4.75915e-08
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
.nodeset v(xs1.nz)=0.591073
.nodeset v(xref.xshaper.xs1.nz)=0.591073
.nodeset v(xs1.tail)=1.72309
.nodeset v(xref.xshaper.xs1.tail)=1.72309
.nodeset v(xs1.x1)=0.599036
.nodeset v(xref.xshaper.xs1.x1)=0.599036
.nodeset v(xs1.x2)=0.591073
.nodeset v(xref.xshaper.xs1.x2)=0.591073
.nodeset v(xs1.xcc.1)=0.591073
.nodeset v(xref.xshaper.xs1.xcc.1)=0.591073
.nodeset v(xs1.xrz.dt)=0
.nodeset v(xref.xshaper.xs1.xrz.dt)=0
.nodeset v(xs2.nz)=0.580689
.nodeset v(xref.xshaper.xs2.nz)=0.580689
.nodeset v(xs2.tail)=1.72294
.nodeset v(xref.xshaper.xs2.tail)=1.72294
.nodeset v(xs2.x1)=0.599143
.nodeset v(xref.xshaper.xs2.x1)=0.599143
.nodeset v(xs2.x2)=0.580689
.nodeset v(xref.xshaper.xs2.x2)=0.580689
.nodeset v(xs2.xcc.1)=0.580689
.nodeset v(xref.xshaper.xs2.xcc.1)=0.580689
.nodeset v(xs2.xrz.dt)=0
.nodeset v(xref.xshaper.xs2.xrz.dt)=0
.nodeset v(xs3.nz)=0.60857
.nodeset v(xref.xshaper.xs3.nz)=0.60857
.nodeset v(xs3.tail)=1.72334
.nodeset v(xref.xshaper.xs3.tail)=1.72334
.nodeset v(xs3.x1)=0.598857
.nodeset v(xref.xshaper.xs3.x1)=0.598857
.nodeset v(xs3.x2)=0.60857
.nodeset v(xref.xshaper.xs3.x2)=0.60857
.nodeset v(xs3.xcc.1)=0.60857
.nodeset v(xref.xshaper.xs3.xcc.1)=0.60857
.nodeset v(xs3.xrz.dt)=0
.nodeset v(xref.xshaper.xs3.xrz.dt)=0
.endif
