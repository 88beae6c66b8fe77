* OPERATING POINT SEEDS AT EACH CORNER
* Written by make seeds from the operating point of every block's schematic, for
* make schematic, at 1 nA and mid codes. From
* these levels Newton converges directly, where the gmin steps took 3,500 to
* 4,800 iterations. The supply picks the corner. A run far from every corner
* fails the direct Newton and goes on to the gmin steps as before. The servo's
* inner nodes form a group of their own at each corner.
.option noopiter=0

* SEEDED PARAMETERS
* These .param lines win over those of benches/seeds.sp, and a bench that
* carries its levels from run to run still moves them with alterparam.
.param seed_vref={(vdd < 3.15 ? 1.41628 : vdd > 3.45 ? 1.18978 : 1.30212)}
.param seed_vref2={(vdd < 3.15 ? 1.41654 : vdd > 3.45 ? 1.19004 : 1.30238)}
.param seed_vg1={(vdd < 3.15 ? 1.29722 : vdd > 3.45 ? 1.13425 : 1.20535)}
.param seed_vg2={(vdd < 3.15 ? 1.99083 : vdd > 3.45 ? 1.63916 : 1.82115)}
.param seed_in={(vdd < 3.15 ? 0.703189 : vdd > 3.45 ? 0.525221 : 0.622154)}
.param seed_out1={(vdd < 3.15 ? 2.11856 : vdd > 3.45 ? 1.77787 : 1.94738)+0.35*(ileak-1n)/9n}
.param seed_in2={(vdd < 3.15 ? 1.41574 : vdd > 3.45 ? 1.18892 : 1.30148)}
.param seed_out2={(vdd < 3.15 ? 0.984105 : vdd > 3.45 ? 0.829783 : 0.905999)-0.2*(ileak-1n)/9n}
.param seed_sum1={(vdd < 3.15 ? 1.41607 : vdd > 3.45 ? 1.18959 : 1.30192)}
.param seed_vint={(vdd < 3.15 ? 1.49055 : vdd > 3.45 ? 2.19055 : 1.84374)-0.3*(ileak-1n)/9n}
.param nodeset_out={(vdd < 3.15 ? 0.330898 : vdd > 3.45 ? 0.275615 : 0.303284)+0.005*(bcode-16)}
.param nodeset_v2={seed_vref+(seed_vref-nodeset_out)/4}
.param nodeset_v1={seed_vref-(nodeset_v2-seed_vref)/2}

.if (vdd < 3.15)
* FIXTURE AND CHANNEL NETS AT SLOW_COLD
.nodeset v(b0)=0
.nodeset v(b1)=0
.nodeset v(b2)=0
.nodeset v(b3)=0
.nodeset v(b4)=3
.nodeset v(base0)=0
.nodeset v(base1)=0
.nodeset v(base2)=0
.nodeset v(base3)=0
.nodeset v(base4)=3
.nodeset v(g0)=0
.nodeset v(g1)=0
.nodeset v(g2)=0
.nodeset v(g3)=0
.nodeset v(g4)=3
.nodeset v(gain0)=0
.nodeset v(gain1)=0
.nodeset v(gain2)=0
.nodeset v(gain3)=0
.nodeset v(gain4)=3
.nodeset v(iref)=0.946095
.nodeset v(test)=1.5
.nodeset v(therm)=0.73
.nodeset v(tsrc)=1.5
.nodeset v(vdd)=3
.nodeset v(xdut.ib_a1)=1.31395
.nodeset v(xdut.ib_a2)=1.86271
.nodeset v(xdut.ib_buf)=2.01915
.nodeset v(xdut.ib_dac)=1.90675
.nodeset v(xdut.ib_s1)=1.91421
.nodeset v(xdut.ib_s2)=1.91421
.nodeset v(xdut.ib_s3)=1.91421
.nodeset v(xdut.ib_servo)=1.68996
* BIAS AT SLOW_COLD
.nodeset v(xdut.xbias.gq)=2.29358
.nodeset v(xdut.xbias.gqa)=2.99251
.nodeset v(xdut.xbias.gqb)=2.98226
.nodeset v(xdut.xbias.gqc)=2.96537
.nodeset v(xdut.xbias.gr)=2.29358
.nodeset v(xdut.xbias.gra)=2.99251
.nodeset v(xdut.xbias.grb)=2.98226
.nodeset v(xdut.xbias.grc)=2.96537
.nodeset v(xdut.xbias.k1_0)=0.0663181
.nodeset v(xdut.xbias.k1_1)=0.0483976
.nodeset v(xdut.xbias.k1_2)=0.0373321
.nodeset v(xdut.xbias.k1_3)=0.0291153
.nodeset v(xdut.xbias.k1_4)=0.0224833
.nodeset v(xdut.xbias.k1_5)=0.016869
.nodeset v(xdut.xbias.k1_6)=0.0119675
.nodeset v(xdut.xbias.k1_7)=0.00759554
.nodeset v(xdut.xbias.k1_8)=0.00363374
.nodeset v(xdut.xbias.ncas)=1.94636
.nodeset v(xdut.xbias.ncasm)=0.951139
.nodeset v(xdut.xbias.nm)=0.635379
.nodeset v(xdut.xbias.np)=2.01472
.nodeset v(xdut.xbias.nq)=2.33032
.nodeset v(xdut.xbias.rawq)=1.41693
.nodeset v(xdut.xbias.rawr)=1.41693
.nodeset v(xdut.xbias.sink_a1)=0.924062
.nodeset v(xdut.xbias.sink_a2)=0.930319
.nodeset v(xdut.xbias.sink_buf)=0.931758
.nodeset v(xdut.xbias.sink_dac)=0.930732
.nodeset v(xdut.xbias.sink_s1)=0.930801
.nodeset v(xdut.xbias.sink_s2)=0.930801
.nodeset v(xdut.xbias.sink_s3)=0.930801
.nodeset v(xdut.xbias.sink_servo)=0.928616
.nodeset v(xdut.xbias.t1)=2.12456
.nodeset v(xdut.xbias.t2)=0.981182
.nodeset v(xdut.xbias.u1a)=2.11083
.nodeset v(xdut.xbias.u1b)=2.09354
.nodeset v(xdut.xbias.u1c)=2.06836
.nodeset v(xdut.xbias.u2a)=1.02031
.nodeset v(xdut.xbias.xcg1.1)=1.29722
.nodeset v(xdut.xbias.xcg2.1)=1.99083
.nodeset v(xdut.xbias.xcq.1)=1.41654
.nodeset v(xdut.xbias.xcr.1)=1.41628
.nodeset v(xdut.xbias.xrq.dt)=0
.nodeset v(xdut.xbias.xrr.dt)=0
.nodeset v(xdut.xbias.xrt1.dt)=0
.nodeset v(xdut.xbias.xrt2.dt)=0
* CORE AT SLOW_COLD
.nodeset v(xdut.xcore.xct.1)=1.5
.nodeset v(xdut.xcore.xfb1.n1)=2.10519
.nodeset v(xdut.xcore.xfb1.n2)=2.08832
.nodeset v(xdut.xcore.xfb1.n3)=2.06365
.nodeset v(xdut.xcore.xfb1.xcf.1)=2.11856
.nodeset v(xdut.xcore.xfb2.n1)=1.02246
.nodeset v(xdut.xcore.xfb2.xcf.1)=1.41574
.nodeset v(xdut.xcore.xpre.gr)=0.690238
.nodeset v(xdut.xcore.xpre.nc)=0.707815
.nodeset v(xdut.xcore.xpre.pc)=2.0867
.nodeset v(xdut.xcore.xpre.vbl)=2.00149
.nodeset v(xdut.xcore.xpre.vbn)=1.12151
.nodeset v(xdut.xcore.xpre.vbp)=1.31393
.nodeset v(xdut.xcore.xpre.vbpc)=1.09762
.nodeset v(xdut.xcore.xpre.vcg)=1.71418
.nodeset v(xdut.xcore.xpre.x)=1.34613
.nodeset v(xdut.xcore.xpre.xcbl.1)=2.00149
.nodeset v(xdut.xcore.xpre.xcbpc.1)=1.09762
.nodeset v(xdut.xcore.xpre.xcc.1)=1.34613
.nodeset v(xdut.xcore.xpre.xcf.1)=1.31393
.nodeset v(xdut.xcore.xpre.xcg.1)=1.71418
.nodeset v(xdut.xcore.xrn1.n1)=1.02246
.nodeset v(xdut.xcore.xrn1.xcf.1)=1.41607
.nodeset v(xdut.xcore.xrn2.n1)=1.02246
.nodeset v(xdut.xcore.xrn2.xcf.1)=1.41607
.nodeset v(xdut.xcore.xrn3.n1)=1.02246
.nodeset v(xdut.xcore.xrn3.xcf.1)=1.41607
.nodeset v(xdut.xcore.xrn4.n1)=1.02246
.nodeset v(xdut.xcore.xrn4.xcf.1)=1.41607
.nodeset v(xdut.xcore.xrn5.n1)=1.02246
.nodeset v(xdut.xcore.xrn5.xcf.1)=1.41607
.nodeset v(xdut.xcore.xrp1.n1)=2.10519
.nodeset v(xdut.xcore.xrp1.n2)=2.08833
.nodeset v(xdut.xcore.xrp1.n3)=2.06367
.nodeset v(xdut.xcore.xrp1.xcf.1)=2.11856
.nodeset v(xdut.xcore.xrp10.n1)=2.10519
.nodeset v(xdut.xcore.xrp10.n2)=2.08833
.nodeset v(xdut.xcore.xrp10.n3)=2.06367
.nodeset v(xdut.xcore.xrp10.xcf.1)=2.11856
.nodeset v(xdut.xcore.xrp2.n1)=2.10519
.nodeset v(xdut.xcore.xrp2.n2)=2.08833
.nodeset v(xdut.xcore.xrp2.n3)=2.06367
.nodeset v(xdut.xcore.xrp2.xcf.1)=2.11856
.nodeset v(xdut.xcore.xrp3.n1)=2.10519
.nodeset v(xdut.xcore.xrp3.n2)=2.08833
.nodeset v(xdut.xcore.xrp3.n3)=2.06367
.nodeset v(xdut.xcore.xrp3.xcf.1)=2.11856
.nodeset v(xdut.xcore.xrp4.n1)=2.10519
.nodeset v(xdut.xcore.xrp4.n2)=2.08833
.nodeset v(xdut.xcore.xrp4.n3)=2.06367
.nodeset v(xdut.xcore.xrp4.xcf.1)=2.11856
.nodeset v(xdut.xcore.xrp5.n1)=2.10519
.nodeset v(xdut.xcore.xrp5.n2)=2.08833
.nodeset v(xdut.xcore.xrp5.n3)=2.06367
.nodeset v(xdut.xcore.xrp5.xcf.1)=2.11856
.nodeset v(xdut.xcore.xrp6.n1)=2.10519
.nodeset v(xdut.xcore.xrp6.n2)=2.08833
.nodeset v(xdut.xcore.xrp6.n3)=2.06367
.nodeset v(xdut.xcore.xrp6.xcf.1)=2.11856
.nodeset v(xdut.xcore.xrp7.n1)=2.10519
.nodeset v(xdut.xcore.xrp7.n2)=2.08833
.nodeset v(xdut.xcore.xrp7.n3)=2.06367
.nodeset v(xdut.xcore.xrp7.xcf.1)=2.11856
.nodeset v(xdut.xcore.xrp8.n1)=2.10519
.nodeset v(xdut.xcore.xrp8.n2)=2.08833
.nodeset v(xdut.xcore.xrp8.n3)=2.06367
.nodeset v(xdut.xcore.xrp8.xcf.1)=2.11856
.nodeset v(xdut.xcore.xrp9.n1)=2.10519
.nodeset v(xdut.xcore.xrp9.n2)=2.08833
.nodeset v(xdut.xcore.xrp9.n3)=2.06367
.nodeset v(xdut.xcore.xrp9.xcf.1)=2.11856
.nodeset v(xdut.xcore.xst2.da)=1.10768
.nodeset v(xdut.xcore.xst2.tail)=2.22031
.nodeset v(xdut.xcore.xst2.vbn)=0.821896
.nodeset v(xdut.xcore.xst2.xcc.1)=1.88882
.nodeset v(xdut.xcore.xst2.xrz.dt)=0
.nodeset v(xdut.xcore.xst2.y1)=0.746494
.nodeset v(xdut.xcore.xst2.z)=1.88882
.nodeset v(xdut.xcore.xst2.zc)=1.88882
* SHAPER AT SLOW_COLD
.nodeset v(xdut.xshaper.n2)=1.41581
.nodeset v(xdut.xshaper.n3)=1.41655
.nodeset v(xdut.xshaper.xn1.xc1.1)=1.41607
.nodeset v(xdut.xshaper.xn1.xr1.dt)=0
.nodeset v(xdut.xshaper.xn2.xc2.1)=1.41581
.nodeset v(xdut.xshaper.xn2.xra.dt)=0
.nodeset v(xdut.xshaper.xn2.xrb.dt)=0
.nodeset v(xdut.xshaper.xn2.xrf.dt)=0
.nodeset v(xdut.xshaper.xn3.mid)=0.873664
.nodeset v(xdut.xshaper.xn3.xc3.1)=1.41655
.nodeset v(xdut.xshaper.xn3.xra.dt)=0
.nodeset v(xdut.xshaper.xn3.xrb.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.high)=2.99983
.nodeset v(xdut.xshaper.xn3.xtrim.mid)=2.99992
.nodeset v(xdut.xshaper.xn3.xtrim.s0)=1.4336e-11
.nodeset v(xdut.xshaper.xn3.xtrim.s1)=1.43359e-11
.nodeset v(xdut.xshaper.xn3.xtrim.s2)=1.4336e-11
.nodeset v(xdut.xshaper.xn3.xtrim.s3)=1.43359e-11
.nodeset v(xdut.xshaper.xn3.xtrim.s4)=2.99983
.nodeset v(xdut.xshaper.xn3.xtrim.t0)=1.68648
.nodeset v(xdut.xshaper.xn3.xtrim.t1)=1.68301
.nodeset v(xdut.xshaper.xn3.xtrim.t2)=1.67606
.nodeset v(xdut.xshaper.xn3.xtrim.t3)=1.66217
.nodeset v(xdut.xshaper.xn3.xtrim.t4)=1.66169
.nodeset v(xdut.xshaper.xn3.xtrim.xcq.1)=2.99983
.nodeset v(xdut.xshaper.xn3.xtrim.xd0.coden)=2.99983
.nodeset v(xdut.xshaper.xn3.xtrim.xd1.coden)=2.99983
.nodeset v(xdut.xshaper.xn3.xtrim.xd2.coden)=2.99983
.nodeset v(xdut.xshaper.xn3.xtrim.xd3.coden)=2.99983
.nodeset v(xdut.xshaper.xn3.xtrim.xd4.coden)=1.43208e-11
.nodeset v(xdut.xshaper.xn3.xtrim.xr0.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xr1.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xr2.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xr3.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xr4.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xrf.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xrq.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xrq2.dt)=0
.nodeset v(xdut.xshaper.xs1.nz)=0.753256
.nodeset v(xdut.xshaper.xs1.tail)=2.14885
.nodeset v(xdut.xshaper.xs1.x1)=0.761892
.nodeset v(xdut.xshaper.xs1.x2)=0.753256
.nodeset v(xdut.xshaper.xs1.xcc.1)=0.753256
.nodeset v(xdut.xshaper.xs1.xrz.dt)=0
.nodeset v(xdut.xshaper.xs2.nz)=0.742359
.nodeset v(xdut.xshaper.xs2.tail)=2.1487
.nodeset v(xdut.xshaper.xs2.x1)=0.761999
.nodeset v(xdut.xshaper.xs2.x2)=0.742359
.nodeset v(xdut.xshaper.xs2.xcc.1)=0.742359
.nodeset v(xdut.xshaper.xs2.xrz.dt)=0
.nodeset v(xdut.xshaper.xs3.nz)=0.772893
.nodeset v(xdut.xshaper.xs3.tail)=2.14913
.nodeset v(xdut.xshaper.xs3.x1)=0.7617
.nodeset v(xdut.xshaper.xs3.x2)=0.772893
.nodeset v(xdut.xshaper.xs3.xcc.1)=0.772893
.nodeset v(xdut.xshaper.xs3.xrz.dt)=0
* BUFFER AT SLOW_COLD
.nodeset v(xdut.xbuffer.xamp.d1)=0.868315
.nodeset v(xdut.xbuffer.xamp.d2)=0.876518
.nodeset v(xdut.xbuffer.xamp.tail)=1.21565
.nodeset v(xdut.xbuffer.xamp.xcc.1)=0.876518
.nodeset v(xdut.xbuffer.xamp.xrz.dt)=0
.nodeset v(xdut.xbuffer.xamp.zc)=0.876518
* BASELINE DAC AT SLOW_COLD
.nodeset v(xdut.xdac.base_0)=2.97359
.nodeset v(xdut.xdac.base_1)=2.94312
.nodeset v(xdut.xdac.base_2)=2.90607
.nodeset v(xdut.xdac.base_3)=2.85547
.nodeset v(xdut.xdac.bb0)=8.65438e-12
.nodeset v(xdut.xdac.bb1)=8.65438e-12
.nodeset v(xdut.xdac.bb2)=8.65438e-12
.nodeset v(xdut.xdac.bb3)=8.6544e-12
.nodeset v(xdut.xdac.bb4)=3
.nodeset v(xdut.xdac.bit0_0)=2.97359
.nodeset v(xdut.xdac.bit0_1)=2.94312
.nodeset v(xdut.xdac.bit0_2)=2.90605
.nodeset v(xdut.xdac.bit0_3)=2.85545
.nodeset v(xdut.xdac.bit1_0)=2.97359
.nodeset v(xdut.xdac.bit1_1)=2.94312
.nodeset v(xdut.xdac.bit1_2)=2.90606
.nodeset v(xdut.xdac.bit1_3)=2.85545
.nodeset v(xdut.xdac.bit2_0)=2.97359
.nodeset v(xdut.xdac.bit2_1)=2.94312
.nodeset v(xdut.xdac.bit2_2)=2.90606
.nodeset v(xdut.xdac.bit2_3)=2.85545
.nodeset v(xdut.xdac.bit3_0)=2.97359
.nodeset v(xdut.xdac.bit3_1)=2.94312
.nodeset v(xdut.xdac.bit3_2)=2.90606
.nodeset v(xdut.xdac.bit3_3)=2.85545
.nodeset v(xdut.xdac.bit4_0)=2.97359
.nodeset v(xdut.xdac.bit4_1)=2.94312
.nodeset v(xdut.xdac.bit4_2)=2.90607
.nodeset v(xdut.xdac.bit4_3)=2.85547
.nodeset v(xdut.xdac.bn0)=3
.nodeset v(xdut.xdac.bn1)=3
.nodeset v(xdut.xdac.bn2)=3
.nodeset v(xdut.xdac.bn3)=3
.nodeset v(xdut.xdac.bn4)=8.6545e-12
.nodeset v(xdut.xdac.c_base)=0.337484
.nodeset v(xdut.xdac.c_bit0)=0.000171703
.nodeset v(xdut.xdac.c_bit1)=0.000343435
.nodeset v(xdut.xdac.c_bit2)=0.000686928
.nodeset v(xdut.xdac.c_bit3)=0.00137403
.nodeset v(xdut.xdac.c_bit4)=0.332042
.nodeset v(xdut.xdac.vblraw)=0.328938
.nodeset v(xdut.xdac.xcfil.1)=0.328937
.nodeset v(xdut.xdac.xrfil.dt)=0
.nodeset v(xdut.xdac.xrout.dt)=0
* SERVO INTERNALS AT SLOW_COLD
.nodeset v(xdut.xservo.a)=1.4063
.nodeset v(xdut.xservo.aref)=1.45154
.nodeset v(xdut.xservo.cl)=0.0982885
.nodeset v(xdut.xservo.ct)=0.967669
.nodeset v(xdut.xservo.d)=0.681415
.nodeset v(xdut.xservo.da)=0.553421
.nodeset v(xdut.xservo.db)=0.55747
.nodeset v(xdut.xservo.f)=0.622874
.nodeset v(xdut.xservo.fd)=2.98782
.nodeset v(xdut.xservo.fr)=0.658828
.nodeset v(xdut.xservo.frd)=2.98781
.nodeset v(xdut.xservo.na)=0.797744
.nodeset v(xdut.xservo.nb)=0.802294
.nodeset v(xdut.xservo.np)=0.603971
.nodeset v(xdut.xservo.nr)=0.80006
.nodeset v(xdut.xservo.nt)=0.727984
.nodeset v(xdut.xservo.oa0)=0.0727093
.nodeset v(xdut.xservo.oa1)=0.0562773
.nodeset v(xdut.xservo.oa10)=0.0150875
.nodeset v(xdut.xservo.oa11)=0.0129245
.nodeset v(xdut.xservo.oa12)=0.010926
.nodeset v(xdut.xservo.oa13)=0.00906783
.nodeset v(xdut.xservo.oa14)=0.00733056
.nodeset v(xdut.xservo.oa15)=0.00569865
.nodeset v(xdut.xservo.oa16)=0.00415937
.nodeset v(xdut.xservo.oa17)=0.00270217
.nodeset v(xdut.xservo.oa18)=0.0013182
.nodeset v(xdut.xservo.oa2)=0.0466128
.nodeset v(xdut.xservo.oa3)=0.039721
.nodeset v(xdut.xservo.oa4)=0.034349
.nodeset v(xdut.xservo.oa5)=0.0299386
.nodeset v(xdut.xservo.oa6)=0.0261921
.nodeset v(xdut.xservo.oa7)=0.0229316
.nodeset v(xdut.xservo.oa8)=0.0200425
.nodeset v(xdut.xservo.oa9)=0.0174464
.nodeset v(xdut.xservo.ob0)=0.0728155
.nodeset v(xdut.xservo.ob1)=0.0564499
.nodeset v(xdut.xservo.ob10)=0.0151976
.nodeset v(xdut.xservo.ob11)=0.0130223
.nodeset v(xdut.xservo.ob12)=0.0110115
.nodeset v(xdut.xservo.ob13)=0.00914095
.nodeset v(xdut.xservo.ob14)=0.00739137
.nodeset v(xdut.xservo.ob15)=0.00574718
.nodeset v(xdut.xservo.ob16)=0.00419567
.nodeset v(xdut.xservo.ob17)=0.00272629
.nodeset v(xdut.xservo.ob18)=0.00133023
.nodeset v(xdut.xservo.ob2)=0.0467975
.nodeset v(xdut.xservo.ob3)=0.0399044
.nodeset v(xdut.xservo.ob4)=0.0345258
.nodeset v(xdut.xservo.ob5)=0.0301064
.nodeset v(xdut.xservo.ob6)=0.0263494
.nodeset v(xdut.xservo.ob7)=0.0230777
.nodeset v(xdut.xservo.ob8)=0.0201768
.nodeset v(xdut.xservo.ob9)=0.0175687
.nodeset v(xdut.xservo.pm)=2.39259
.nodeset v(xdut.xservo.pm0)=2.9667
.nodeset v(xdut.xservo.pm1)=2.98314
.nodeset v(xdut.xservo.pm2)=2.99294
.nodeset v(xdut.xservo.po0)=2.96667
.nodeset v(xdut.xservo.po1)=2.98313
.nodeset v(xdut.xservo.po2)=2.99294
.nodeset v(xdut.xservo.pq)=2.26221
.nodeset v(xdut.xservo.rd0)=1.37084
.nodeset v(xdut.xservo.rd1)=1.36646
.nodeset v(xdut.xservo.rd2)=1.36208
.nodeset v(xdut.xservo.rd3)=1.3577
.nodeset v(xdut.xservo.rd4)=1.35332
.nodeset v(xdut.xservo.rd5)=1.34895
.nodeset v(xdut.xservo.rl)=2.59603
.nodeset v(xdut.xservo.rt)=1.11441
.nodeset v(xdut.xservo.sa)=1.37523
.nodeset v(xdut.xservo.sb)=1.34457
.nodeset v(xdut.xservo.t)=0.228064
.nodeset v(xdut.xservo.ta)=1.03356
.nodeset v(xdut.xservo.tgate)=0.826298
.nodeset v(xdut.xservo.tm)=0.622978
.nodeset v(xdut.xservo.tup)=2.07678
.nodeset v(xdut.xservo.u)=0.622984
.nodeset v(xdut.xservo.xcd.1)=0.681415
.nodeset v(xdut.xservo.xcfd.1)=2.98782
.nodeset v(xdut.xservo.xcfrd.1)=2.98781
.nodeset v(xdut.xservo.xcint.1)=1.49055
.nodeset v(xdut.xservo.xcp.1)=0.622874
.nodeset v(xdut.xservo.xcpr.1)=0.658828
.nodeset v(xdut.xservo.xcu.1)=0.622984
.nodeset v(xdut.xservo.xrd0.dt)=0
.nodeset v(xdut.xservo.xrd1.dt)=0
.nodeset v(xdut.xservo.xrd2.dt)=0
.nodeset v(xdut.xservo.xrd3.dt)=0
.nodeset v(xdut.xservo.xrd4.dt)=0
.nodeset v(xdut.xservo.xrd5.dt)=0
.nodeset v(xdut.xservo.xrd6.dt)=0
.nodeset v(xdut.xservo.xrl.dt)=0
.nodeset v(xdut.xservo.xrra.dt)=0
.nodeset v(xdut.xservo.xrrb.dt)=0
.nodeset v(xdut.xservo.xrrc.dt)=0

.elseif (vdd > 3.45)
* FIXTURE AND CHANNEL NETS AT FAST_HOT
.nodeset v(b0)=0
.nodeset v(b1)=0
.nodeset v(b2)=0
.nodeset v(b3)=0
.nodeset v(b4)=3.6
.nodeset v(base0)=0
.nodeset v(base1)=0
.nodeset v(base2)=0
.nodeset v(base3)=0
.nodeset v(base4)=3.6
.nodeset v(g0)=0
.nodeset v(g1)=0
.nodeset v(g2)=0
.nodeset v(g3)=0
.nodeset v(g4)=3.6
.nodeset v(gain0)=0
.nodeset v(gain1)=0
.nodeset v(gain2)=0
.nodeset v(gain3)=0
.nodeset v(gain4)=3.6
.nodeset v(iref)=0.81105
.nodeset v(test)=1.5
.nodeset v(therm)=1.43
.nodeset v(tsrc)=1.5
.nodeset v(vdd)=3.6
.nodeset v(xdut.ib_a1)=2.00568
.nodeset v(xdut.ib_a2)=2.60707
.nodeset v(xdut.ib_buf)=2.77979
.nodeset v(xdut.ib_dac)=2.65094
.nodeset v(xdut.ib_s1)=2.66274
.nodeset v(xdut.ib_s2)=2.66274
.nodeset v(xdut.ib_s3)=2.66274
.nodeset v(xdut.ib_servo)=2.4109
* BIAS AT FAST_HOT
.nodeset v(xdut.xbias.gq)=1.82207
.nodeset v(xdut.xbias.gqa)=3.59072
.nodeset v(xdut.xbias.gqb)=3.57799
.nodeset v(xdut.xbias.gqc)=3.55689
.nodeset v(xdut.xbias.gr)=1.82207
.nodeset v(xdut.xbias.gra)=3.59072
.nodeset v(xdut.xbias.grb)=3.57799
.nodeset v(xdut.xbias.grc)=3.55689
.nodeset v(xdut.xbias.k1_0)=0.0786667
.nodeset v(xdut.xbias.k1_1)=0.0569145
.nodeset v(xdut.xbias.k1_2)=0.0436415
.nodeset v(xdut.xbias.k1_3)=0.0338826
.nodeset v(xdut.xbias.k1_4)=0.0260698
.nodeset v(xdut.xbias.k1_5)=0.0195007
.nodeset v(xdut.xbias.k1_6)=0.0137988
.nodeset v(xdut.xbias.k1_7)=0.0087381
.nodeset v(xdut.xbias.k1_8)=0.00417202
.nodeset v(xdut.xbias.ncas)=1.6597
.nodeset v(xdut.xbias.ncasm)=0.819915
.nodeset v(xdut.xbias.nm)=0.466733
.nodeset v(xdut.xbias.np)=2.76938
.nodeset v(xdut.xbias.nq)=3.13492
.nodeset v(xdut.xbias.rawq)=1.19044
.nodeset v(xdut.xbias.rawr)=1.19044
.nodeset v(xdut.xbias.sink_a1)=0.809976
.nodeset v(xdut.xbias.sink_a2)=0.814694
.nodeset v(xdut.xbias.sink_buf)=0.81597
.nodeset v(xdut.xbias.sink_dac)=0.81502
.nodeset v(xdut.xbias.sink_s1)=0.815108
.nodeset v(xdut.xbias.sink_s2)=0.815108
.nodeset v(xdut.xbias.sink_s3)=0.815108
.nodeset v(xdut.xbias.sink_servo)=0.813209
.nodeset v(xdut.xbias.t1)=1.78614
.nodeset v(xdut.xbias.t2)=0.824295
.nodeset v(xdut.xbias.u1a)=1.77032
.nodeset v(xdut.xbias.u1b)=1.75027
.nodeset v(xdut.xbias.u1c)=1.72068
.nodeset v(xdut.xbias.u2a)=0.866978
.nodeset v(xdut.xbias.xcg1.1)=1.13425
.nodeset v(xdut.xbias.xcg2.1)=1.63916
.nodeset v(xdut.xbias.xcq.1)=1.19004
.nodeset v(xdut.xbias.xcr.1)=1.18978
.nodeset v(xdut.xbias.xrq.dt)=0
.nodeset v(xdut.xbias.xrr.dt)=0
.nodeset v(xdut.xbias.xrt1.dt)=0
.nodeset v(xdut.xbias.xrt2.dt)=0
* CORE AT FAST_HOT
.nodeset v(xdut.xcore.xct.1)=1.5
.nodeset v(xdut.xcore.xfb1.n1)=1.76252
.nodeset v(xdut.xcore.xfb1.n2)=1.74301
.nodeset v(xdut.xcore.xfb1.n3)=1.71408
.nodeset v(xdut.xcore.xfb1.xcf.1)=1.77787
.nodeset v(xdut.xcore.xfb2.n1)=0.871248
.nodeset v(xdut.xcore.xfb2.xcf.1)=1.18892
.nodeset v(xdut.xcore.xpre.gr)=1.5967
.nodeset v(xdut.xcore.xpre.nc)=0.558349
.nodeset v(xdut.xcore.xpre.pc)=2.56498
.nodeset v(xdut.xcore.xpre.vbl)=2.76148
.nodeset v(xdut.xcore.xpre.vbn)=1.00145
.nodeset v(xdut.xcore.xpre.vbp)=2.00565
.nodeset v(xdut.xcore.xpre.vbpc)=1.75848
.nodeset v(xdut.xcore.xpre.vcg)=1.38048
.nodeset v(xdut.xcore.xpre.x)=1.19838
.nodeset v(xdut.xcore.xpre.xcbl.1)=2.76148
.nodeset v(xdut.xcore.xpre.xcbpc.1)=1.75848
.nodeset v(xdut.xcore.xpre.xcc.1)=1.19838
.nodeset v(xdut.xcore.xpre.xcf.1)=2.00565
.nodeset v(xdut.xcore.xpre.xcg.1)=1.38048
.nodeset v(xdut.xcore.xrn1.n1)=0.871249
.nodeset v(xdut.xcore.xrn1.xcf.1)=1.18959
.nodeset v(xdut.xcore.xrn2.n1)=0.871249
.nodeset v(xdut.xcore.xrn2.xcf.1)=1.18959
.nodeset v(xdut.xcore.xrn3.n1)=0.871249
.nodeset v(xdut.xcore.xrn3.xcf.1)=1.18959
.nodeset v(xdut.xcore.xrn4.n1)=0.871249
.nodeset v(xdut.xcore.xrn4.xcf.1)=1.18959
.nodeset v(xdut.xcore.xrn5.n1)=0.871249
.nodeset v(xdut.xcore.xrn5.xcf.1)=1.18959
.nodeset v(xdut.xcore.xrp1.n1)=1.76252
.nodeset v(xdut.xcore.xrp1.n2)=1.74302
.nodeset v(xdut.xcore.xrp1.n3)=1.71411
.nodeset v(xdut.xcore.xrp1.xcf.1)=1.77787
.nodeset v(xdut.xcore.xrp10.n1)=1.76252
.nodeset v(xdut.xcore.xrp10.n2)=1.74302
.nodeset v(xdut.xcore.xrp10.n3)=1.71411
.nodeset v(xdut.xcore.xrp10.xcf.1)=1.77787
.nodeset v(xdut.xcore.xrp2.n1)=1.76252
.nodeset v(xdut.xcore.xrp2.n2)=1.74302
.nodeset v(xdut.xcore.xrp2.n3)=1.71411
.nodeset v(xdut.xcore.xrp2.xcf.1)=1.77787
.nodeset v(xdut.xcore.xrp3.n1)=1.76252
.nodeset v(xdut.xcore.xrp3.n2)=1.74302
.nodeset v(xdut.xcore.xrp3.n3)=1.71411
.nodeset v(xdut.xcore.xrp3.xcf.1)=1.77787
.nodeset v(xdut.xcore.xrp4.n1)=1.76252
.nodeset v(xdut.xcore.xrp4.n2)=1.74302
.nodeset v(xdut.xcore.xrp4.n3)=1.71411
.nodeset v(xdut.xcore.xrp4.xcf.1)=1.77787
.nodeset v(xdut.xcore.xrp5.n1)=1.76252
.nodeset v(xdut.xcore.xrp5.n2)=1.74302
.nodeset v(xdut.xcore.xrp5.n3)=1.71411
.nodeset v(xdut.xcore.xrp5.xcf.1)=1.77787
.nodeset v(xdut.xcore.xrp6.n1)=1.76252
.nodeset v(xdut.xcore.xrp6.n2)=1.74302
.nodeset v(xdut.xcore.xrp6.n3)=1.71411
.nodeset v(xdut.xcore.xrp6.xcf.1)=1.77787
.nodeset v(xdut.xcore.xrp7.n1)=1.76252
.nodeset v(xdut.xcore.xrp7.n2)=1.74302
.nodeset v(xdut.xcore.xrp7.n3)=1.71411
.nodeset v(xdut.xcore.xrp7.xcf.1)=1.77787
.nodeset v(xdut.xcore.xrp8.n1)=1.76252
.nodeset v(xdut.xcore.xrp8.n2)=1.74302
.nodeset v(xdut.xcore.xrp8.n3)=1.71411
.nodeset v(xdut.xcore.xrp8.xcf.1)=1.77787
.nodeset v(xdut.xcore.xrp9.n1)=1.76252
.nodeset v(xdut.xcore.xrp9.n2)=1.74302
.nodeset v(xdut.xcore.xrp9.n3)=1.71411
.nodeset v(xdut.xcore.xrp9.xcf.1)=1.77787
.nodeset v(xdut.xcore.xst2.da)=0.987272
.nodeset v(xdut.xcore.xst2.tail)=1.81166
.nodeset v(xdut.xcore.xst2.vbn)=0.685118
.nodeset v(xdut.xcore.xst2.xcc.1)=1.52322
.nodeset v(xdut.xcore.xst2.xrz.dt)=0
.nodeset v(xdut.xcore.xst2.y1)=0.602527
.nodeset v(xdut.xcore.xst2.z)=1.52322
.nodeset v(xdut.xcore.xst2.zc)=1.52322
* SHAPER AT FAST_HOT
.nodeset v(xdut.xshaper.n2)=1.18933
.nodeset v(xdut.xshaper.n3)=1.19002
.nodeset v(xdut.xshaper.xn1.xc1.1)=1.18959
.nodeset v(xdut.xshaper.xn1.xr1.dt)=0
.nodeset v(xdut.xshaper.xn2.xc2.1)=1.18933
.nodeset v(xdut.xshaper.xn2.xra.dt)=0
.nodeset v(xdut.xshaper.xn2.xrb.dt)=0
.nodeset v(xdut.xshaper.xn2.xrf.dt)=0
.nodeset v(xdut.xshaper.xn3.mid)=0.732678
.nodeset v(xdut.xshaper.xn3.xc3.1)=1.19002
.nodeset v(xdut.xshaper.xn3.xra.dt)=0
.nodeset v(xdut.xshaper.xn3.xrb.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.high)=3.59977
.nodeset v(xdut.xshaper.xn3.xtrim.mid)=3.59988
.nodeset v(xdut.xshaper.xn3.xtrim.s0)=4.76733e-08
.nodeset v(xdut.xshaper.xn3.xtrim.s1)=4.76733e-08
.nodeset v(xdut.xshaper.xn3.xtrim.s2)=4.76733e-08
.nodeset v(xdut.xshaper.xn3.xtrim.s3)=4.76733e-08
.nodeset v(xdut.xshaper.xn3.xtrim.s4)=3.59977
.nodeset v(xdut.xshaper.xn3.xtrim.t0)=1.41718
.nodeset v(xdut.xshaper.xn3.xtrim.t1)=1.41425
.nodeset v(xdut.xshaper.xn3.xtrim.t2)=1.40839
.nodeset v(xdut.xshaper.xn3.xtrim.t3)=1.39668
.nodeset v(xdut.xshaper.xn3.xtrim.t4)=1.39654
.nodeset v(xdut.xshaper.xn3.xtrim.xcq.1)=3.59977
.nodeset v(xdut.xshaper.xn3.xtrim.xd0.coden)=3.59977
.nodeset v(xdut.xshaper.xn3.xtrim.xd1.coden)=3.59977
.nodeset v(xdut.xshaper.xn3.xtrim.xd2.coden)=3.59977
.nodeset v(xdut.xshaper.xn3.xtrim.xd3.coden)=3.59977
.nodeset v(xdut.xshaper.xn3.xtrim.xd4.coden)=4.75915e-08
.nodeset v(xdut.xshaper.xn3.xtrim.xr0.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xr1.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xr2.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xr3.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xr4.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xrf.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xrq.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xrq2.dt)=0
.nodeset v(xdut.xshaper.xs1.nz)=0.591072
.nodeset v(xdut.xshaper.xs1.tail)=1.72309
.nodeset v(xdut.xshaper.xs1.x1)=0.599036
.nodeset v(xdut.xshaper.xs1.x2)=0.591072
.nodeset v(xdut.xshaper.xs1.xcc.1)=0.591072
.nodeset v(xdut.xshaper.xs1.xrz.dt)=0
.nodeset v(xdut.xshaper.xs2.nz)=0.58069
.nodeset v(xdut.xshaper.xs2.tail)=1.72294
.nodeset v(xdut.xshaper.xs2.x1)=0.599143
.nodeset v(xdut.xshaper.xs2.x2)=0.58069
.nodeset v(xdut.xshaper.xs2.xcc.1)=0.58069
.nodeset v(xdut.xshaper.xs2.xrz.dt)=0
.nodeset v(xdut.xshaper.xs3.nz)=0.608565
.nodeset v(xdut.xshaper.xs3.tail)=1.72334
.nodeset v(xdut.xshaper.xs3.x1)=0.598857
.nodeset v(xdut.xshaper.xs3.x2)=0.608565
.nodeset v(xdut.xshaper.xs3.xcc.1)=0.608565
.nodeset v(xdut.xshaper.xs3.xrz.dt)=0
* BUFFER AT FAST_HOT
.nodeset v(xdut.xbuffer.xamp.d1)=0.73566
.nodeset v(xdut.xbuffer.xamp.d2)=0.744873
.nodeset v(xdut.xbuffer.xamp.tail)=0.988726
.nodeset v(xdut.xbuffer.xamp.xcc.1)=0.744873
.nodeset v(xdut.xbuffer.xamp.xrz.dt)=0
.nodeset v(xdut.xbuffer.xamp.zc)=0.744873
* BASELINE DAC AT FAST_HOT
.nodeset v(xdut.xdac.base_0)=3.57048
.nodeset v(xdut.xdac.base_1)=3.53636
.nodeset v(xdut.xdac.base_2)=3.49474
.nodeset v(xdut.xdac.base_3)=3.43758
.nodeset v(xdut.xdac.bb0)=4.35515e-08
.nodeset v(xdut.xdac.bb1)=4.35515e-08
.nodeset v(xdut.xdac.bb2)=4.35515e-08
.nodeset v(xdut.xdac.bb3)=4.35515e-08
.nodeset v(xdut.xdac.bb4)=3.6
.nodeset v(xdut.xdac.bit0_0)=3.57047
.nodeset v(xdut.xdac.bit0_1)=3.53635
.nodeset v(xdut.xdac.bit0_2)=3.49472
.nodeset v(xdut.xdac.bit0_3)=3.43756
.nodeset v(xdut.xdac.bit1_0)=3.57048
.nodeset v(xdut.xdac.bit1_1)=3.53635
.nodeset v(xdut.xdac.bit1_2)=3.49473
.nodeset v(xdut.xdac.bit1_3)=3.43756
.nodeset v(xdut.xdac.bit2_0)=3.57048
.nodeset v(xdut.xdac.bit2_1)=3.53635
.nodeset v(xdut.xdac.bit2_2)=3.49473
.nodeset v(xdut.xdac.bit2_3)=3.43756
.nodeset v(xdut.xdac.bit3_0)=3.57048
.nodeset v(xdut.xdac.bit3_1)=3.53635
.nodeset v(xdut.xdac.bit3_2)=3.49473
.nodeset v(xdut.xdac.bit3_3)=3.43757
.nodeset v(xdut.xdac.bit4_0)=3.57048
.nodeset v(xdut.xdac.bit4_1)=3.53636
.nodeset v(xdut.xdac.bit4_2)=3.49474
.nodeset v(xdut.xdac.bit4_3)=3.43758
.nodeset v(xdut.xdac.bn0)=3.6
.nodeset v(xdut.xdac.bn1)=3.6
.nodeset v(xdut.xdac.bn2)=3.6
.nodeset v(xdut.xdac.bn3)=3.6
.nodeset v(xdut.xdac.bn4)=4.35515e-08
.nodeset v(xdut.xdac.c_base)=0.281594
.nodeset v(xdut.xdac.c_bit0)=0.000176564
.nodeset v(xdut.xdac.c_bit1)=0.000353158
.nodeset v(xdut.xdac.c_bit2)=0.000706368
.nodeset v(xdut.xdac.c_bit3)=0.00141288
.nodeset v(xdut.xdac.c_bit4)=0.276277
.nodeset v(xdut.xdac.vblraw)=0.273242
.nodeset v(xdut.xdac.xcfil.1)=0.273241
.nodeset v(xdut.xdac.xrfil.dt)=0
.nodeset v(xdut.xdac.xrout.dt)=0
* SERVO INTERNALS AT FAST_HOT
.nodeset v(xdut.xservo.a)=2.26727
.nodeset v(xdut.xservo.aref)=2.29971
.nodeset v(xdut.xservo.cl)=0.169511
.nodeset v(xdut.xservo.ct)=1.6759
.nodeset v(xdut.xservo.d)=1.53577
.nodeset v(xdut.xservo.da)=0.370267
.nodeset v(xdut.xservo.db)=0.374505
.nodeset v(xdut.xservo.f)=1.4648
.nodeset v(xdut.xservo.fd)=3.58548
.nodeset v(xdut.xservo.fr)=1.49171
.nodeset v(xdut.xservo.frd)=3.58547
.nodeset v(xdut.xservo.na)=0.647171
.nodeset v(xdut.xservo.nb)=0.651905
.nodeset v(xdut.xservo.np)=0.42929
.nodeset v(xdut.xservo.nr)=0.649567
.nodeset v(xdut.xservo.nt)=0.569708
.nodeset v(xdut.xservo.oa0)=0.0904035
.nodeset v(xdut.xservo.oa1)=0.0698082
.nodeset v(xdut.xservo.oa10)=0.0185248
.nodeset v(xdut.xservo.oa11)=0.0158568
.nodeset v(xdut.xservo.oa12)=0.0133951
.nodeset v(xdut.xservo.oa13)=0.0111092
.nodeset v(xdut.xservo.oa14)=0.00897473
.nodeset v(xdut.xservo.oa15)=0.00697227
.nodeset v(xdut.xservo.oa16)=0.00508578
.nodeset v(xdut.xservo.oa17)=0.00330201
.nodeset v(xdut.xservo.oa18)=0.00160988
.nodeset v(xdut.xservo.oa2)=0.0577189
.nodeset v(xdut.xservo.oa3)=0.0491134
.nodeset v(xdut.xservo.oa4)=0.0424171
.nodeset v(xdut.xservo.oa5)=0.0369285
.nodeset v(xdut.xservo.oa6)=0.0322735
.nodeset v(xdut.xservo.oa7)=0.0282286
.nodeset v(xdut.xservo.oa8)=0.0246497
.nodeset v(xdut.xservo.oa9)=0.0214385
.nodeset v(xdut.xservo.ob0)=0.0904196
.nodeset v(xdut.xservo.ob1)=0.0699046
.nodeset v(xdut.xservo.ob10)=0.0186029
.nodeset v(xdut.xservo.ob11)=0.0159264
.nodeset v(xdut.xservo.ob12)=0.0134561
.nodeset v(xdut.xservo.ob13)=0.0111616
.nodeset v(xdut.xservo.ob14)=0.00901842
.nodeset v(xdut.xservo.ob15)=0.00700722
.nodeset v(xdut.xservo.ob16)=0.00511197
.nodeset v(xdut.xservo.ob17)=0.00331946
.nodeset v(xdut.xservo.ob18)=0.0016186
.nodeset v(xdut.xservo.ob2)=0.057835
.nodeset v(xdut.xservo.ob3)=0.0492341
.nodeset v(xdut.xservo.ob4)=0.0425364
.nodeset v(xdut.xservo.ob5)=0.0370434
.nodeset v(xdut.xservo.ob6)=0.0323824
.nodeset v(xdut.xservo.ob7)=0.0283305
.nodeset v(xdut.xservo.ob8)=0.0247441
.nodeset v(xdut.xservo.ob9)=0.0215249
.nodeset v(xdut.xservo.pm)=3.21467
.nodeset v(xdut.xservo.pm0)=3.5582
.nodeset v(xdut.xservo.pm1)=3.57883
.nodeset v(xdut.xservo.pm2)=3.59114
.nodeset v(xdut.xservo.po0)=3.55814
.nodeset v(xdut.xservo.po1)=3.57881
.nodeset v(xdut.xservo.po2)=3.59113
.nodeset v(xdut.xservo.pq)=3.05286
.nodeset v(xdut.xservo.rd0)=2.00658
.nodeset v(xdut.xservo.rd1)=2.00349
.nodeset v(xdut.xservo.rd2)=2.00042
.nodeset v(xdut.xservo.rd3)=1.99734
.nodeset v(xdut.xservo.rd4)=1.99427
.nodeset v(xdut.xservo.rd5)=1.9912
.nodeset v(xdut.xservo.rl)=3.46148
.nodeset v(xdut.xservo.rt)=1.87014
.nodeset v(xdut.xservo.sa)=2.00966
.nodeset v(xdut.xservo.sb)=1.98814
.nodeset v(xdut.xservo.t)=1.13032
.nodeset v(xdut.xservo.ta)=0.778528
.nodeset v(xdut.xservo.tgate)=1.77468
.nodeset v(xdut.xservo.tm)=1.46086
.nodeset v(xdut.xservo.tup)=2.82475
.nodeset v(xdut.xservo.u)=1.46087
.nodeset v(xdut.xservo.xcd.1)=1.53577
.nodeset v(xdut.xservo.xcfd.1)=3.58548
.nodeset v(xdut.xservo.xcfrd.1)=3.58547
.nodeset v(xdut.xservo.xcint.1)=2.19055
.nodeset v(xdut.xservo.xcp.1)=1.4648
.nodeset v(xdut.xservo.xcpr.1)=1.49171
.nodeset v(xdut.xservo.xcu.1)=1.46087
.nodeset v(xdut.xservo.xrd0.dt)=0
.nodeset v(xdut.xservo.xrd1.dt)=0
.nodeset v(xdut.xservo.xrd2.dt)=0
.nodeset v(xdut.xservo.xrd3.dt)=0
.nodeset v(xdut.xservo.xrd4.dt)=0
.nodeset v(xdut.xservo.xrd5.dt)=0
.nodeset v(xdut.xservo.xrd6.dt)=0
.nodeset v(xdut.xservo.xrl.dt)=0
.nodeset v(xdut.xservo.xrra.dt)=0
.nodeset v(xdut.xservo.xrrb.dt)=0
.nodeset v(xdut.xservo.xrrc.dt)=0

.else
* FIXTURE AND CHANNEL NETS AT TT
.nodeset v(b0)=0
.nodeset v(b1)=0
.nodeset v(b2)=0
.nodeset v(b3)=0
.nodeset v(b4)=3.3
.nodeset v(base0)=0
.nodeset v(base1)=0
.nodeset v(base2)=0
.nodeset v(base3)=0
.nodeset v(base4)=3.3
.nodeset v(g0)=0
.nodeset v(g1)=0
.nodeset v(g2)=0
.nodeset v(g3)=0
.nodeset v(g4)=3.3
.nodeset v(gain0)=0
.nodeset v(gain1)=0
.nodeset v(gain2)=0
.nodeset v(gain3)=0
.nodeset v(gain4)=3.3
.nodeset v(iref)=0.883411
.nodeset v(test)=1.5
.nodeset v(therm)=1
.nodeset v(tsrc)=1.5
.nodeset v(vdd)=3.3
.nodeset v(xdut.ib_a1)=1.66517
.nodeset v(xdut.ib_a2)=2.23108
.nodeset v(xdut.ib_buf)=2.39286
.nodeset v(xdut.ib_dac)=2.27472
.nodeset v(xdut.ib_s1)=2.28402
.nodeset v(xdut.ib_s2)=2.28402
.nodeset v(xdut.ib_s3)=2.28402
.nodeset v(xdut.ib_servo)=2.05022
* BIAS AT TT
.nodeset v(xdut.xbias.gq)=2.06846
.nodeset v(xdut.xbias.gqa)=3.29182
.nodeset v(xdut.xbias.gqb)=3.28062
.nodeset v(xdut.xbias.gqc)=3.2621
.nodeset v(xdut.xbias.gr)=2.06846
.nodeset v(xdut.xbias.gra)=3.29182
.nodeset v(xdut.xbias.grb)=3.28062
.nodeset v(xdut.xbias.grc)=3.2621
.nodeset v(xdut.xbias.k1_0)=0.0708987
.nodeset v(xdut.xbias.k1_1)=0.0515354
.nodeset v(xdut.xbias.k1_2)=0.0396451
.nodeset v(xdut.xbias.k1_3)=0.0308561
.nodeset v(xdut.xbias.k1_4)=0.0237887
.nodeset v(xdut.xbias.k1_5)=0.0178242
.nodeset v(xdut.xbias.k1_6)=0.0126306
.nodeset v(xdut.xbias.k1_7)=0.0080083
.nodeset v(xdut.xbias.k1_8)=0.00382781
.nodeset v(xdut.xbias.ncas)=1.81315
.nodeset v(xdut.xbias.ncasm)=0.890201
.nodeset v(xdut.xbias.nm)=0.562137
.nodeset v(xdut.xbias.np)=2.38596
.nodeset v(xdut.xbias.nq)=2.71931
.nodeset v(xdut.xbias.rawq)=1.30277
.nodeset v(xdut.xbias.rawr)=1.30277
.nodeset v(xdut.xbias.sink_a1)=0.871957
.nodeset v(xdut.xbias.sink_a2)=0.877002
.nodeset v(xdut.xbias.sink_buf)=0.87831
.nodeset v(xdut.xbias.sink_dac)=0.877359
.nodeset v(xdut.xbias.sink_s1)=0.877435
.nodeset v(xdut.xbias.sink_s2)=0.877435
.nodeset v(xdut.xbias.sink_s3)=0.877435
.nodeset v(xdut.xbias.sink_servo)=0.875486
.nodeset v(xdut.xbias.t1)=1.95423
.nodeset v(xdut.xbias.t2)=0.902053
.nodeset v(xdut.xbias.u1a)=1.93973
.nodeset v(xdut.xbias.u1b)=1.92142
.nodeset v(xdut.xbias.u1c)=1.89458
.nodeset v(xdut.xbias.u2a)=0.942319
.nodeset v(xdut.xbias.xcg1.1)=1.20535
.nodeset v(xdut.xbias.xcg2.1)=1.82115
.nodeset v(xdut.xbias.xcq.1)=1.30238
.nodeset v(xdut.xbias.xcr.1)=1.30212
.nodeset v(xdut.xbias.xrq.dt)=0
.nodeset v(xdut.xbias.xrr.dt)=0
.nodeset v(xdut.xbias.xrt1.dt)=0
.nodeset v(xdut.xbias.xrt2.dt)=0
* CORE AT TT
.nodeset v(xdut.xcore.xct.1)=1.5
.nodeset v(xdut.xcore.xfb1.n1)=1.93328
.nodeset v(xdut.xcore.xfb1.n2)=1.91544
.nodeset v(xdut.xcore.xfb1.n3)=1.88918
.nodeset v(xdut.xcore.xfb1.xcf.1)=1.94738
.nodeset v(xdut.xcore.xfb2.n1)=0.94531
.nodeset v(xdut.xcore.xfb2.xcf.1)=1.30148
.nodeset v(xdut.xcore.xpre.gr)=1.13455
.nodeset v(xdut.xcore.xpre.nc)=0.641681
.nodeset v(xdut.xcore.xpre.pc)=2.34124
.nodeset v(xdut.xcore.xpre.vbl)=2.37549
.nodeset v(xdut.xcore.xpre.vbn)=1.06322
.nodeset v(xdut.xcore.xpre.vbp)=1.66515
.nodeset v(xdut.xcore.xpre.vbpc)=1.43755
.nodeset v(xdut.xcore.xpre.vcg)=1.5614
.nodeset v(xdut.xcore.xpre.x)=1.26189
.nodeset v(xdut.xcore.xpre.xcbl.1)=2.37549
.nodeset v(xdut.xcore.xpre.xcbpc.1)=1.43755
.nodeset v(xdut.xcore.xpre.xcc.1)=1.26189
.nodeset v(xdut.xcore.xpre.xcf.1)=1.66515
.nodeset v(xdut.xcore.xpre.xcg.1)=1.5614
.nodeset v(xdut.xcore.xrn1.n1)=0.94531
.nodeset v(xdut.xcore.xrn1.xcf.1)=1.30192
.nodeset v(xdut.xcore.xrn2.n1)=0.94531
.nodeset v(xdut.xcore.xrn2.xcf.1)=1.30192
.nodeset v(xdut.xcore.xrn3.n1)=0.94531
.nodeset v(xdut.xcore.xrn3.xcf.1)=1.30192
.nodeset v(xdut.xcore.xrn4.n1)=0.94531
.nodeset v(xdut.xcore.xrn4.xcf.1)=1.30192
.nodeset v(xdut.xcore.xrn5.n1)=0.94531
.nodeset v(xdut.xcore.xrn5.xcf.1)=1.30192
.nodeset v(xdut.xcore.xrp1.n1)=1.93329
.nodeset v(xdut.xcore.xrp1.n2)=1.91545
.nodeset v(xdut.xcore.xrp1.n3)=1.8892
.nodeset v(xdut.xcore.xrp1.xcf.1)=1.94738
.nodeset v(xdut.xcore.xrp10.n1)=1.93329
.nodeset v(xdut.xcore.xrp10.n2)=1.91545
.nodeset v(xdut.xcore.xrp10.n3)=1.8892
.nodeset v(xdut.xcore.xrp10.xcf.1)=1.94738
.nodeset v(xdut.xcore.xrp2.n1)=1.93329
.nodeset v(xdut.xcore.xrp2.n2)=1.91545
.nodeset v(xdut.xcore.xrp2.n3)=1.8892
.nodeset v(xdut.xcore.xrp2.xcf.1)=1.94738
.nodeset v(xdut.xcore.xrp3.n1)=1.93329
.nodeset v(xdut.xcore.xrp3.n2)=1.91545
.nodeset v(xdut.xcore.xrp3.n3)=1.8892
.nodeset v(xdut.xcore.xrp3.xcf.1)=1.94738
.nodeset v(xdut.xcore.xrp4.n1)=1.93329
.nodeset v(xdut.xcore.xrp4.n2)=1.91545
.nodeset v(xdut.xcore.xrp4.n3)=1.8892
.nodeset v(xdut.xcore.xrp4.xcf.1)=1.94738
.nodeset v(xdut.xcore.xrp5.n1)=1.93329
.nodeset v(xdut.xcore.xrp5.n2)=1.91545
.nodeset v(xdut.xcore.xrp5.n3)=1.8892
.nodeset v(xdut.xcore.xrp5.xcf.1)=1.94738
.nodeset v(xdut.xcore.xrp6.n1)=1.93329
.nodeset v(xdut.xcore.xrp6.n2)=1.91545
.nodeset v(xdut.xcore.xrp6.n3)=1.8892
.nodeset v(xdut.xcore.xrp6.xcf.1)=1.94738
.nodeset v(xdut.xcore.xrp7.n1)=1.93329
.nodeset v(xdut.xcore.xrp7.n2)=1.91545
.nodeset v(xdut.xcore.xrp7.n3)=1.8892
.nodeset v(xdut.xcore.xrp7.xcf.1)=1.94738
.nodeset v(xdut.xcore.xrp8.n1)=1.93329
.nodeset v(xdut.xcore.xrp8.n2)=1.91545
.nodeset v(xdut.xcore.xrp8.n3)=1.8892
.nodeset v(xdut.xcore.xrp8.xcf.1)=1.94738
.nodeset v(xdut.xcore.xrp9.n1)=1.93329
.nodeset v(xdut.xcore.xrp9.n2)=1.91545
.nodeset v(xdut.xcore.xrp9.n3)=1.8892
.nodeset v(xdut.xcore.xrp9.xcf.1)=1.94738
.nodeset v(xdut.xcore.xst2.da)=1.04942
.nodeset v(xdut.xcore.xst2.tail)=2.0248
.nodeset v(xdut.xcore.xst2.vbn)=0.759741
.nodeset v(xdut.xcore.xst2.xcc.1)=1.71007
.nodeset v(xdut.xcore.xst2.xrz.dt)=0
.nodeset v(xdut.xcore.xst2.y1)=0.682296
.nodeset v(xdut.xcore.xst2.z)=1.71007
.nodeset v(xdut.xcore.xst2.zc)=1.71007
* SHAPER AT TT
.nodeset v(xdut.xshaper.n2)=1.30166
.nodeset v(xdut.xshaper.n3)=1.30237
.nodeset v(xdut.xshaper.xn1.xc1.1)=1.30192
.nodeset v(xdut.xshaper.xn1.xr1.dt)=0
.nodeset v(xdut.xshaper.xn2.xc2.1)=1.30166
.nodeset v(xdut.xshaper.xn2.xra.dt)=0
.nodeset v(xdut.xshaper.xn2.xrb.dt)=0
.nodeset v(xdut.xshaper.xn2.xrf.dt)=0
.nodeset v(xdut.xshaper.xn3.mid)=0.802753
.nodeset v(xdut.xshaper.xn3.xc3.1)=1.30237
.nodeset v(xdut.xshaper.xn3.xra.dt)=0
.nodeset v(xdut.xshaper.xn3.xrb.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.high)=3.29983
.nodeset v(xdut.xshaper.xn3.xtrim.mid)=3.29991
.nodeset v(xdut.xshaper.xn3.xtrim.s0)=8.03062e-10
.nodeset v(xdut.xshaper.xn3.xtrim.s1)=8.03062e-10
.nodeset v(xdut.xshaper.xn3.xtrim.s2)=8.03062e-10
.nodeset v(xdut.xshaper.xn3.xtrim.s3)=8.03062e-10
.nodeset v(xdut.xshaper.xn3.xtrim.s4)=3.29983
.nodeset v(xdut.xshaper.xn3.xtrim.t0)=1.55055
.nodeset v(xdut.xshaper.xn3.xtrim.t1)=1.54735
.nodeset v(xdut.xshaper.xn3.xtrim.t2)=1.54096
.nodeset v(xdut.xshaper.xn3.xtrim.t3)=1.52817
.nodeset v(xdut.xshaper.xn3.xtrim.t4)=1.52799
.nodeset v(xdut.xshaper.xn3.xtrim.xcq.1)=3.29983
.nodeset v(xdut.xshaper.xn3.xtrim.xd0.coden)=3.29983
.nodeset v(xdut.xshaper.xn3.xtrim.xd1.coden)=3.29983
.nodeset v(xdut.xshaper.xn3.xtrim.xd2.coden)=3.29983
.nodeset v(xdut.xshaper.xn3.xtrim.xd3.coden)=3.29983
.nodeset v(xdut.xshaper.xn3.xtrim.xd4.coden)=8.0247e-10
.nodeset v(xdut.xshaper.xn3.xtrim.xr0.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xr1.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xr2.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xr3.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xr4.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xrf.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xrq.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.xrq2.dt)=0
.nodeset v(xdut.xshaper.xs1.nz)=0.678205
.nodeset v(xdut.xshaper.xs1.tail)=1.9454
.nodeset v(xdut.xshaper.xs1.x1)=0.686396
.nodeset v(xdut.xshaper.xs1.x2)=0.678205
.nodeset v(xdut.xshaper.xs1.xcc.1)=0.678205
.nodeset v(xdut.xshaper.xs1.xrz.dt)=0
.nodeset v(xdut.xshaper.xs2.nz)=0.667676
.nodeset v(xdut.xshaper.xs2.tail)=1.94525
.nodeset v(xdut.xshaper.xs2.x1)=0.686501
.nodeset v(xdut.xshaper.xs2.x2)=0.667676
.nodeset v(xdut.xshaper.xs2.xcc.1)=0.667676
.nodeset v(xdut.xshaper.xs2.xrz.dt)=0
.nodeset v(xdut.xshaper.xs3.nz)=0.696626
.nodeset v(xdut.xshaper.xs3.tail)=1.94566
.nodeset v(xdut.xshaper.xs3.x1)=0.686213
.nodeset v(xdut.xshaper.xs3.x2)=0.696626
.nodeset v(xdut.xshaper.xs3.xcc.1)=0.696626
.nodeset v(xdut.xshaper.xs3.xrz.dt)=0
* BUFFER AT TT
.nodeset v(xdut.xbuffer.xamp.d1)=0.807369
.nodeset v(xdut.xbuffer.xamp.d2)=0.815791
.nodeset v(xdut.xbuffer.xamp.tail)=1.1101
.nodeset v(xdut.xbuffer.xamp.xcc.1)=0.815791
.nodeset v(xdut.xbuffer.xamp.xrz.dt)=0
.nodeset v(xdut.xbuffer.xamp.zc)=0.815791
* BASELINE DAC AT TT
.nodeset v(xdut.xdac.base_0)=3.27248
.nodeset v(xdut.xdac.base_1)=3.2407
.nodeset v(xdut.xdac.base_2)=3.202
.nodeset v(xdut.xdac.base_3)=3.14902
.nodeset v(xdut.xdac.bb0)=7.55348e-10
.nodeset v(xdut.xdac.bb1)=7.55348e-10
.nodeset v(xdut.xdac.bb2)=7.55348e-10
.nodeset v(xdut.xdac.bb3)=7.55348e-10
.nodeset v(xdut.xdac.bb4)=3.3
.nodeset v(xdut.xdac.bit0_0)=3.27247
.nodeset v(xdut.xdac.bit0_1)=3.24069
.nodeset v(xdut.xdac.bit0_2)=3.20198
.nodeset v(xdut.xdac.bit0_3)=3.149
.nodeset v(xdut.xdac.bit1_0)=3.27247
.nodeset v(xdut.xdac.bit1_1)=3.24069
.nodeset v(xdut.xdac.bit1_2)=3.20199
.nodeset v(xdut.xdac.bit1_3)=3.14901
.nodeset v(xdut.xdac.bit2_0)=3.27248
.nodeset v(xdut.xdac.bit2_1)=3.24069
.nodeset v(xdut.xdac.bit2_2)=3.20199
.nodeset v(xdut.xdac.bit2_3)=3.14901
.nodeset v(xdut.xdac.bit3_0)=3.27248
.nodeset v(xdut.xdac.bit3_1)=3.24069
.nodeset v(xdut.xdac.bit3_2)=3.20199
.nodeset v(xdut.xdac.bit3_3)=3.14901
.nodeset v(xdut.xdac.bit4_0)=3.27248
.nodeset v(xdut.xdac.bit4_1)=3.2407
.nodeset v(xdut.xdac.bit4_2)=3.202
.nodeset v(xdut.xdac.bit4_3)=3.14902
.nodeset v(xdut.xdac.bn0)=3.3
.nodeset v(xdut.xdac.bn1)=3.3
.nodeset v(xdut.xdac.bn2)=3.3
.nodeset v(xdut.xdac.bn3)=3.3
.nodeset v(xdut.xdac.bn4)=7.55348e-10
.nodeset v(xdut.xdac.c_base)=0.308887
.nodeset v(xdut.xdac.c_bit0)=0.000170552
.nodeset v(xdut.xdac.c_bit1)=0.000341133
.nodeset v(xdut.xdac.c_bit2)=0.000682318
.nodeset v(xdut.xdac.c_bit3)=0.00136478
.nodeset v(xdut.xdac.c_bit4)=0.303655
.nodeset v(xdut.xdac.vblraw)=0.300669
.nodeset v(xdut.xdac.xcfil.1)=0.300668
.nodeset v(xdut.xdac.xrfil.dt)=0
.nodeset v(xdut.xdac.xrout.dt)=0
* SERVO INTERNALS AT TT
.nodeset v(xdut.xservo.a)=1.82928
.nodeset v(xdut.xservo.aref)=1.8751
.nodeset v(xdut.xservo.cl)=0.221233
.nodeset v(xdut.xservo.ct)=1.31622
.nodeset v(xdut.xservo.d)=1.08815
.nodeset v(xdut.xservo.da)=0.47456
.nodeset v(xdut.xservo.db)=0.479431
.nodeset v(xdut.xservo.f)=1.02487
.nodeset v(xdut.xservo.fd)=3.28689
.nodeset v(xdut.xservo.fr)=1.06217
.nodeset v(xdut.xservo.frd)=3.28688
.nodeset v(xdut.xservo.na)=0.729525
.nodeset v(xdut.xservo.nb)=0.735284
.nodeset v(xdut.xservo.np)=0.528559
.nodeset v(xdut.xservo.nr)=0.732447
.nodeset v(xdut.xservo.nt)=0.658016
.nodeset v(xdut.xservo.oa0)=0.0794828
.nodeset v(xdut.xservo.oa1)=0.0614413
.nodeset v(xdut.xservo.oa10)=0.0163847
.nodeset v(xdut.xservo.oa11)=0.0140302
.nodeset v(xdut.xservo.oa12)=0.0118563
.nodeset v(xdut.xservo.oa13)=0.00983639
.nodeset v(xdut.xservo.oa14)=0.00794914
.nodeset v(xdut.xservo.oa15)=0.00617748
.nodeset v(xdut.xservo.oa16)=0.00450743
.nodeset v(xdut.xservo.oa17)=0.00292738
.nodeset v(xdut.xservo.oa18)=0.00142765
.nodeset v(xdut.xservo.oa2)=0.0508429
.nodeset v(xdut.xservo.oa3)=0.0432926
.nodeset v(xdut.xservo.oa4)=0.0374127
.nodeset v(xdut.xservo.oa5)=0.0325897
.nodeset v(xdut.xservo.oa6)=0.028496
.nodeset v(xdut.xservo.oa7)=0.0249362
.nodeset v(xdut.xservo.oa8)=0.0217844
.nodeset v(xdut.xservo.oa9)=0.0189543
.nodeset v(xdut.xservo.ob0)=0.0795897
.nodeset v(xdut.xservo.ob1)=0.0616176
.nodeset v(xdut.xservo.ob10)=0.0164983
.nodeset v(xdut.xservo.ob11)=0.0141311
.nodeset v(xdut.xservo.ob12)=0.0119446
.nodeset v(xdut.xservo.ob13)=0.00991193
.nodeset v(xdut.xservo.ob14)=0.00801199
.nodeset v(xdut.xservo.ob15)=0.00622766
.nodeset v(xdut.xservo.ob16)=0.00454498
.nodeset v(xdut.xservo.ob17)=0.00295236
.nodeset v(xdut.xservo.ob18)=0.0014401
.nodeset v(xdut.xservo.ob2)=0.0510321
.nodeset v(xdut.xservo.ob3)=0.0434807
.nodeset v(xdut.xservo.ob4)=0.0375944
.nodeset v(xdut.xservo.ob5)=0.0327621
.nodeset v(xdut.xservo.ob6)=0.0286578
.nodeset v(xdut.xservo.ob7)=0.0250866
.nodeset v(xdut.xservo.ob8)=0.0219227
.nodeset v(xdut.xservo.ob9)=0.0190804
.nodeset v(xdut.xservo.pm)=2.78822
.nodeset v(xdut.xservo.pm0)=3.26341
.nodeset v(xdut.xservo.pm1)=3.28147
.nodeset v(xdut.xservo.pm2)=3.29224
.nodeset v(xdut.xservo.po0)=3.26337
.nodeset v(xdut.xservo.po1)=3.28146
.nodeset v(xdut.xservo.po2)=3.29224
.nodeset v(xdut.xservo.pq)=2.64617
.nodeset v(xdut.xservo.rd0)=1.68691
.nodeset v(xdut.xservo.rd1)=1.68247
.nodeset v(xdut.xservo.rd2)=1.67804
.nodeset v(xdut.xservo.rd3)=1.67361
.nodeset v(xdut.xservo.rd4)=1.66918
.nodeset v(xdut.xservo.rd5)=1.66476
.nodeset v(xdut.xservo.rl)=3.00631
.nodeset v(xdut.xservo.rt)=1.48235
.nodeset v(xdut.xservo.sa)=1.69134
.nodeset v(xdut.xservo.sb)=1.66034
.nodeset v(xdut.xservo.t)=0.661793
.nodeset v(xdut.xservo.ta)=0.918287
.nodeset v(xdut.xservo.tgate)=1.29975
.nodeset v(xdut.xservo.tm)=1.02333
.nodeset v(xdut.xservo.tup)=2.45045
.nodeset v(xdut.xservo.u)=1.02334
.nodeset v(xdut.xservo.xcd.1)=1.08815
.nodeset v(xdut.xservo.xcfd.1)=3.28689
.nodeset v(xdut.xservo.xcfrd.1)=3.28688
.nodeset v(xdut.xservo.xcint.1)=1.84374
.nodeset v(xdut.xservo.xcp.1)=1.02487
.nodeset v(xdut.xservo.xcpr.1)=1.06217
.nodeset v(xdut.xservo.xcu.1)=1.02334
.nodeset v(xdut.xservo.xrd0.dt)=0
.nodeset v(xdut.xservo.xrd1.dt)=0
.nodeset v(xdut.xservo.xrd2.dt)=0
.nodeset v(xdut.xservo.xrd3.dt)=0
.nodeset v(xdut.xservo.xrd4.dt)=0
.nodeset v(xdut.xservo.xrd5.dt)=0
.nodeset v(xdut.xservo.xrd6.dt)=0
.nodeset v(xdut.xservo.xrl.dt)=0
.nodeset v(xdut.xservo.xrra.dt)=0
.nodeset v(xdut.xservo.xrrb.dt)=0
.nodeset v(xdut.xservo.xrrc.dt)=0
.endif
