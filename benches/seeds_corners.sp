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
.param seed_sum1={(vdd < 3.15 ? 1.41607 : vdd > 3.45 ? 1.18959 : 1.30192)}
.param seed_vint={(vdd < 3.15 ? 1.5006 : vdd > 3.45 ? 2.1999 : 1.85366)-0.3*(ileak-1n)/9n}
.param nodeset_out={(vdd < 3.15 ? 0.329401 : vdd > 3.45 ? 0.269262 : 0.300107)+0.005*(bcode-16)}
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
.nodeset v(xdut.xshaper.xn3.mid)=0.872915
.nodeset v(xdut.xshaper.xn3.xc3.1)=1.41655
.nodeset v(xdut.xshaper.xn3.xra.dt)=0
.nodeset v(xdut.xshaper.xn3.xrb.dt)=0
.nodeset v(xdut.xshaper.xn3.xtrim.high)=2.99983
.nodeset v(xdut.xshaper.xn3.xtrim.mid)=2.99992
.nodeset v(xdut.xshaper.xn3.xtrim.s0)=1.4336e-11
.nodeset v(xdut.xshaper.xn3.xtrim.s1)=1.43358e-11
.nodeset v(xdut.xshaper.xn3.xtrim.s2)=1.43359e-11
.nodeset v(xdut.xshaper.xn3.xtrim.s3)=1.43359e-11
.nodeset v(xdut.xshaper.xn3.xtrim.s4)=2.99983
.nodeset v(xdut.xshaper.xn3.xtrim.t0)=1.68685
.nodeset v(xdut.xshaper.xn3.xtrim.t1)=1.68338
.nodeset v(xdut.xshaper.xn3.xtrim.t2)=1.67642
.nodeset v(xdut.xshaper.xn3.xtrim.t3)=1.66251
.nodeset v(xdut.xshaper.xn3.xtrim.t4)=1.66203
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
.nodeset v(xdut.xshaper.xs1.nz)=0.753261
.nodeset v(xdut.xshaper.xs1.tail)=2.14885
.nodeset v(xdut.xshaper.xs1.x1)=0.761892
.nodeset v(xdut.xshaper.xs1.x2)=0.753261
.nodeset v(xdut.xshaper.xs1.xcc.1)=0.753261
.nodeset v(xdut.xshaper.xs1.xrz.dt)=0
.nodeset v(xdut.xshaper.xs2.nz)=0.742349
.nodeset v(xdut.xshaper.xs2.tail)=2.1487
.nodeset v(xdut.xshaper.xs2.x1)=0.761999
.nodeset v(xdut.xshaper.xs2.x2)=0.742349
.nodeset v(xdut.xshaper.xs2.xcc.1)=0.742349
.nodeset v(xdut.xshaper.xs2.xrz.dt)=0
.nodeset v(xdut.xshaper.xs3.nz)=0.772932
.nodeset v(xdut.xshaper.xs3.tail)=2.14913
.nodeset v(xdut.xshaper.xs3.x1)=0.761699
.nodeset v(xdut.xshaper.xs3.x2)=0.772932
.nodeset v(xdut.xshaper.xs3.xcc.1)=0.772932
.nodeset v(xdut.xshaper.xs3.xrz.dt)=0
* BUFFER AT SLOW_COLD
.nodeset v(xdut.xbuffer.xamp.d1)=0.868316
.nodeset v(xdut.xbuffer.xamp.d2)=0.876558
.nodeset v(xdut.xbuffer.xamp.tail)=1.21416
.nodeset v(xdut.xbuffer.xamp.xcc.1)=0.876558
.nodeset v(xdut.xbuffer.xamp.xrz.dt)=0
.nodeset v(xdut.xbuffer.xamp.zc)=0.876558
* BASELINE DAC AT SLOW_COLD
.nodeset v(xdut.xdac.base_0)=2.97359
.nodeset v(xdut.xdac.base_1)=2.94312
.nodeset v(xdut.xdac.base_2)=2.90607
.nodeset v(xdut.xdac.base_3)=2.85547
.nodeset v(xdut.xdac.bb0)=8.65439e-12
.nodeset v(xdut.xdac.bb1)=8.65439e-12
.nodeset v(xdut.xdac.bb2)=8.65427e-12
.nodeset v(xdut.xdac.bb3)=8.65434e-12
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
.nodeset v(xdut.xdac.bn4)=8.65444e-12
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
.nodeset v(xdut.xservo.a)=1.43224
.nodeset v(xdut.xservo.aref)=1.44765
.nodeset v(xdut.xservo.cl)=0.376292
.nodeset v(xdut.xservo.ct)=1.10172
.nodeset v(xdut.xservo.d)=0.702039
.nodeset v(xdut.xservo.da)=0.554804
.nodeset v(xdut.xservo.db)=0.556183
.nodeset v(xdut.xservo.f)=0.643483
.nodeset v(xdut.xservo.fr)=0.655739
.nodeset v(xdut.xservo.na)=0.799495
.nodeset v(xdut.xservo.nb)=0.800572
.nodeset v(xdut.xservo.np)=0.603972
.nodeset v(xdut.xservo.nr)=0.80006
.nodeset v(xdut.xservo.nt)=0.727984
.nodeset v(xdut.xservo.oa0)=0.0727968
.nodeset v(xdut.xservo.oa1)=0.0563595
.nodeset v(xdut.xservo.oa10)=0.0151264
.nodeset v(xdut.xservo.oa11)=0.0129589
.nodeset v(xdut.xservo.oa12)=0.010956
.nodeset v(xdut.xservo.oa13)=0.00909336
.nodeset v(xdut.xservo.oa14)=0.00735173
.nodeset v(xdut.xservo.oa15)=0.0057155
.nodeset v(xdut.xservo.oa16)=0.00417195
.nodeset v(xdut.xservo.oa17)=0.00271051
.nodeset v(xdut.xservo.oa18)=0.00132236
.nodeset v(xdut.xservo.oa2)=0.0466899
.nodeset v(xdut.xservo.oa3)=0.039793
.nodeset v(xdut.xservo.oa4)=0.0344161
.nodeset v(xdut.xservo.oa5)=0.0300009
.nodeset v(xdut.xservo.oa6)=0.0262496
.nodeset v(xdut.xservo.oa7)=0.0229844
.nodeset v(xdut.xservo.oa8)=0.0200906
.nodeset v(xdut.xservo.oa9)=0.0174899
.nodeset v(xdut.xservo.ob0)=0.0727306
.nodeset v(xdut.xservo.ob1)=0.0563694
.nodeset v(xdut.xservo.ob10)=0.0151592
.nodeset v(xdut.xservo.ob11)=0.0129884
.nodeset v(xdut.xservo.ob12)=0.010982
.nodeset v(xdut.xservo.ob13)=0.00911582
.nodeset v(xdut.xservo.ob14)=0.00737053
.nodeset v(xdut.xservo.ob15)=0.00573059
.nodeset v(xdut.xservo.ob16)=0.00418329
.nodeset v(xdut.xservo.ob17)=0.00271808
.nodeset v(xdut.xservo.ob18)=0.00132614
.nodeset v(xdut.xservo.ob2)=0.0467218
.nodeset v(xdut.xservo.ob3)=0.0398335
.nodeset v(xdut.xservo.ob4)=0.0344598
.nodeset v(xdut.xservo.ob5)=0.0300451
.nodeset v(xdut.xservo.ob6)=0.0262928
.nodeset v(xdut.xservo.ob7)=0.0230258
.nodeset v(xdut.xservo.ob8)=0.0201295
.nodeset v(xdut.xservo.ob9)=0.0175259
.nodeset v(xdut.xservo.pm)=2.39135
.nodeset v(xdut.xservo.pm0)=2.96671
.nodeset v(xdut.xservo.pm1)=2.98315
.nodeset v(xdut.xservo.pm2)=2.99294
.nodeset v(xdut.xservo.po0)=2.96668
.nodeset v(xdut.xservo.po1)=2.98314
.nodeset v(xdut.xservo.po2)=2.99294
.nodeset v(xdut.xservo.rd0)=1.37244
.nodeset v(xdut.xservo.rd1)=1.37094
.nodeset v(xdut.xservo.rd2)=1.36945
.nodeset v(xdut.xservo.rd3)=1.36795
.nodeset v(xdut.xservo.rd4)=1.36646
.nodeset v(xdut.xservo.rd5)=1.36498
.nodeset v(xdut.xservo.sa)=1.37394
.nodeset v(xdut.xservo.sb)=1.36349
.nodeset v(xdut.xservo.t)=0.362147
.nodeset v(xdut.xservo.ta)=1.03282
.nodeset v(xdut.xservo.tgate)=1.00008
.nodeset v(xdut.xservo.vi0)=2.94593
.nodeset v(xdut.xservo.vi1)=2.88407
.nodeset v(xdut.xservo.vi2)=2.80982
.nodeset v(xdut.xservo.vi3)=2.71091
.nodeset v(xdut.xservo.xcd.1)=0.702039
.nodeset v(xdut.xservo.xcint.1)=1.5006
.nodeset v(xdut.xservo.xcp.1)=0.643483
.nodeset v(xdut.xservo.xcpr.1)=0.655739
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
.nodeset v(xdut.xcore.x157.1)=1.18959
.nodeset v(xdut.xcore.x158.1)=1.77787
.nodeset v(xdut.xcore.x16.1)=1.18959
.nodeset v(xdut.xcore.x163.1)=1.18959
.nodeset v(xdut.xcore.x168.1)=0
.nodeset v(xdut.xcore.x19.1)=1.77787
.nodeset v(xdut.xcore.x194.1)=1.5
.nodeset v(xdut.xcore.x205.1)=1.38048
.nodeset v(xdut.xcore.x207.1)=2.00564
.nodeset v(xdut.xcore.x214.1)=1.18892
.nodeset v(xdut.xcore.x224.1)=1.18959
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
.nodeset v(xdut.xcore.x94.1)=1.18959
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
.nodeset v(xdut.xshaper.xn1.xc1.1)=1.18959
.nodeset v(xdut.xshaper.xn1.xr1.dt)=0
.nodeset v(xdut.xshaper.xn2.xc2.1)=1.18933
.nodeset v(xdut.xshaper.xn2.xra.dt)=0
.nodeset v(xdut.xshaper.xn2.xrb.dt)=0
.nodeset v(xdut.xshaper.xn2.xrf.dt)=0
.nodeset v(xdut.xshaper.xn3.mid)=0.72949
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
.nodeset v(xdut.xshaper.xn3.xtrim.t0)=1.41877
.nodeset v(xdut.xshaper.xn3.xtrim.t1)=1.41582
.nodeset v(xdut.xshaper.xn3.xtrim.t2)=1.40992
.nodeset v(xdut.xshaper.xn3.xtrim.t3)=1.39813
.nodeset v(xdut.xshaper.xn3.xtrim.t4)=1.39799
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
.nodeset v(xdut.xshaper.xs1.nz)=0.591097
.nodeset v(xdut.xshaper.xs1.tail)=1.72309
.nodeset v(xdut.xshaper.xs1.x1)=0.599036
.nodeset v(xdut.xshaper.xs1.x2)=0.591097
.nodeset v(xdut.xshaper.xs1.xcc.1)=0.591097
.nodeset v(xdut.xshaper.xs1.xrz.dt)=0
.nodeset v(xdut.xshaper.xs2.nz)=0.580642
.nodeset v(xdut.xshaper.xs2.tail)=1.72294
.nodeset v(xdut.xshaper.xs2.x1)=0.599143
.nodeset v(xdut.xshaper.xs2.x2)=0.580642
.nodeset v(xdut.xshaper.xs2.xcc.1)=0.580642
.nodeset v(xdut.xshaper.xs2.xrz.dt)=0
.nodeset v(xdut.xshaper.xs3.nz)=0.608773
.nodeset v(xdut.xshaper.xs3.tail)=1.72334
.nodeset v(xdut.xshaper.xs3.x1)=0.598855
.nodeset v(xdut.xshaper.xs3.x2)=0.608773
.nodeset v(xdut.xshaper.xs3.xcc.1)=0.608773
.nodeset v(xdut.xshaper.xs3.xrz.dt)=0
* BUFFER AT FAST_HOT
.nodeset v(xdut.xbuffer.xamp.d1)=0.73566
.nodeset v(xdut.xbuffer.xamp.d2)=0.745189
.nodeset v(xdut.xbuffer.xamp.tail)=0.982486
.nodeset v(xdut.xbuffer.xamp.xcc.1)=0.745189
.nodeset v(xdut.xbuffer.xamp.xrz.dt)=0
.nodeset v(xdut.xbuffer.xamp.zc)=0.745189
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
.nodeset v(xdut.xservo.a)=2.3412
.nodeset v(xdut.xservo.aref)=2.29829
.nodeset v(xdut.xservo.cl)=0.222407
.nodeset v(xdut.xservo.ct)=1.79726
.nodeset v(xdut.xservo.d)=1.59715
.nodeset v(xdut.xservo.da)=0.375155
.nodeset v(xdut.xservo.db)=0.36954
.nodeset v(xdut.xservo.f)=1.52616
.nodeset v(xdut.xservo.fr)=1.49053
.nodeset v(xdut.xservo.na)=0.653452
.nodeset v(xdut.xservo.nb)=0.645564
.nodeset v(xdut.xservo.np)=0.42929
.nodeset v(xdut.xservo.nr)=0.649567
.nodeset v(xdut.xservo.nt)=0.569708
.nodeset v(xdut.xservo.oa0)=0.0906258
.nodeset v(xdut.xservo.oa1)=0.0700172
.nodeset v(xdut.xservo.oa10)=0.0186245
.nodeset v(xdut.xservo.oa11)=0.015945
.nodeset v(xdut.xservo.oa12)=0.013472
.nodeset v(xdut.xservo.oa13)=0.0111748
.nodeset v(xdut.xservo.oa14)=0.00902919
.nodeset v(xdut.xservo.oa15)=0.00701565
.nodeset v(xdut.xservo.oa16)=0.00511818
.nodeset v(xdut.xservo.oa17)=0.00332353
.nodeset v(xdut.xservo.oa18)=0.0016206
.nodeset v(xdut.xservo.oa2)=0.057915
.nodeset v(xdut.xservo.oa3)=0.0492969
.nodeset v(xdut.xservo.oa4)=0.0425882
.nodeset v(xdut.xservo.oa5)=0.0370874
.nodeset v(xdut.xservo.oa6)=0.0324203
.nodeset v(xdut.xservo.oa7)=0.0283634
.nodeset v(xdut.xservo.oa8)=0.0247727
.nodeset v(xdut.xservo.oa9)=0.0215498
.nodeset v(xdut.xservo.ob0)=0.0901979
.nodeset v(xdut.xservo.ob1)=0.0696957
.nodeset v(xdut.xservo.ob10)=0.0185029
.nodeset v(xdut.xservo.ob11)=0.015838
.nodeset v(xdut.xservo.ob12)=0.0133791
.nodeset v(xdut.xservo.ob13)=0.0110958
.nodeset v(xdut.xservo.ob14)=0.00896384
.nodeset v(xdut.xservo.ob15)=0.00696374
.nodeset v(xdut.xservo.ob16)=0.0050795
.nodeset v(xdut.xservo.ob17)=0.0032979
.nodeset v(xdut.xservo.ob18)=0.00160786
.nodeset v(xdut.xservo.ob2)=0.0576388
.nodeset v(xdut.xservo.ob3)=0.0490504
.nodeset v(xdut.xservo.ob4)=0.042365
.nodeset v(xdut.xservo.ob5)=0.0368843
.nodeset v(xdut.xservo.ob6)=0.0322353
.nodeset v(xdut.xservo.ob7)=0.0281954
.nodeset v(xdut.xservo.ob8)=0.0246208
.nodeset v(xdut.xservo.ob9)=0.0214133
.nodeset v(xdut.xservo.pm)=3.21035
.nodeset v(xdut.xservo.pm0)=3.55824
.nodeset v(xdut.xservo.pm1)=3.57886
.nodeset v(xdut.xservo.pm2)=3.59115
.nodeset v(xdut.xservo.po0)=3.55818
.nodeset v(xdut.xservo.po1)=3.57884
.nodeset v(xdut.xservo.po2)=3.59114
.nodeset v(xdut.xservo.rd0)=2.01876
.nodeset v(xdut.xservo.rd1)=2.02282
.nodeset v(xdut.xservo.rd2)=2.02689
.nodeset v(xdut.xservo.rd3)=2.03096
.nodeset v(xdut.xservo.rd4)=2.03503
.nodeset v(xdut.xservo.rd5)=2.03911
.nodeset v(xdut.xservo.sa)=2.01469
.nodeset v(xdut.xservo.sb)=2.04319
.nodeset v(xdut.xservo.t)=1.25172
.nodeset v(xdut.xservo.ta)=0.775399
.nodeset v(xdut.xservo.tgate)=1.92298
.nodeset v(xdut.xservo.vi0)=3.53951
.nodeset v(xdut.xservo.vi1)=3.47025
.nodeset v(xdut.xservo.vi2)=3.38702
.nodeset v(xdut.xservo.vi3)=3.27591
.nodeset v(xdut.xservo.xcd.1)=1.59715
.nodeset v(xdut.xservo.xcint.1)=2.1999
.nodeset v(xdut.xservo.xcp.1)=1.52616
.nodeset v(xdut.xservo.xcpr.1)=1.49053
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
.nodeset v(xdut.xshaper.xn3.mid)=0.801163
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
.nodeset v(xdut.xshaper.xn3.xtrim.t0)=1.55134
.nodeset v(xdut.xshaper.xn3.xtrim.t1)=1.54813
.nodeset v(xdut.xshaper.xn3.xtrim.t2)=1.54172
.nodeset v(xdut.xshaper.xn3.xtrim.t3)=1.52889
.nodeset v(xdut.xshaper.xn3.xtrim.t4)=1.52871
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
.nodeset v(xdut.xshaper.xs1.nz)=0.678216
.nodeset v(xdut.xshaper.xs1.tail)=1.9454
.nodeset v(xdut.xshaper.xs1.x1)=0.686396
.nodeset v(xdut.xshaper.xs1.x2)=0.678216
.nodeset v(xdut.xshaper.xs1.xcc.1)=0.678216
.nodeset v(xdut.xshaper.xs1.xrz.dt)=0
.nodeset v(xdut.xshaper.xs2.nz)=0.667653
.nodeset v(xdut.xshaper.xs2.tail)=1.94525
.nodeset v(xdut.xshaper.xs2.x1)=0.686501
.nodeset v(xdut.xshaper.xs2.x2)=0.667653
.nodeset v(xdut.xshaper.xs2.xcc.1)=0.667653
.nodeset v(xdut.xshaper.xs2.xrz.dt)=0
.nodeset v(xdut.xshaper.xs3.nz)=0.696716
.nodeset v(xdut.xshaper.xs3.tail)=1.94566
.nodeset v(xdut.xshaper.xs3.x1)=0.686212
.nodeset v(xdut.xshaper.xs3.x2)=0.696716
.nodeset v(xdut.xshaper.xs3.xcc.1)=0.696716
.nodeset v(xdut.xshaper.xs3.xrz.dt)=0
* BUFFER AT TT
.nodeset v(xdut.xbuffer.xamp.d1)=0.807369
.nodeset v(xdut.xbuffer.xamp.d2)=0.815898
.nodeset v(xdut.xbuffer.xamp.tail)=1.10694
.nodeset v(xdut.xbuffer.xamp.xcc.1)=0.815898
.nodeset v(xdut.xbuffer.xamp.xrz.dt)=0
.nodeset v(xdut.xbuffer.xamp.zc)=0.815898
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
.nodeset v(xdut.xservo.a)=1.87662
.nodeset v(xdut.xservo.aref)=1.87285
.nodeset v(xdut.xservo.cl)=0.315801
.nodeset v(xdut.xservo.ct)=1.44528
.nodeset v(xdut.xservo.d)=1.12672
.nodeset v(xdut.xservo.da)=0.477269
.nodeset v(xdut.xservo.db)=0.476868
.nodeset v(xdut.xservo.f)=1.06342
.nodeset v(xdut.xservo.fr)=1.06034
.nodeset v(xdut.xservo.na)=0.733046
.nodeset v(xdut.xservo.nb)=0.73181
.nodeset v(xdut.xservo.np)=0.528559
.nodeset v(xdut.xservo.nr)=0.732447
.nodeset v(xdut.xservo.nt)=0.658016
.nodeset v(xdut.xservo.oa0)=0.0796299
.nodeset v(xdut.xservo.oa1)=0.0615796
.nodeset v(xdut.xservo.oa10)=0.0164505
.nodeset v(xdut.xservo.oa11)=0.0140884
.nodeset v(xdut.xservo.oa12)=0.011907
.nodeset v(xdut.xservo.oa13)=0.0098796
.nodeset v(xdut.xservo.oa14)=0.00798498
.nodeset v(xdut.xservo.oa15)=0.00620603
.nodeset v(xdut.xservo.oa16)=0.00452874
.nodeset v(xdut.xservo.oa17)=0.00294153
.nodeset v(xdut.xservo.oa18)=0.00143469
.nodeset v(xdut.xservo.oa2)=0.0509726
.nodeset v(xdut.xservo.oa3)=0.0434139
.nodeset v(xdut.xservo.oa4)=0.0375258
.nodeset v(xdut.xservo.oa5)=0.0326946
.nodeset v(xdut.xservo.oa6)=0.0285929
.nodeset v(xdut.xservo.oa7)=0.0250252
.nodeset v(xdut.xservo.oa8)=0.0218655
.nodeset v(xdut.xservo.oa9)=0.0190277
.nodeset v(xdut.xservo.ob0)=0.0794452
.nodeset v(xdut.xservo.ob1)=0.0614812
.nodeset v(xdut.xservo.ob10)=0.0164332
.nodeset v(xdut.xservo.ob11)=0.0140735
.nodeset v(xdut.xservo.ob12)=0.0118944
.nodeset v(xdut.xservo.ob13)=0.00986917
.nodeset v(xdut.xservo.ob14)=0.00797652
.nodeset v(xdut.xservo.ob15)=0.00619942
.nodeset v(xdut.xservo.ob16)=0.00452389
.nodeset v(xdut.xservo.ob17)=0.00293836
.nodeset v(xdut.xservo.ob18)=0.00143313
.nodeset v(xdut.xservo.ob2)=0.0509039
.nodeset v(xdut.xservo.ob3)=0.0433607
.nodeset v(xdut.xservo.ob4)=0.0374825
.nodeset v(xdut.xservo.ob5)=0.0326582
.nodeset v(xdut.xservo.ob6)=0.0285619
.nodeset v(xdut.xservo.ob7)=0.0249985
.nodeset v(xdut.xservo.ob8)=0.0218424
.nodeset v(xdut.xservo.ob9)=0.0190077
.nodeset v(xdut.xservo.pm)=2.78582
.nodeset v(xdut.xservo.pm0)=3.26343
.nodeset v(xdut.xservo.pm1)=3.28149
.nodeset v(xdut.xservo.pm2)=3.29225
.nodeset v(xdut.xservo.po0)=3.26339
.nodeset v(xdut.xservo.po1)=3.28147
.nodeset v(xdut.xservo.po2)=3.29224
.nodeset v(xdut.xservo.rd0)=1.69336
.nodeset v(xdut.xservo.rd1)=1.69372
.nodeset v(xdut.xservo.rd2)=1.69408
.nodeset v(xdut.xservo.rd3)=1.69445
.nodeset v(xdut.xservo.rd4)=1.69481
.nodeset v(xdut.xservo.rd5)=1.69519
.nodeset v(xdut.xservo.sa)=1.693
.nodeset v(xdut.xservo.sb)=1.69556
.nodeset v(xdut.xservo.t)=0.790885
.nodeset v(xdut.xservo.ta)=0.916715
.nodeset v(xdut.xservo.tgate)=1.46137
.nodeset v(xdut.xservo.vi0)=3.24366
.nodeset v(xdut.xservo.vi1)=3.17919
.nodeset v(xdut.xservo.vi2)=3.10176
.nodeset v(xdut.xservo.vi3)=2.99851
.nodeset v(xdut.xservo.xcd.1)=1.12672
.nodeset v(xdut.xservo.xcint.1)=1.85366
.nodeset v(xdut.xservo.xcp.1)=1.06342
.nodeset v(xdut.xservo.xcpr.1)=1.06034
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
.endif
