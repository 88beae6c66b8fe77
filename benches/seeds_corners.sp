* OPERATING POINT SEEDS AT EACH CORNER
* Written by make seeds from the operating point at 1 nA and mid codes. From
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
.param seed_in={(vdd < 3.15 ? 0.703189 : vdd > 3.45 ? 0.525222 : 0.622154)}
.param seed_out1={(vdd < 3.15 ? 2.11856 : vdd > 3.45 ? 1.77787 : 1.94738)+0.35*(ileak-1n)/9n}
.param seed_in2={(vdd < 3.15 ? 1.41574 : vdd > 3.45 ? 1.18892 : 1.30148)}
.param seed_out2={(vdd < 3.15 ? 0.984105 : vdd > 3.45 ? 0.829783 : 0.905999)-0.2*(ileak-1n)/9n}
.param seed_sum1={(vdd < 3.15 ? 1.41607 : vdd > 3.45 ? 1.18958 : 1.30192)}
.param seed_vint={(vdd < 3.15 ? 1.50109 : vdd > 3.45 ? 2.20287 : 1.85473)-0.3*(ileak-1n)/9n}
.param nodeset_out={(vdd < 3.15 ? 0.331007 : vdd > 3.45 ? 0.276655 : 0.303236)+0.005*(bcode-16)}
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
.nodeset v(xdut.xcore.net_105_03_62_95)=2.10519
.nodeset v(xdut.xcore.net_107_03_12_61)=2.08833
.nodeset v(xdut.xcore.net_109_03_62_95)=2.06367
.nodeset v(xdut.xcore.net_126_23_62_95)=2.10519
.nodeset v(xdut.xcore.net_128_23_12_61)=2.08833
.nodeset v(xdut.xcore.net_130_23_62_95)=2.06367
.nodeset v(xdut.xcore.net_136_83_62_95)=2.10519
.nodeset v(xdut.xcore.net_138_83_12_61)=2.08833
.nodeset v(xdut.xcore.net_140_83_62_95)=2.06367
.nodeset v(xdut.xcore.net_147_43_62_95)=2.10519
.nodeset v(xdut.xcore.net_149_43_12_61)=2.08833
.nodeset v(xdut.xcore.net_151_43_62_95)=2.06367
.nodeset v(xdut.xcore.net_158_03_62_95)=2.10519
.nodeset v(xdut.xcore.net_160_03_12_61)=2.08833
.nodeset v(xdut.xcore.net_162_03_62_95)=2.06367
.nodeset v(xdut.xcore.net_168_63_62_95)=2.10519
.nodeset v(xdut.xcore.net_170_63_12_61)=2.08833
.nodeset v(xdut.xcore.net_172_63_62_95)=2.06367
.nodeset v(xdut.xcore.net_218_23_54_79)=1.02246
.nodeset v(xdut.xcore.net_240_63_54_79)=1.02246
.nodeset v(xdut.xcore.net_285_43_54_79)=1.02246
.nodeset v(xdut.xcore.net_307_83_54_79)=1.02246
.nodeset v(xdut.xcore.net_319_04_n55_69)=0
.nodeset v(xdut.xcore.net_330_23_54_79)=1.02246
.nodeset v(xdut.xcore.net_62_63_62_95)=2.10519
.nodeset v(xdut.xcore.net_64_63_12_61)=2.08833
.nodeset v(xdut.xcore.net_66_63_62_95)=2.06367
.nodeset v(xdut.xcore.net_73_23_62_95)=2.10519
.nodeset v(xdut.xcore.net_75_23_12_61)=2.08833
.nodeset v(xdut.xcore.net_77_23_62_95)=2.06367
.nodeset v(xdut.xcore.net_83_83_62_95)=2.10519
.nodeset v(xdut.xcore.net_85_83_12_61)=2.08833
.nodeset v(xdut.xcore.net_87_83_62_95)=2.06367
.nodeset v(xdut.xcore.net_94_43_62_95)=2.10519
.nodeset v(xdut.xcore.net_96_43_12_61)=2.08833
.nodeset v(xdut.xcore.net_98_43_62_95)=2.06367
.nodeset v(xdut.xcore.x12.1)=2.11856
.nodeset v(xdut.xcore.x144.1)=2.11856
.nodeset v(xdut.xcore.x152.1)=2.11856
.nodeset v(xdut.xcore.x157.1)=1.41607
.nodeset v(xdut.xcore.x158.1)=2.11856
.nodeset v(xdut.xcore.x16.1)=1.41607
.nodeset v(xdut.xcore.x163.1)=1.41607
.nodeset v(xdut.xcore.x168.1)=0
.nodeset v(xdut.xcore.x19.1)=2.11856
.nodeset v(xdut.xcore.x194.1)=1.5
.nodeset v(xdut.xcore.x205.1)=1.71418
.nodeset v(xdut.xcore.x207.1)=1.31393
.nodeset v(xdut.xcore.x214.1)=1.41574
.nodeset v(xdut.xcore.x224.1)=1.41607
.nodeset v(xdut.xcore.x228.1)=1.34613
.nodeset v(xdut.xcore.x242.1)=2.11856
.nodeset v(xdut.xcore.x254.1)=2.11856
.nodeset v(xdut.xcore.x261.1)=1.09762
.nodeset v(xdut.xcore.x262.1)=2.11856
.nodeset v(xdut.xcore.x277.dt)=0
.nodeset v(xdut.xcore.x28.1)=2.00149
.nodeset v(xdut.xcore.x295.1)=2.11856
.nodeset v(xdut.xcore.x3.1)=2.11856
.nodeset v(xdut.xcore.x5.1)=0
.nodeset v(xdut.xcore.x53.1)=2.11856
.nodeset v(xdut.xcore.x58.1)=2.11856
.nodeset v(xdut.xcore.x59.1)=1.31393
.nodeset v(xdut.xcore.x7.1)=2.11856
.nodeset v(xdut.xcore.x94.1)=1.41607
.nodeset v(xdut.xcore.x98.1)=1.88882
.nodeset v(xdut.xcore.xfb1_n1)=2.10519
.nodeset v(xdut.xcore.xfb1_n2)=2.08832
.nodeset v(xdut.xcore.xfb1_n3)=2.06365
.nodeset v(xdut.xcore.xfb2_n1)=1.02246
.nodeset v(xdut.xcore.xpre_gr)=0.690238
.nodeset v(xdut.xcore.xpre_nc)=0.707816
.nodeset v(xdut.xcore.xpre_pc)=2.0867
.nodeset v(xdut.xcore.xpre_vbl)=2.00149
.nodeset v(xdut.xcore.xpre_vbn)=1.12151
.nodeset v(xdut.xcore.xpre_vbp)=1.31393
.nodeset v(xdut.xcore.xpre_vbpc)=1.09762
.nodeset v(xdut.xcore.xpre_vcg)=1.71418
.nodeset v(xdut.xcore.xpre_x)=1.34613
.nodeset v(xdut.xcore.xst2_da)=1.10768
.nodeset v(xdut.xcore.xst2_tail)=2.22031
.nodeset v(xdut.xcore.xst2_vbn)=0.821896
.nodeset v(xdut.xcore.xst2_y1)=0.746494
.nodeset v(xdut.xcore.xst2_z)=1.88882
.nodeset v(xdut.xcore.xst2_zc)=1.88882
* SHAPER AT SLOW_COLD
.nodeset v(xdut.xshaper.n2)=1.41581
.nodeset v(xdut.xshaper.n3)=1.41655
.nodeset v(xdut.xshaper.xn1.xc1.1)=1.41607
.nodeset v(xdut.xshaper.xn1.xr1.dt)=0
.nodeset v(xdut.xshaper.xn2.xc2.1)=1.41581
.nodeset v(xdut.xshaper.xn2.xra.dt)=0
.nodeset v(xdut.xshaper.xn2.xrb.dt)=0
.nodeset v(xdut.xshaper.xn2.xrf.dt)=0
.nodeset v(xdut.xshaper.xn3.mid)=0.873718
.nodeset v(xdut.xshaper.xn3.xc3.1)=1.41655
.nodeset v(xdut.xshaper.xn3.xra.dt)=0
.nodeset v(xdut.xshaper.xn3.xrb.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.high)=2.99983
.nodeset v(xdut.xshaper.xn3.xtrim.mid)=2.99992
.nodeset v(xdut.xshaper.xn3.xtrim.s0)=1.43359e-11
.nodeset v(xdut.xshaper.xn3.xtrim.s1)=1.43359e-11
.nodeset v(xdut.xshaper.xn3.xtrim.s2)=1.43359e-11
.nodeset v(xdut.xshaper.xn3.xtrim.s3)=1.4336e-11
.nodeset v(xdut.xshaper.xn3.xtrim.s4)=2.99983
.nodeset v(xdut.xshaper.xn3.xtrim.t0)=1.68645
.nodeset v(xdut.xshaper.xn3.xtrim.t1)=1.68298
.nodeset v(xdut.xshaper.xn3.xtrim.t2)=1.67604
.nodeset v(xdut.xshaper.xn3.xtrim.t3)=1.66215
.nodeset v(xdut.xshaper.xn3.xtrim.t4)=1.66167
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
.nodeset v(xdut.xshaper.xs2.nz)=0.74236
.nodeset v(xdut.xshaper.xs2.tail)=2.1487
.nodeset v(xdut.xshaper.xs2.x1)=0.761999
.nodeset v(xdut.xshaper.xs2.x2)=0.74236
.nodeset v(xdut.xshaper.xs2.xcc.1)=0.74236
.nodeset v(xdut.xshaper.xs2.xrz.dt)=0
.nodeset v(xdut.xshaper.xs3.nz)=0.77289
.nodeset v(xdut.xshaper.xs3.tail)=2.14913
.nodeset v(xdut.xshaper.xs3.x1)=0.7617
.nodeset v(xdut.xshaper.xs3.x2)=0.77289
.nodeset v(xdut.xshaper.xs3.xcc.1)=0.77289
.nodeset v(xdut.xshaper.xs3.xrz.dt)=0
* BUFFER AT SLOW_COLD
.nodeset v(xdut.xbuffer.xamp.d1)=0.868315
.nodeset v(xdut.xbuffer.xamp.d2)=0.876515
.nodeset v(xdut.xbuffer.xamp.tail)=1.21576
.nodeset v(xdut.xbuffer.xamp.xcc.1)=0.876515
.nodeset v(xdut.xbuffer.xamp.xrz.dt)=0
.nodeset v(xdut.xbuffer.xamp.zc)=0.876515
* BASELINE DAC AT SLOW_COLD
.nodeset v(xdut.xdac.base_0)=2.97359
.nodeset v(xdut.xdac.base_1)=2.94312
.nodeset v(xdut.xdac.base_2)=2.90607
.nodeset v(xdut.xdac.base_3)=2.85547
.nodeset v(xdut.xdac.bb0)=8.65437e-12
.nodeset v(xdut.xdac.bb1)=8.6544e-12
.nodeset v(xdut.xdac.bb2)=8.6544e-12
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
.nodeset v(xdut.xdac.bn4)=8.65434e-12
.nodeset v(xdut.xdac.c_base)=0.337484
.nodeset v(xdut.xdac.c_bit0)=0.000171703
.nodeset v(xdut.xdac.c_bit1)=0.000343435
.nodeset v(xdut.xdac.c_bit2)=0.000686928
.nodeset v(xdut.xdac.c_bit3)=0.00137403
.nodeset v(xdut.xdac.c_bit4)=0.332042
.nodeset v(xdut.xdac.vblraw)=0.328938
.nodeset v(xdut.xdac.xcfil.1)=0.328936
.nodeset v(xdut.xdac.xrfil.dt)=0
.nodeset v(xdut.xdac.xrout.dt)=0
* SERVO INTERNALS AT SLOW_COLD
.nodeset v(xdut.xservo.bd)=0.000791519
.nodeset v(xdut.xservo.bt)=1.07224
.nodeset v(xdut.xservo.da)=0.638776
.nodeset v(xdut.xservo.db)=0.639237
.nodeset v(xdut.xservo.f0)=2.98016
.nodeset v(xdut.xservo.f1)=2.95908
.nodeset v(xdut.xservo.f2)=2.93652
.nodeset v(xdut.xservo.f3)=2.91213
.nodeset v(xdut.xservo.f4)=2.88539
.nodeset v(xdut.xservo.f5)=2.8555
.nodeset v(xdut.xservo.f6)=2.8211
.nodeset v(xdut.xservo.f7)=2.77939
.nodeset v(xdut.xservo.f8)=2.72279
.nodeset v(xdut.xservo.oa0)=0.0853158
.nodeset v(xdut.xservo.oa1)=0.0679715
.nodeset v(xdut.xservo.oa10)=0.0202406
.nodeset v(xdut.xservo.oa11)=0.0174543
.nodeset v(xdut.xservo.oa12)=0.0148471
.nodeset v(xdut.xservo.oa13)=0.0123939
.nodeset v(xdut.xservo.oa14)=0.0100744
.nodeset v(xdut.xservo.oa15)=0.00787223
.nodeset v(xdut.xservo.oa16)=0.00577406
.nodeset v(xdut.xservo.oa17)=0.00376867
.nodeset v(xdut.xservo.oa18)=0.00184665
.nodeset v(xdut.xservo.oa2)=0.0574627
.nodeset v(xdut.xservo.oa3)=0.049768
.nodeset v(xdut.xservo.oa4)=0.0436259
.nodeset v(xdut.xservo.oa5)=0.0384736
.nodeset v(xdut.xservo.oa6)=0.03401
.nodeset v(xdut.xservo.oa7)=0.0300547
.nodeset v(xdut.xservo.oa8)=0.0264909
.nodeset v(xdut.xservo.oa9)=0.0232387
.nodeset v(xdut.xservo.ob0)=0.0852659
.nodeset v(xdut.xservo.ob1)=0.0679951
.nodeset v(xdut.xservo.ob10)=0.0202748
.nodeset v(xdut.xservo.ob11)=0.0174846
.nodeset v(xdut.xservo.ob12)=0.0148736
.nodeset v(xdut.xservo.ob13)=0.0124165
.nodeset v(xdut.xservo.ob14)=0.0100931
.nodeset v(xdut.xservo.ob15)=0.00788715
.nodeset v(xdut.xservo.ob16)=0.00578519
.nodeset v(xdut.xservo.ob17)=0.00377604
.nodeset v(xdut.xservo.ob18)=0.00185031
.nodeset v(xdut.xservo.ob2)=0.0575061
.nodeset v(xdut.xservo.ob3)=0.0498177
.nodeset v(xdut.xservo.ob4)=0.0436771
.nodeset v(xdut.xservo.ob5)=0.0385238
.nodeset v(xdut.xservo.ob6)=0.0340579
.nodeset v(xdut.xservo.ob7)=0.0300996
.nodeset v(xdut.xservo.ob8)=0.0265325
.nodeset v(xdut.xservo.ob9)=0.0232766
.nodeset v(xdut.xservo.os)=0.331005
.nodeset v(xdut.xservo.pm)=2.31715
.nodeset v(xdut.xservo.pm0)=2.96521
.nodeset v(xdut.xservo.pm1)=2.98217
.nodeset v(xdut.xservo.pm2)=2.99247
.nodeset v(xdut.xservo.po0)=2.96517
.nodeset v(xdut.xservo.po1)=2.98216
.nodeset v(xdut.xservo.po2)=2.99246
.nodeset v(xdut.xservo.sa)=1.12453
.nodeset v(xdut.xservo.sb)=1.12308
.nodeset v(xdut.xservo.t0)=2.98016
.nodeset v(xdut.xservo.t1)=2.95908
.nodeset v(xdut.xservo.t2)=2.93652
.nodeset v(xdut.xservo.t3)=2.91213
.nodeset v(xdut.xservo.t4)=2.88539
.nodeset v(xdut.xservo.t5)=2.85551
.nodeset v(xdut.xservo.t6)=2.8211
.nodeset v(xdut.xservo.t7)=2.77939
.nodeset v(xdut.xservo.t8)=2.72279
.nodeset v(xdut.xservo.vi0)=2.94596
.nodeset v(xdut.xservo.vi1)=2.88414
.nodeset v(xdut.xservo.vi2)=2.80994
.nodeset v(xdut.xservo.vi3)=2.71109
.nodeset v(xdut.xservo.vsh)=0.995134
.nodeset v(xdut.xservo.xcint.1)=1.50109
.nodeset v(xdut.xservo.xcpf.1)=0.331005
.nodeset v(xdut.xservo.xrdeg.dt)=0
.nodeset v(xdut.xservo.xrpf.dt)=0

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
.nodeset v(xdut.xcore.net_105_03_62_95)=1.76252
.nodeset v(xdut.xcore.net_107_03_12_61)=1.74302
.nodeset v(xdut.xcore.net_109_03_62_95)=1.71411
.nodeset v(xdut.xcore.net_126_23_62_95)=1.76252
.nodeset v(xdut.xcore.net_128_23_12_61)=1.74302
.nodeset v(xdut.xcore.net_130_23_62_95)=1.71411
.nodeset v(xdut.xcore.net_136_83_62_95)=1.76252
.nodeset v(xdut.xcore.net_138_83_12_61)=1.74302
.nodeset v(xdut.xcore.net_140_83_62_95)=1.71411
.nodeset v(xdut.xcore.net_147_43_62_95)=1.76252
.nodeset v(xdut.xcore.net_149_43_12_61)=1.74302
.nodeset v(xdut.xcore.net_151_43_62_95)=1.71411
.nodeset v(xdut.xcore.net_158_03_62_95)=1.76252
.nodeset v(xdut.xcore.net_160_03_12_61)=1.74302
.nodeset v(xdut.xcore.net_162_03_62_95)=1.71411
.nodeset v(xdut.xcore.net_168_63_62_95)=1.76252
.nodeset v(xdut.xcore.net_170_63_12_61)=1.74302
.nodeset v(xdut.xcore.net_172_63_62_95)=1.71411
.nodeset v(xdut.xcore.net_218_23_54_79)=0.871249
.nodeset v(xdut.xcore.net_240_63_54_79)=0.871249
.nodeset v(xdut.xcore.net_285_43_54_79)=0.871249
.nodeset v(xdut.xcore.net_307_83_54_79)=0.871249
.nodeset v(xdut.xcore.net_319_04_n55_69)=0
.nodeset v(xdut.xcore.net_330_23_54_79)=0.871249
.nodeset v(xdut.xcore.net_62_63_62_95)=1.76252
.nodeset v(xdut.xcore.net_64_63_12_61)=1.74302
.nodeset v(xdut.xcore.net_66_63_62_95)=1.71411
.nodeset v(xdut.xcore.net_73_23_62_95)=1.76252
.nodeset v(xdut.xcore.net_75_23_12_61)=1.74302
.nodeset v(xdut.xcore.net_77_23_62_95)=1.71411
.nodeset v(xdut.xcore.net_83_83_62_95)=1.76252
.nodeset v(xdut.xcore.net_85_83_12_61)=1.74302
.nodeset v(xdut.xcore.net_87_83_62_95)=1.71411
.nodeset v(xdut.xcore.net_94_43_62_95)=1.76252
.nodeset v(xdut.xcore.net_96_43_12_61)=1.74302
.nodeset v(xdut.xcore.net_98_43_62_95)=1.71411
.nodeset v(xdut.xcore.x12.1)=1.77787
.nodeset v(xdut.xcore.x144.1)=1.77787
.nodeset v(xdut.xcore.x152.1)=1.77787
.nodeset v(xdut.xcore.x157.1)=1.18958
.nodeset v(xdut.xcore.x158.1)=1.77787
.nodeset v(xdut.xcore.x16.1)=1.18958
.nodeset v(xdut.xcore.x163.1)=1.18958
.nodeset v(xdut.xcore.x168.1)=0
.nodeset v(xdut.xcore.x19.1)=1.77787
.nodeset v(xdut.xcore.x194.1)=1.5
.nodeset v(xdut.xcore.x205.1)=1.38048
.nodeset v(xdut.xcore.x207.1)=2.00564
.nodeset v(xdut.xcore.x214.1)=1.18892
.nodeset v(xdut.xcore.x224.1)=1.18958
.nodeset v(xdut.xcore.x228.1)=1.19838
.nodeset v(xdut.xcore.x242.1)=1.77787
.nodeset v(xdut.xcore.x254.1)=1.77787
.nodeset v(xdut.xcore.x261.1)=1.75848
.nodeset v(xdut.xcore.x262.1)=1.77787
.nodeset v(xdut.xcore.x277.dt)=0
.nodeset v(xdut.xcore.x28.1)=2.76148
.nodeset v(xdut.xcore.x295.1)=1.77787
.nodeset v(xdut.xcore.x3.1)=1.77787
.nodeset v(xdut.xcore.x5.1)=0
.nodeset v(xdut.xcore.x53.1)=1.77787
.nodeset v(xdut.xcore.x58.1)=1.77787
.nodeset v(xdut.xcore.x59.1)=2.00564
.nodeset v(xdut.xcore.x7.1)=1.77787
.nodeset v(xdut.xcore.x94.1)=1.18958
.nodeset v(xdut.xcore.x98.1)=1.52322
.nodeset v(xdut.xcore.xfb1_n1)=1.76252
.nodeset v(xdut.xcore.xfb1_n2)=1.74301
.nodeset v(xdut.xcore.xfb1_n3)=1.71408
.nodeset v(xdut.xcore.xfb2_n1)=0.871248
.nodeset v(xdut.xcore.xpre_gr)=1.5967
.nodeset v(xdut.xcore.xpre_nc)=0.55835
.nodeset v(xdut.xcore.xpre_pc)=2.56498
.nodeset v(xdut.xcore.xpre_vbl)=2.76148
.nodeset v(xdut.xcore.xpre_vbn)=1.00145
.nodeset v(xdut.xcore.xpre_vbp)=2.00564
.nodeset v(xdut.xcore.xpre_vbpc)=1.75848
.nodeset v(xdut.xcore.xpre_vcg)=1.38048
.nodeset v(xdut.xcore.xpre_x)=1.19838
.nodeset v(xdut.xcore.xst2_da)=0.987272
.nodeset v(xdut.xcore.xst2_tail)=1.81166
.nodeset v(xdut.xcore.xst2_vbn)=0.685118
.nodeset v(xdut.xcore.xst2_y1)=0.602527
.nodeset v(xdut.xcore.xst2_z)=1.52322
.nodeset v(xdut.xcore.xst2_zc)=1.52322
* SHAPER AT FAST_HOT
.nodeset v(xdut.xshaper.n2)=1.18933
.nodeset v(xdut.xshaper.n3)=1.19002
.nodeset v(xdut.xshaper.xn1.xc1.1)=1.18958
.nodeset v(xdut.xshaper.xn1.xr1.dt)=0
.nodeset v(xdut.xshaper.xn2.xc2.1)=1.18933
.nodeset v(xdut.xshaper.xn2.xra.dt)=0
.nodeset v(xdut.xshaper.xn2.xrb.dt)=0
.nodeset v(xdut.xshaper.xn2.xrf.dt)=0
.nodeset v(xdut.xshaper.xn3.mid)=0.7332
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
.nodeset v(xdut.xshaper.xn3.xtrim.t0)=1.41692
.nodeset v(xdut.xshaper.xn3.xtrim.t1)=1.41399
.nodeset v(xdut.xshaper.xn3.xtrim.t2)=1.40814
.nodeset v(xdut.xshaper.xn3.xtrim.t3)=1.39644
.nodeset v(xdut.xshaper.xn3.xtrim.t4)=1.3963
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
.nodeset v(xdut.xshaper.xs1.nz)=0.591068
.nodeset v(xdut.xshaper.xs1.tail)=1.72309
.nodeset v(xdut.xshaper.xs1.x1)=0.599036
.nodeset v(xdut.xshaper.xs1.x2)=0.591068
.nodeset v(xdut.xshaper.xs1.xcc.1)=0.591068
.nodeset v(xdut.xshaper.xs1.xrz.dt)=0
.nodeset v(xdut.xshaper.xs2.nz)=0.580698
.nodeset v(xdut.xshaper.xs2.tail)=1.72294
.nodeset v(xdut.xshaper.xs2.x1)=0.599143
.nodeset v(xdut.xshaper.xs2.x2)=0.580698
.nodeset v(xdut.xshaper.xs2.xcc.1)=0.580698
.nodeset v(xdut.xshaper.xs2.xrz.dt)=0
.nodeset v(xdut.xshaper.xs3.nz)=0.608531
.nodeset v(xdut.xshaper.xs3.tail)=1.72334
.nodeset v(xdut.xshaper.xs3.x1)=0.598858
.nodeset v(xdut.xshaper.xs3.x2)=0.608531
.nodeset v(xdut.xshaper.xs3.xcc.1)=0.608531
.nodeset v(xdut.xshaper.xs3.xrz.dt)=0
* BUFFER AT FAST_HOT
.nodeset v(xdut.xbuffer.xamp.d1)=0.73566
.nodeset v(xdut.xbuffer.xamp.d2)=0.744823
.nodeset v(xdut.xbuffer.xamp.tail)=0.989749
.nodeset v(xdut.xbuffer.xamp.xcc.1)=0.744823
.nodeset v(xdut.xbuffer.xamp.xrz.dt)=0
.nodeset v(xdut.xbuffer.xamp.zc)=0.744823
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
.nodeset v(xdut.xservo.bd)=0.126856
.nodeset v(xdut.xservo.bt)=0.824425
.nodeset v(xdut.xservo.da)=0.471523
.nodeset v(xdut.xservo.db)=0.472466
.nodeset v(xdut.xservo.f0)=3.57789
.nodeset v(xdut.xservo.f1)=3.5544
.nodeset v(xdut.xservo.f2)=3.52924
.nodeset v(xdut.xservo.f3)=3.50202
.nodeset v(xdut.xservo.f4)=3.47215
.nodeset v(xdut.xservo.f5)=3.43874
.nodeset v(xdut.xservo.f6)=3.40022
.nodeset v(xdut.xservo.f7)=3.35341
.nodeset v(xdut.xservo.f8)=3.28959
.nodeset v(xdut.xservo.oa0)=0.101616
.nodeset v(xdut.xservo.oa1)=0.0802642
.nodeset v(xdut.xservo.oa10)=0.0232553
.nodeset v(xdut.xservo.oa11)=0.0200233
.nodeset v(xdut.xservo.oa12)=0.0170084
.nodeset v(xdut.xservo.oa13)=0.0141795
.nodeset v(xdut.xservo.oa14)=0.0115118
.nodeset v(xdut.xservo.oa15)=0.00898526
.nodeset v(xdut.xservo.oa16)=0.00658342
.nodeset v(xdut.xservo.oa17)=0.00429263
.nodeset v(xdut.xservo.oa18)=0.0021014
.nodeset v(xdut.xservo.oa2)=0.0674614
.nodeset v(xdut.xservo.oa3)=0.0581684
.nodeset v(xdut.xservo.oa4)=0.0508059
.nodeset v(xdut.xservo.oa5)=0.0446698
.nodeset v(xdut.xservo.oa6)=0.0393841
.nodeset v(xdut.xservo.oa7)=0.0347238
.nodeset v(xdut.xservo.oa8)=0.0305438
.nodeset v(xdut.xservo.oa9)=0.0267447
.nodeset v(xdut.xservo.ob0)=0.101633
.nodeset v(xdut.xservo.ob1)=0.0803541
.nodeset v(xdut.xservo.ob10)=0.0233208
.nodeset v(xdut.xservo.ob11)=0.0200811
.nodeset v(xdut.xservo.ob12)=0.0170587
.nodeset v(xdut.xservo.ob13)=0.0142224
.nodeset v(xdut.xservo.ob14)=0.0115473
.nodeset v(xdut.xservo.ob15)=0.00901344
.nodeset v(xdut.xservo.ob16)=0.00660441
.nodeset v(xdut.xservo.ob17)=0.00430652
.nodeset v(xdut.xservo.ob18)=0.0021083
.nodeset v(xdut.xservo.ob2)=0.0675677
.nodeset v(xdut.xservo.ob3)=0.0582774
.nodeset v(xdut.xservo.ob4)=0.0509122
.nodeset v(xdut.xservo.ob5)=0.044771
.nodeset v(xdut.xservo.ob6)=0.0394789
.nodeset v(xdut.xservo.ob7)=0.0348117
.nodeset v(xdut.xservo.ob8)=0.0306243
.nodeset v(xdut.xservo.ob9)=0.0268177
.nodeset v(xdut.xservo.os)=0.276653
.nodeset v(xdut.xservo.pm)=3.12244
.nodeset v(xdut.xservo.pm0)=3.55698
.nodeset v(xdut.xservo.pm1)=3.57804
.nodeset v(xdut.xservo.pm2)=3.59075
.nodeset v(xdut.xservo.po0)=3.55693
.nodeset v(xdut.xservo.po1)=3.57802
.nodeset v(xdut.xservo.po2)=3.59074
.nodeset v(xdut.xservo.sa)=0.884822
.nodeset v(xdut.xservo.sb)=0.882666
.nodeset v(xdut.xservo.t0)=3.57789
.nodeset v(xdut.xservo.t1)=3.5544
.nodeset v(xdut.xservo.t2)=3.52924
.nodeset v(xdut.xservo.t3)=3.50202
.nodeset v(xdut.xservo.t4)=3.47215
.nodeset v(xdut.xservo.t5)=3.43874
.nodeset v(xdut.xservo.t6)=3.40022
.nodeset v(xdut.xservo.t7)=3.35341
.nodeset v(xdut.xservo.t8)=3.28959
.nodeset v(xdut.xservo.vi0)=3.53973
.nodeset v(xdut.xservo.vi1)=3.47071
.nodeset v(xdut.xservo.vi2)=3.38777
.nodeset v(xdut.xservo.vi3)=3.27703
.nodeset v(xdut.xservo.vsh)=0.731109
.nodeset v(xdut.xservo.xcint.1)=2.20287
.nodeset v(xdut.xservo.xcpf.1)=0.276653
.nodeset v(xdut.xservo.xrdeg.dt)=0
.nodeset v(xdut.xservo.xrpf.dt)=0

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
.nodeset v(xdut.xcore.net_105_03_62_95)=1.93329
.nodeset v(xdut.xcore.net_107_03_12_61)=1.91545
.nodeset v(xdut.xcore.net_109_03_62_95)=1.8892
.nodeset v(xdut.xcore.net_126_23_62_95)=1.93329
.nodeset v(xdut.xcore.net_128_23_12_61)=1.91545
.nodeset v(xdut.xcore.net_130_23_62_95)=1.8892
.nodeset v(xdut.xcore.net_136_83_62_95)=1.93329
.nodeset v(xdut.xcore.net_138_83_12_61)=1.91545
.nodeset v(xdut.xcore.net_140_83_62_95)=1.8892
.nodeset v(xdut.xcore.net_147_43_62_95)=1.93329
.nodeset v(xdut.xcore.net_149_43_12_61)=1.91545
.nodeset v(xdut.xcore.net_151_43_62_95)=1.8892
.nodeset v(xdut.xcore.net_158_03_62_95)=1.93329
.nodeset v(xdut.xcore.net_160_03_12_61)=1.91545
.nodeset v(xdut.xcore.net_162_03_62_95)=1.8892
.nodeset v(xdut.xcore.net_168_63_62_95)=1.93329
.nodeset v(xdut.xcore.net_170_63_12_61)=1.91545
.nodeset v(xdut.xcore.net_172_63_62_95)=1.8892
.nodeset v(xdut.xcore.net_218_23_54_79)=0.94531
.nodeset v(xdut.xcore.net_240_63_54_79)=0.94531
.nodeset v(xdut.xcore.net_285_43_54_79)=0.94531
.nodeset v(xdut.xcore.net_307_83_54_79)=0.94531
.nodeset v(xdut.xcore.net_319_04_n55_69)=0
.nodeset v(xdut.xcore.net_330_23_54_79)=0.94531
.nodeset v(xdut.xcore.net_62_63_62_95)=1.93329
.nodeset v(xdut.xcore.net_64_63_12_61)=1.91545
.nodeset v(xdut.xcore.net_66_63_62_95)=1.8892
.nodeset v(xdut.xcore.net_73_23_62_95)=1.93329
.nodeset v(xdut.xcore.net_75_23_12_61)=1.91545
.nodeset v(xdut.xcore.net_77_23_62_95)=1.8892
.nodeset v(xdut.xcore.net_83_83_62_95)=1.93329
.nodeset v(xdut.xcore.net_85_83_12_61)=1.91545
.nodeset v(xdut.xcore.net_87_83_62_95)=1.8892
.nodeset v(xdut.xcore.net_94_43_62_95)=1.93329
.nodeset v(xdut.xcore.net_96_43_12_61)=1.91545
.nodeset v(xdut.xcore.net_98_43_62_95)=1.8892
.nodeset v(xdut.xcore.x12.1)=1.94738
.nodeset v(xdut.xcore.x144.1)=1.94738
.nodeset v(xdut.xcore.x152.1)=1.94738
.nodeset v(xdut.xcore.x157.1)=1.30192
.nodeset v(xdut.xcore.x158.1)=1.94738
.nodeset v(xdut.xcore.x16.1)=1.30192
.nodeset v(xdut.xcore.x163.1)=1.30192
.nodeset v(xdut.xcore.x168.1)=0
.nodeset v(xdut.xcore.x19.1)=1.94738
.nodeset v(xdut.xcore.x194.1)=1.5
.nodeset v(xdut.xcore.x205.1)=1.5614
.nodeset v(xdut.xcore.x207.1)=1.66514
.nodeset v(xdut.xcore.x214.1)=1.30148
.nodeset v(xdut.xcore.x224.1)=1.30192
.nodeset v(xdut.xcore.x228.1)=1.26189
.nodeset v(xdut.xcore.x242.1)=1.94738
.nodeset v(xdut.xcore.x254.1)=1.94738
.nodeset v(xdut.xcore.x261.1)=1.43755
.nodeset v(xdut.xcore.x262.1)=1.94738
.nodeset v(xdut.xcore.x277.dt)=0
.nodeset v(xdut.xcore.x28.1)=2.37549
.nodeset v(xdut.xcore.x295.1)=1.94738
.nodeset v(xdut.xcore.x3.1)=1.94738
.nodeset v(xdut.xcore.x5.1)=0
.nodeset v(xdut.xcore.x53.1)=1.94738
.nodeset v(xdut.xcore.x58.1)=1.94738
.nodeset v(xdut.xcore.x59.1)=1.66514
.nodeset v(xdut.xcore.x7.1)=1.94738
.nodeset v(xdut.xcore.x94.1)=1.30192
.nodeset v(xdut.xcore.x98.1)=1.71007
.nodeset v(xdut.xcore.xfb1_n1)=1.93328
.nodeset v(xdut.xcore.xfb1_n2)=1.91544
.nodeset v(xdut.xcore.xfb1_n3)=1.88918
.nodeset v(xdut.xcore.xfb2_n1)=0.94531
.nodeset v(xdut.xcore.xpre_gr)=1.13455
.nodeset v(xdut.xcore.xpre_nc)=0.641682
.nodeset v(xdut.xcore.xpre_pc)=2.34124
.nodeset v(xdut.xcore.xpre_vbl)=2.37549
.nodeset v(xdut.xcore.xpre_vbn)=1.06322
.nodeset v(xdut.xcore.xpre_vbp)=1.66514
.nodeset v(xdut.xcore.xpre_vbpc)=1.43755
.nodeset v(xdut.xcore.xpre_vcg)=1.5614
.nodeset v(xdut.xcore.xpre_x)=1.26189
.nodeset v(xdut.xcore.xst2_da)=1.04942
.nodeset v(xdut.xcore.xst2_tail)=2.0248
.nodeset v(xdut.xcore.xst2_vbn)=0.759741
.nodeset v(xdut.xcore.xst2_y1)=0.682296
.nodeset v(xdut.xcore.xst2_z)=1.71007
.nodeset v(xdut.xcore.xst2_zc)=1.71007
* SHAPER AT TT
.nodeset v(xdut.xshaper.n2)=1.30166
.nodeset v(xdut.xshaper.n3)=1.30237
.nodeset v(xdut.xshaper.xn1.xc1.1)=1.30192
.nodeset v(xdut.xshaper.xn1.xr1.dt)=0
.nodeset v(xdut.xshaper.xn2.xc2.1)=1.30166
.nodeset v(xdut.xshaper.xn2.xra.dt)=0
.nodeset v(xdut.xshaper.xn2.xrb.dt)=0
.nodeset v(xdut.xshaper.xn2.xrf.dt)=0
.nodeset v(xdut.xshaper.xn3.mid)=0.802729
.nodeset v(xdut.xshaper.xn3.xc3.1)=1.30237
.nodeset v(xdut.xshaper.xn3.xra.dt)=0
.nodeset v(xdut.xshaper.xn3.xrb.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.high)=3.29983
.nodeset v(xdut.xshaper.xn3.xtrim.mid)=3.29991
.nodeset v(xdut.xshaper.xn3.xtrim.s0)=8.03062e-10
.nodeset v(xdut.xshaper.xn3.xtrim.s1)=8.03062e-10
.nodeset v(xdut.xshaper.xn3.xtrim.s2)=8.03063e-10
.nodeset v(xdut.xshaper.xn3.xtrim.s3)=8.03062e-10
.nodeset v(xdut.xshaper.xn3.xtrim.s4)=3.29983
.nodeset v(xdut.xshaper.xn3.xtrim.t0)=1.55056
.nodeset v(xdut.xshaper.xn3.xtrim.t1)=1.54736
.nodeset v(xdut.xshaper.xn3.xtrim.t2)=1.54097
.nodeset v(xdut.xshaper.xn3.xtrim.t3)=1.52818
.nodeset v(xdut.xshaper.xn3.xtrim.t4)=1.528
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
.nodeset v(xdut.xshaper.xs2.nz)=0.667675
.nodeset v(xdut.xshaper.xs2.tail)=1.94525
.nodeset v(xdut.xshaper.xs2.x1)=0.686501
.nodeset v(xdut.xshaper.xs2.x2)=0.667675
.nodeset v(xdut.xshaper.xs2.xcc.1)=0.667675
.nodeset v(xdut.xshaper.xs2.xrz.dt)=0
.nodeset v(xdut.xshaper.xs3.nz)=0.696628
.nodeset v(xdut.xshaper.xs3.tail)=1.94566
.nodeset v(xdut.xshaper.xs3.x1)=0.686213
.nodeset v(xdut.xshaper.xs3.x2)=0.696628
.nodeset v(xdut.xshaper.xs3.xcc.1)=0.696628
.nodeset v(xdut.xshaper.xs3.xrz.dt)=0
* BUFFER AT TT
.nodeset v(xdut.xbuffer.xamp.d1)=0.807369
.nodeset v(xdut.xbuffer.xamp.d2)=0.815793
.nodeset v(xdut.xbuffer.xamp.tail)=1.11005
.nodeset v(xdut.xbuffer.xamp.xcc.1)=0.815793
.nodeset v(xdut.xbuffer.xamp.xrz.dt)=0
.nodeset v(xdut.xbuffer.xamp.zc)=0.815793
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
.nodeset v(xdut.xservo.bd)=0.0175044
.nodeset v(xdut.xservo.bt)=0.959523
.nodeset v(xdut.xservo.da)=0.565955
.nodeset v(xdut.xservo.db)=0.566585
.nodeset v(xdut.xservo.f0)=3.27935
.nodeset v(xdut.xservo.f1)=3.25742
.nodeset v(xdut.xservo.f2)=3.23394
.nodeset v(xdut.xservo.f3)=3.20854
.nodeset v(xdut.xservo.f4)=3.18069
.nodeset v(xdut.xservo.f5)=3.14955
.nodeset v(xdut.xservo.f6)=3.11367
.nodeset v(xdut.xservo.f7)=3.07014
.nodeset v(xdut.xservo.f8)=3.01094
.nodeset v(xdut.xservo.oa0)=0.0913958
.nodeset v(xdut.xservo.oa1)=0.0725192
.nodeset v(xdut.xservo.oa10)=0.0213258
.nodeset v(xdut.xservo.oa11)=0.0183775
.nodeset v(xdut.xservo.oa12)=0.0156225
.nodeset v(xdut.xservo.oa13)=0.0130336
.nodeset v(xdut.xservo.oa14)=0.0105886
.nodeset v(xdut.xservo.oa15)=0.00826988
.nodeset v(xdut.xservo.oa16)=0.00606286
.nodeset v(xdut.xservo.oa17)=0.0039554
.nodeset v(xdut.xservo.oa18)=0.00193734
.nodeset v(xdut.xservo.oa2)=0.0611414
.nodeset v(xdut.xservo.oa3)=0.0528455
.nodeset v(xdut.xservo.oa4)=0.046247
.nodeset v(xdut.xservo.oa5)=0.0407287
.nodeset v(xdut.xservo.oa6)=0.0359607
.nodeset v(xdut.xservo.oa7)=0.0317455
.nodeset v(xdut.xservo.oa8)=0.0279554
.nodeset v(xdut.xservo.oa9)=0.024503
.nodeset v(xdut.xservo.ob0)=0.0913735
.nodeset v(xdut.xservo.ob1)=0.0725693
.nodeset v(xdut.xservo.ob10)=0.0213719
.nodeset v(xdut.xservo.ob11)=0.0184183
.nodeset v(xdut.xservo.ob12)=0.0156581
.nodeset v(xdut.xservo.ob13)=0.0130639
.nodeset v(xdut.xservo.ob14)=0.0106137
.nodeset v(xdut.xservo.ob15)=0.00828983
.nodeset v(xdut.xservo.ob16)=0.00607771
.nodeset v(xdut.xservo.ob17)=0.00396524
.nodeset v(xdut.xservo.ob18)=0.00194222
.nodeset v(xdut.xservo.ob2)=0.0612095
.nodeset v(xdut.xservo.ob3)=0.0529183
.nodeset v(xdut.xservo.ob4)=0.0463195
.nodeset v(xdut.xservo.ob5)=0.0407986
.nodeset v(xdut.xservo.ob6)=0.0360266
.nodeset v(xdut.xservo.ob7)=0.0318069
.nodeset v(xdut.xservo.ob8)=0.0280119
.nodeset v(xdut.xservo.ob9)=0.0245544
.nodeset v(xdut.xservo.os)=0.303234
.nodeset v(xdut.xservo.pm)=2.70635
.nodeset v(xdut.xservo.pm0)=3.26205
.nodeset v(xdut.xservo.pm1)=3.28059
.nodeset v(xdut.xservo.pm2)=3.29181
.nodeset v(xdut.xservo.po0)=3.26201
.nodeset v(xdut.xservo.po1)=3.28058
.nodeset v(xdut.xservo.po2)=3.2918
.nodeset v(xdut.xservo.sa)=1.01475
.nodeset v(xdut.xservo.sb)=1.01302
.nodeset v(xdut.xservo.t0)=3.27935
.nodeset v(xdut.xservo.t1)=3.25742
.nodeset v(xdut.xservo.t2)=3.23394
.nodeset v(xdut.xservo.t3)=3.20854
.nodeset v(xdut.xservo.t4)=3.18069
.nodeset v(xdut.xservo.t5)=3.14955
.nodeset v(xdut.xservo.t6)=3.11367
.nodeset v(xdut.xservo.t7)=3.07014
.nodeset v(xdut.xservo.t8)=3.01095
.nodeset v(xdut.xservo.vi0)=3.24374
.nodeset v(xdut.xservo.vi1)=3.17935
.nodeset v(xdut.xservo.vi2)=3.10203
.nodeset v(xdut.xservo.vi3)=2.99891
.nodeset v(xdut.xservo.vsh)=0.876454
.nodeset v(xdut.xservo.xcint.1)=1.85473
.nodeset v(xdut.xservo.xcpf.1)=0.303234
.nodeset v(xdut.xservo.xrdeg.dt)=0
.nodeset v(xdut.xservo.xrpf.dt)=0
.endif
