* operating point of the channel at tt, 115 C, 1.80 V, TRIM 16, TRIP 15, without its logic and selected nodes, typed out by scripts/nodeset.py
.nodeset v(xch.clr)=0.0000
.nodeset v(xch.ib_comp)=0.4108
.nodeset v(xch.ib_gain)=0.5504
.nodeset v(xch.ib_test)=1.8000
.nodeset v(xch.ready)=1.8000
.nodeset v(xch.vamp)=0.4819
.nodeset v(xch.vtemp)=0.7790
.nodeset v(xch.xcomp.extra)=0.8677
.nodeset v(xch.xcomp.left)=0.8494
.nodeset v(xch.xcomp.pbias)=1.3909
.nodeset v(xch.xcomp.right)=0.3814
.nodeset v(xch.xcomp.second)=0.0025
.nodeset v(xch.xcomp.secondb)=1.8000
.nodeset v(xch.xcomp.stack)=1.7999
.nodeset v(xch.xcomp.tail)=0.8677
.nodeset v(xch.xcomp.trip)=0.0000
.nodeset v(xch.xcomp.tripb)=1.8000
.nodeset v(xch.xcore.d1)=0.5256
.nodeset v(xch.xcore.d2)=0.5304
.nodeset v(xch.xcore.f1)=0.7790
.nodeset v(xch.xcore.f2)=0.7790
.nodeset v(xch.xcore.f3)=0.7790
.nodeset v(xch.xcore.g)=0.7790
.nodeset v(xch.xcore.m1b)=0.1197
.nodeset v(xch.xcore.m1c)=0.0507
.nodeset v(xch.xcore.m2b)=0.2143
.nodeset v(xch.xcore.m2c)=0.1459
.nodeset v(xch.xcore.m2d)=0.0954
.nodeset v(xch.xcore.m2e)=0.0535
.nodeset v(xch.xcore.m2f)=0.0170
.nodeset v(xch.xcore.nb)=0.4835
.nodeset v(xch.xcore.pg)=1.3739
.nodeset v(xch.xcore.pu1)=1.7881
.nodeset v(xch.xcore.pu2)=1.7754
.nodeset v(xch.xcore.pu3)=1.7616
.nodeset v(xch.xcore.pu4)=1.7465
.nodeset v(xch.xcore.pu5)=1.7296
.nodeset v(xch.xcore.pu6)=1.7103
.nodeset v(xch.xcore.pu7)=1.6875
.nodeset v(xch.xcore.pu8)=1.6586
.nodeset v(xch.xcore.pu9)=1.6170
.nodeset v(xch.xcore.rdyb)=0.0000
.nodeset v(xch.xcore.rdycap)=1.8000
.nodeset v(xch.xcore.sc)=1.5379
.nodeset v(xch.xcore.sense)=0.0008
.nodeset v(xch.xcore.sg)=1.5397
.nodeset v(xch.xcore.sn)=1.5920
.nodeset v(xch.xcore.sp1)=1.5923
.nodeset v(xch.xcore.sp2)=1.5970
.nodeset v(xch.xcore.st)=1.8000
.nodeset v(xch.xcore.vcn)=1.0328
.nodeset v(xch.xcore.vcp)=1.1883
.nodeset v(xch.xcore.xrf1.rb)=0.7790
.nodeset v(xch.xcore.xrf2.rb)=0.7790
.nodeset v(xch.xcore.xrf3.rb)=0.7790
.nodeset v(xch.xcore.xrf4.rb)=0.7790
.nodeset v(xch.xgain.fb)=0.7791
.nodeset v(xch.xgain.ibamp)=0.5564
.nodeset v(xch.xgain.ibbuf)=0.5564
.nodeset v(xch.xgain.pbias)=1.3303
.nodeset v(xch.xgain.rf1)=0.5066
.nodeset v(xch.xgain.rf2)=0.5314
.nodeset v(xch.xgain.rf3)=0.5562
.nodeset v(xch.xgain.rf4)=0.5809
.nodeset v(xch.xgain.rf5)=0.6057
.nodeset v(xch.xgain.rf6)=0.6305
.nodeset v(xch.xgain.rf7)=0.6553
.nodeset v(xch.xgain.rf8)=0.6800
.nodeset v(xch.xgain.rf9)=0.7048
.nodeset v(xch.xgain.rf10)=0.7296
.nodeset v(xch.xgain.rf11)=0.7543
.nodeset v(xch.xgain.rg1)=0.8039
.nodeset v(xch.xgain.rg2)=0.8287
.nodeset v(xch.xgain.tap)=0.8535
.nodeset v(xch.xgain.vofs)=0.8534
.nodeset v(xch.xgain.xamp.cz)=1.2598
.nodeset v(xch.xgain.xamp.m)=1.2485
.nodeset v(xch.xgain.xamp.nbias)=0.5548
.nodeset v(xch.xgain.xamp.tail)=0.3585
.nodeset v(xch.xgain.xamp.x)=1.2598
.nodeset v(xch.xgain.xamp.xrz.rb)=1.2598
.nodeset v(xch.xgain.xbuf.cz)=1.2374
.nodeset v(xch.xgain.xbuf.m)=1.2479
.nodeset v(xch.xgain.xbuf.nbias)=0.5548
.nodeset v(xch.xgain.xbuf.tail)=0.4210
.nodeset v(xch.xgain.xbuf.x)=1.2374
.nodeset v(xch.xgain.xbuf.xrz.rb)=1.2374
.nodeset v(xch.xgain.xdiv.bottom1)=0.7947
.nodeset v(xch.xgain.xdiv.bottom2)=0.7450
.nodeset v(xch.xgain.xdiv.bottom3)=0.6954
.nodeset v(xch.xgain.xdiv.bottom4)=0.6457
.nodeset v(xch.xgain.xdiv.bottom5)=0.5960
.nodeset v(xch.xgain.xdiv.bottom6)=0.5464
.nodeset v(xch.xgain.xdiv.bottom7)=0.4967
.nodeset v(xch.xgain.xdiv.bottom8)=0.4470
.nodeset v(xch.xgain.xdiv.bottom9)=0.3974
.nodeset v(xch.xgain.xdiv.bottom10)=0.3477
.nodeset v(xch.xgain.xdiv.bottom11)=0.2980
.nodeset v(xch.xgain.xdiv.bottom12)=0.2483
.nodeset v(xch.xgain.xdiv.bottom13)=0.1987
.nodeset v(xch.xgain.xdiv.bottom14)=0.1490
.nodeset v(xch.xgain.xdiv.bottom15)=0.0993
.nodeset v(xch.xgain.xdiv.bottom16)=0.0497
.nodeset v(xch.xgain.xdiv.tap0)=0.8633
.nodeset v(xch.xgain.xdiv.tap1)=0.8626
.nodeset v(xch.xgain.xdiv.tap2)=0.8620
.nodeset v(xch.xgain.xdiv.tap3)=0.8614
.nodeset v(xch.xgain.xdiv.tap4)=0.8608
.nodeset v(xch.xgain.xdiv.tap5)=0.8602
.nodeset v(xch.xgain.xdiv.tap6)=0.8596
.nodeset v(xch.xgain.xdiv.tap7)=0.8590
.nodeset v(xch.xgain.xdiv.tap8)=0.8584
.nodeset v(xch.xgain.xdiv.tap9)=0.8578
.nodeset v(xch.xgain.xdiv.tap10)=0.8572
.nodeset v(xch.xgain.xdiv.tap11)=0.8566
.nodeset v(xch.xgain.xdiv.tap12)=0.8559
.nodeset v(xch.xgain.xdiv.tap13)=0.8553
.nodeset v(xch.xgain.xdiv.tap14)=0.8547
.nodeset v(xch.xgain.xdiv.tap15)=0.8541
.nodeset v(xch.xgain.xdiv.tap16)=0.8535
.nodeset v(xch.xgain.xdiv.tap17)=0.8529
.nodeset v(xch.xgain.xdiv.tap18)=0.8523
.nodeset v(xch.xgain.xdiv.tap19)=0.8517
.nodeset v(xch.xgain.xdiv.tap20)=0.8511
.nodeset v(xch.xgain.xdiv.tap21)=0.8505
.nodeset v(xch.xgain.xdiv.tap22)=0.8499
.nodeset v(xch.xgain.xdiv.tap23)=0.8493
.nodeset v(xch.xgain.xdiv.tap24)=0.8486
.nodeset v(xch.xgain.xdiv.tap25)=0.8480
.nodeset v(xch.xgain.xdiv.tap26)=0.8474
.nodeset v(xch.xgain.xdiv.tap27)=0.8468
.nodeset v(xch.xgain.xdiv.tap28)=0.8462
.nodeset v(xch.xgain.xdiv.tap29)=0.8456
.nodeset v(xch.xgain.xdiv.tap30)=0.8450
.nodeset v(xch.xgain.xdiv.tap31)=0.8444
.nodeset v(xch.xgain.xdiv.top1)=1.1514
.nodeset v(xch.xgain.xdiv.top2)=1.1034
.nodeset v(xch.xgain.xdiv.top3)=1.0554
.nodeset v(xch.xgain.xdiv.top4)=1.0073
.nodeset v(xch.xgain.xdiv.top5)=0.9593
.nodeset v(xch.xgain.xdiv.top6)=0.9113
.nodeset v(xch.xgain.xdiv.xrbottom0.rb)=0.8437
.nodeset v(xch.xgain.xdiv.xrbottom1.rb)=0.7940
.nodeset v(xch.xgain.xdiv.xrbottom2.rb)=0.7444
.nodeset v(xch.xgain.xdiv.xrbottom3.rb)=0.6947
.nodeset v(xch.xgain.xdiv.xrbottom4.rb)=0.6450
.nodeset v(xch.xgain.xdiv.xrbottom5.rb)=0.5954
.nodeset v(xch.xgain.xdiv.xrbottom6.rb)=0.5457
.nodeset v(xch.xgain.xdiv.xrbottom7.rb)=0.4960
.nodeset v(xch.xgain.xdiv.xrbottom8.rb)=0.4463
.nodeset v(xch.xgain.xdiv.xrbottom9.rb)=0.3967
.nodeset v(xch.xgain.xdiv.xrbottom10.rb)=0.3470
.nodeset v(xch.xgain.xdiv.xrbottom11.rb)=0.2973
.nodeset v(xch.xgain.xdiv.xrbottom12.rb)=0.2477
.nodeset v(xch.xgain.xdiv.xrbottom13.rb)=0.1980
.nodeset v(xch.xgain.xdiv.xrbottom14.rb)=0.1483
.nodeset v(xch.xgain.xdiv.xrbottom15.rb)=0.0987
.nodeset v(xch.xgain.xdiv.xrbottom16.rb)=0.0490
.nodeset v(xch.xgain.xdiv.xrstep0.rb)=0.8630
.nodeset v(xch.xgain.xdiv.xrstep1.rb)=0.8624
.nodeset v(xch.xgain.xdiv.xrstep2.rb)=0.8618
.nodeset v(xch.xgain.xdiv.xrstep3.rb)=0.8612
.nodeset v(xch.xgain.xdiv.xrstep4.rb)=0.8606
.nodeset v(xch.xgain.xdiv.xrstep5.rb)=0.8600
.nodeset v(xch.xgain.xdiv.xrstep6.rb)=0.8594
.nodeset v(xch.xgain.xdiv.xrstep7.rb)=0.8588
.nodeset v(xch.xgain.xdiv.xrstep8.rb)=0.8582
.nodeset v(xch.xgain.xdiv.xrstep9.rb)=0.8576
.nodeset v(xch.xgain.xdiv.xrstep10.rb)=0.8570
.nodeset v(xch.xgain.xdiv.xrstep11.rb)=0.8563
.nodeset v(xch.xgain.xdiv.xrstep12.rb)=0.8557
.nodeset v(xch.xgain.xdiv.xrstep13.rb)=0.8551
.nodeset v(xch.xgain.xdiv.xrstep14.rb)=0.8545
.nodeset v(xch.xgain.xdiv.xrstep15.rb)=0.8539
.nodeset v(xch.xgain.xdiv.xrstep16.rb)=0.8533
.nodeset v(xch.xgain.xdiv.xrstep17.rb)=0.8527
.nodeset v(xch.xgain.xdiv.xrstep18.rb)=0.8521
.nodeset v(xch.xgain.xdiv.xrstep19.rb)=0.8515
.nodeset v(xch.xgain.xdiv.xrstep20.rb)=0.8509
.nodeset v(xch.xgain.xdiv.xrstep21.rb)=0.8503
.nodeset v(xch.xgain.xdiv.xrstep22.rb)=0.8497
.nodeset v(xch.xgain.xdiv.xrstep23.rb)=0.8490
.nodeset v(xch.xgain.xdiv.xrstep24.rb)=0.8484
.nodeset v(xch.xgain.xdiv.xrstep25.rb)=0.8478
.nodeset v(xch.xgain.xdiv.xrstep26.rb)=0.8472
.nodeset v(xch.xgain.xdiv.xrstep27.rb)=0.8466
.nodeset v(xch.xgain.xdiv.xrstep28.rb)=0.8460
.nodeset v(xch.xgain.xdiv.xrstep29.rb)=0.8454
.nodeset v(xch.xgain.xdiv.xrstep30.rb)=0.8448
.nodeset v(xch.xgain.xdiv.xrtop0.rb)=1.1987
.nodeset v(xch.xgain.xdiv.xrtop1.rb)=1.1507
.nodeset v(xch.xgain.xdiv.xrtop2.rb)=1.1027
.nodeset v(xch.xgain.xdiv.xrtop3.rb)=1.0547
.nodeset v(xch.xgain.xdiv.xrtop4.rb)=1.0066
.nodeset v(xch.xgain.xdiv.xrtop5.rb)=0.9586
.nodeset v(xch.xgain.xdiv.xrtop6.rb)=0.9106
.nodeset v(xch.xgain.xrf1.rb)=0.4820
.nodeset v(xch.xgain.xrf2.rb)=0.5067
.nodeset v(xch.xgain.xrf3.rb)=0.5315
.nodeset v(xch.xgain.xrf4.rb)=0.5563
.nodeset v(xch.xgain.xrf5.rb)=0.5811
.nodeset v(xch.xgain.xrf6.rb)=0.6058
.nodeset v(xch.xgain.xrf7.rb)=0.6306
.nodeset v(xch.xgain.xrf8.rb)=0.6554
.nodeset v(xch.xgain.xrf9.rb)=0.6801
.nodeset v(xch.xgain.xrf10.rb)=0.7049
.nodeset v(xch.xgain.xrf11.rb)=0.7297
.nodeset v(xch.xgain.xrf12.rb)=0.7545
.nodeset v(xch.xgain.xrg1.rb)=0.7792
.nodeset v(xch.xgain.xrg2.rb)=0.8040
.nodeset v(xch.xgain.xrg3.rb)=0.8288
.nodeset v(xch.xtestbuf.xamp.bl)=0.1477
.nodeset v(xch.xtestbuf.xamp.br)=0.1730
.nodeset v(xch.xtestbuf.xamp.cz)=1.8000
.nodeset v(xch.xtestbuf.xamp.fl)=1.7545
.nodeset v(xch.xtestbuf.xamp.fr)=1.7867
.nodeset v(xch.xtestbuf.xamp.hs)=1.6362
.nodeset v(xch.xtestbuf.xamp.m)=0.1759
.nodeset v(xch.xtestbuf.xamp.nb)=0.0000
.nodeset v(xch.xtestbuf.xamp.nc)=0.3335
.nodeset v(xch.xtestbuf.xamp.pb)=1.8000
.nodeset v(xch.xtestbuf.xamp.pc)=1.7829
.nodeset v(xch.xtestbuf.xamp.tail)=0.0906
.nodeset v(xch.xtestbuf.xamp.x)=1.8000
.nodeset v(xch.xtestbuf.xamp.xrz.rb)=1.8000
.nodeset v(xch.xtripdac.bottom1)=0.3773
.nodeset v(xch.xtripdac.bottom2)=0.3643
.nodeset v(xch.xtripdac.bottom3)=0.3513
.nodeset v(xch.xtripdac.bottom4)=0.3383
.nodeset v(xch.xtripdac.bottom5)=0.3253
.nodeset v(xch.xtripdac.bottom6)=0.3123
.nodeset v(xch.xtripdac.bottom7)=0.2993
.nodeset v(xch.xtripdac.bottom8)=0.2863
.nodeset v(xch.xtripdac.bottom9)=0.2733
.nodeset v(xch.xtripdac.bottom10)=0.2602
.nodeset v(xch.xtripdac.bottom11)=0.2472
.nodeset v(xch.xtripdac.bottom12)=0.2342
.nodeset v(xch.xtripdac.bottom13)=0.2212
.nodeset v(xch.xtripdac.bottom14)=0.2082
.nodeset v(xch.xtripdac.bottom15)=0.1952
.nodeset v(xch.xtripdac.bottom16)=0.1822
.nodeset v(xch.xtripdac.bottom17)=0.1692
.nodeset v(xch.xtripdac.bottom18)=0.1561
.nodeset v(xch.xtripdac.bottom19)=0.1431
.nodeset v(xch.xtripdac.bottom20)=0.1301
.nodeset v(xch.xtripdac.bottom21)=0.1171
.nodeset v(xch.xtripdac.bottom22)=0.1041
.nodeset v(xch.xtripdac.bottom23)=0.0911
.nodeset v(xch.xtripdac.bottom24)=0.0781
.nodeset v(xch.xtripdac.bottom25)=0.0651
.nodeset v(xch.xtripdac.bottom26)=0.0520
.nodeset v(xch.xtripdac.bottom27)=0.0390
.nodeset v(xch.xtripdac.bottom28)=0.0260
.nodeset v(xch.xtripdac.bottom29)=0.0130
.nodeset v(xch.xtripdac.tap0)=0.5862
.nodeset v(xch.xtripdac.tap1)=0.5715
.nodeset v(xch.xtripdac.tap2)=0.5570
.nodeset v(xch.xtripdac.tap3)=0.5428
.nodeset v(xch.xtripdac.tap4)=0.5288
.nodeset v(xch.xtripdac.tap5)=0.5150
.nodeset v(xch.xtripdac.tap6)=0.5015
.nodeset v(xch.xtripdac.tap7)=0.4882
.nodeset v(xch.xtripdac.tap8)=0.4751
.nodeset v(xch.xtripdac.tap9)=0.4623
.nodeset v(xch.xtripdac.tap10)=0.4497
.nodeset v(xch.xtripdac.tap11)=0.4373
.nodeset v(xch.xtripdac.tap12)=0.4252
.nodeset v(xch.xtripdac.tap13)=0.4133
.nodeset v(xch.xtripdac.tap14)=0.4017
.nodeset v(xch.xtripdac.tap15)=0.3904
.nodeset v(xch.xtripdac.top1)=1.1864
.nodeset v(xch.xtripdac.top2)=1.1733
.nodeset v(xch.xtripdac.top3)=1.1603
.nodeset v(xch.xtripdac.top4)=1.1472
.nodeset v(xch.xtripdac.top5)=1.1342
.nodeset v(xch.xtripdac.top6)=1.1211
.nodeset v(xch.xtripdac.top7)=1.1081
.nodeset v(xch.xtripdac.top8)=1.0950
.nodeset v(xch.xtripdac.top9)=1.0820
.nodeset v(xch.xtripdac.top10)=1.0690
.nodeset v(xch.xtripdac.top11)=1.0559
.nodeset v(xch.xtripdac.top12)=1.0429
.nodeset v(xch.xtripdac.top13)=1.0298
.nodeset v(xch.xtripdac.top14)=1.0168
.nodeset v(xch.xtripdac.top15)=1.0037
.nodeset v(xch.xtripdac.top16)=0.9907
.nodeset v(xch.xtripdac.top17)=0.9776
.nodeset v(xch.xtripdac.top18)=0.9646
.nodeset v(xch.xtripdac.top19)=0.9515
.nodeset v(xch.xtripdac.top20)=0.9385
.nodeset v(xch.xtripdac.top21)=0.9254
.nodeset v(xch.xtripdac.top22)=0.9124
.nodeset v(xch.xtripdac.top23)=0.8993
.nodeset v(xch.xtripdac.top24)=0.8863
.nodeset v(xch.xtripdac.top25)=0.8732
.nodeset v(xch.xtripdac.top26)=0.8602
.nodeset v(xch.xtripdac.top27)=0.8472
.nodeset v(xch.xtripdac.top28)=0.8341
.nodeset v(xch.xtripdac.top29)=0.8211
.nodeset v(xch.xtripdac.top30)=0.8080
.nodeset v(xch.xtripdac.top31)=0.7950
.nodeset v(xch.xtripdac.top32)=0.7819
.nodeset v(xch.xtripdac.top33)=0.7689
.nodeset v(xch.xtripdac.top34)=0.7558
.nodeset v(xch.xtripdac.top35)=0.7428
.nodeset v(xch.xtripdac.top36)=0.7297
.nodeset v(xch.xtripdac.top37)=0.7167
.nodeset v(xch.xtripdac.top38)=0.7036
.nodeset v(xch.xtripdac.top39)=0.6906
.nodeset v(xch.xtripdac.top40)=0.6775
.nodeset v(xch.xtripdac.top41)=0.6645
.nodeset v(xch.xtripdac.top42)=0.6514
.nodeset v(xch.xtripdac.top43)=0.6384
.nodeset v(xch.xtripdac.top44)=0.6253
.nodeset v(xch.xtripdac.top45)=0.6123
.nodeset v(xch.xtripdac.top46)=0.5993
.nodeset v(xch.xtripdac.xrbottom0.rb)=0.3893
.nodeset v(xch.xtripdac.xrbottom1.rb)=0.3763
.nodeset v(xch.xtripdac.xrbottom2.rb)=0.3633
.nodeset v(xch.xtripdac.xrbottom3.rb)=0.3503
.nodeset v(xch.xtripdac.xrbottom4.rb)=0.3373
.nodeset v(xch.xtripdac.xrbottom5.rb)=0.3242
.nodeset v(xch.xtripdac.xrbottom6.rb)=0.3112
.nodeset v(xch.xtripdac.xrbottom7.rb)=0.2982
.nodeset v(xch.xtripdac.xrbottom8.rb)=0.2852
.nodeset v(xch.xtripdac.xrbottom9.rb)=0.2722
.nodeset v(xch.xtripdac.xrbottom10.rb)=0.2592
.nodeset v(xch.xtripdac.xrbottom11.rb)=0.2462
.nodeset v(xch.xtripdac.xrbottom12.rb)=0.2332
.nodeset v(xch.xtripdac.xrbottom13.rb)=0.2201
.nodeset v(xch.xtripdac.xrbottom14.rb)=0.2071
.nodeset v(xch.xtripdac.xrbottom15.rb)=0.1941
.nodeset v(xch.xtripdac.xrbottom16.rb)=0.1811
.nodeset v(xch.xtripdac.xrbottom17.rb)=0.1681
.nodeset v(xch.xtripdac.xrbottom18.rb)=0.1551
.nodeset v(xch.xtripdac.xrbottom19.rb)=0.1421
.nodeset v(xch.xtripdac.xrbottom20.rb)=0.1291
.nodeset v(xch.xtripdac.xrbottom21.rb)=0.1161
.nodeset v(xch.xtripdac.xrbottom22.rb)=0.1030
.nodeset v(xch.xtripdac.xrbottom23.rb)=0.0900
.nodeset v(xch.xtripdac.xrbottom24.rb)=0.0770
.nodeset v(xch.xtripdac.xrbottom25.rb)=0.0640
.nodeset v(xch.xtripdac.xrbottom26.rb)=0.0510
.nodeset v(xch.xtripdac.xrbottom27.rb)=0.0380
.nodeset v(xch.xtripdac.xrbottom28.rb)=0.0250
.nodeset v(xch.xtripdac.xrbottom29.rb)=0.0120
.nodeset v(xch.xtripdac.xrstep0.rb)=0.5851
.nodeset v(xch.xtripdac.xrstep1.rb)=0.5704
.nodeset v(xch.xtripdac.xrstep2.rb)=0.5560
.nodeset v(xch.xtripdac.xrstep3.rb)=0.5417
.nodeset v(xch.xtripdac.xrstep4.rb)=0.5277
.nodeset v(xch.xtripdac.xrstep5.rb)=0.5140
.nodeset v(xch.xtripdac.xrstep6.rb)=0.5005
.nodeset v(xch.xtripdac.xrstep7.rb)=0.4871
.nodeset v(xch.xtripdac.xrstep8.rb)=0.4741
.nodeset v(xch.xtripdac.xrstep9.rb)=0.4612
.nodeset v(xch.xtripdac.xrstep10.rb)=0.4486
.nodeset v(xch.xtripdac.xrstep11.rb)=0.4363
.nodeset v(xch.xtripdac.xrstep12.rb)=0.4241
.nodeset v(xch.xtripdac.xrstep13.rb)=0.4122
.nodeset v(xch.xtripdac.xrstep14.rb)=0.4006
.nodeset v(xch.xtripdac.xrtop0.rb)=1.1984
.nodeset v(xch.xtripdac.xrtop1.rb)=1.1853
.nodeset v(xch.xtripdac.xrtop2.rb)=1.1723
.nodeset v(xch.xtripdac.xrtop3.rb)=1.1592
.nodeset v(xch.xtripdac.xrtop4.rb)=1.1462
.nodeset v(xch.xtripdac.xrtop5.rb)=1.1331
.nodeset v(xch.xtripdac.xrtop6.rb)=1.1201
.nodeset v(xch.xtripdac.xrtop7.rb)=1.1070
.nodeset v(xch.xtripdac.xrtop8.rb)=1.0940
.nodeset v(xch.xtripdac.xrtop9.rb)=1.0809
.nodeset v(xch.xtripdac.xrtop10.rb)=1.0679
.nodeset v(xch.xtripdac.xrtop11.rb)=1.0549
.nodeset v(xch.xtripdac.xrtop12.rb)=1.0418
.nodeset v(xch.xtripdac.xrtop13.rb)=1.0288
.nodeset v(xch.xtripdac.xrtop14.rb)=1.0157
.nodeset v(xch.xtripdac.xrtop15.rb)=1.0027
.nodeset v(xch.xtripdac.xrtop16.rb)=0.9896
.nodeset v(xch.xtripdac.xrtop17.rb)=0.9766
.nodeset v(xch.xtripdac.xrtop18.rb)=0.9635
.nodeset v(xch.xtripdac.xrtop19.rb)=0.9505
.nodeset v(xch.xtripdac.xrtop20.rb)=0.9374
.nodeset v(xch.xtripdac.xrtop21.rb)=0.9244
.nodeset v(xch.xtripdac.xrtop22.rb)=0.9113
.nodeset v(xch.xtripdac.xrtop23.rb)=0.8983
.nodeset v(xch.xtripdac.xrtop24.rb)=0.8852
.nodeset v(xch.xtripdac.xrtop25.rb)=0.8722
.nodeset v(xch.xtripdac.xrtop26.rb)=0.8591
.nodeset v(xch.xtripdac.xrtop27.rb)=0.8461
.nodeset v(xch.xtripdac.xrtop28.rb)=0.8330
.nodeset v(xch.xtripdac.xrtop29.rb)=0.8200
.nodeset v(xch.xtripdac.xrtop30.rb)=0.8070
.nodeset v(xch.xtripdac.xrtop31.rb)=0.7939
.nodeset v(xch.xtripdac.xrtop32.rb)=0.7809
.nodeset v(xch.xtripdac.xrtop33.rb)=0.7678
.nodeset v(xch.xtripdac.xrtop34.rb)=0.7548
.nodeset v(xch.xtripdac.xrtop35.rb)=0.7417
.nodeset v(xch.xtripdac.xrtop36.rb)=0.7287
.nodeset v(xch.xtripdac.xrtop37.rb)=0.7156
.nodeset v(xch.xtripdac.xrtop38.rb)=0.7026
.nodeset v(xch.xtripdac.xrtop39.rb)=0.6895
.nodeset v(xch.xtripdac.xrtop40.rb)=0.6765
.nodeset v(xch.xtripdac.xrtop41.rb)=0.6634
.nodeset v(xch.xtripdac.xrtop42.rb)=0.6504
.nodeset v(xch.xtripdac.xrtop43.rb)=0.6373
.nodeset v(xch.xtripdac.xrtop44.rb)=0.6243
.nodeset v(xch.xtripdac.xrtop45.rb)=0.6112
.nodeset v(xch.xtripdac.xrtop46.rb)=0.5982
