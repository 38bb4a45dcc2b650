* operating point of the channel at tt, 115 C, 1.80 V, TRIM 16, TRIP 15, without its logic and selected nodes, typed out by scripts/nodeset.py
.nodeset v(xch.clr)=0.0000
.nodeset v(xch.ib_comp)=0.4111
.nodeset v(xch.ib_gain)=0.5507
.nodeset v(xch.ib_test)={vdd-0.0000}
.nodeset v(xch.ready)={vdd-0.0000}
.nodeset v(xch.vtemp)=0.7802
.nodeset v(xch.xcomp.second)=0.0025
.nodeset v(xch.xcomp.secondb)={vdd-0.0000}
.nodeset v(xch.xcomp.trip)=0.0000
.nodeset v(xch.xcomp.tripb)={vdd-0.0000}
.nodeset v(xch.xcore.d1)=0.5260
.nodeset v(xch.xcore.d2)=0.5308
.nodeset v(xch.xcore.f1)=0.7802
.nodeset v(xch.xcore.f2)=0.7802
.nodeset v(xch.xcore.f3)=0.7802
.nodeset v(xch.xcore.g)=0.7802
.nodeset v(xch.xcore.m1b)=0.1200
.nodeset v(xch.xcore.m1c)=0.0508
.nodeset v(xch.xcore.m2b)=0.2148
.nodeset v(xch.xcore.m2c)=0.1462
.nodeset v(xch.xcore.m2d)=0.0956
.nodeset v(xch.xcore.m2e)=0.0536
.nodeset v(xch.xcore.m2f)=0.0170
.nodeset v(xch.xcore.nb)=0.4840
.nodeset v(xch.xcore.pg)={vdd-0.4266}
.nodeset v(xch.xcore.pu1)={vdd-0.0118}
.nodeset v(xch.xcore.pu2)={vdd-0.0245}
.nodeset v(xch.xcore.pu3)={vdd-0.0383}
.nodeset v(xch.xcore.pu4)={vdd-0.0534}
.nodeset v(xch.xcore.pu5)={vdd-0.0702}
.nodeset v(xch.xcore.pu6)={vdd-0.0894}
.nodeset v(xch.xcore.pu7)={vdd-0.1122}
.nodeset v(xch.xcore.pu8)={vdd-0.1410}
.nodeset v(xch.xcore.pu9)={vdd-0.1825}
.nodeset v(xch.xcore.rdyb)=0.0000
.nodeset v(xch.xcore.rdycap)={vdd-0.0000}
.nodeset v(xch.xcore.sc)={vdd-0.2628}
.nodeset v(xch.xcore.sense)=0.0008
.nodeset v(xch.xcore.sg)={vdd-0.2610}
.nodeset v(xch.xcore.sn)={vdd-0.2087}
.nodeset v(xch.xcore.sp1)={vdd-0.2083}
.nodeset v(xch.xcore.sp2)={vdd-0.2037}
.nodeset v(xch.xcore.st)={vdd-0.0000}
.nodeset v(xch.xcore.vcn)={vdd-0.7664}
.nodeset v(xch.xcore.vcp)={vdd-0.6129}
.nodeset v(xch.xcore.xrf1.rb)=0.7802
.nodeset v(xch.xcore.xrf2.rb)=0.7802
.nodeset v(xch.xcore.xrf3.rb)=0.7802
.nodeset v(xch.xcore.xrf4.rb)=0.7802
.nodeset v(xch.xgain.fb)=0.7802
.nodeset v(xch.xgain.ibamp)=0.5567
.nodeset v(xch.xgain.ibbuf)=0.5567
.nodeset v(xch.xgain.pbias)={vdd-0.4703}
.nodeset v(xch.xgain.rf1)=0.5068
.nodeset v(xch.xgain.rf2)=0.5317
.nodeset v(xch.xgain.rf3)=0.5565
.nodeset v(xch.xgain.rf4)=0.5814
.nodeset v(xch.xgain.rf5)=0.6062
.nodeset v(xch.xgain.rf6)=0.6311
.nodeset v(xch.xgain.rf7)=0.6560
.nodeset v(xch.xgain.rf8)=0.6808
.nodeset v(xch.xgain.rf9)=0.7057
.nodeset v(xch.xgain.rf10)=0.7305
.nodeset v(xch.xgain.rf11)=0.7554
.nodeset v(xch.xgain.rg1)=0.8051
.nodeset v(xch.xgain.rg2)=0.8300
.nodeset v(xch.xgain.tap)=0.8549
.nodeset v(xch.xgain.vofs)=0.8548
.nodeset v(xch.xgain.xamp.cz)={vdd-0.5409}
.nodeset v(xch.xgain.xamp.m)={vdd-0.5522}
.nodeset v(xch.xgain.xamp.nbias)=0.5552
.nodeset v(xch.xgain.xamp.tail)=0.3592
.nodeset v(xch.xgain.xamp.x)={vdd-0.5409}
.nodeset v(xch.xgain.xamp.xrz.rb)={vdd-0.5409}
.nodeset v(xch.xgain.xbuf.cz)={vdd-0.5634}
.nodeset v(xch.xgain.xbuf.m)={vdd-0.5529}
.nodeset v(xch.xgain.xbuf.nbias)=0.5552
.nodeset v(xch.xgain.xbuf.tail)=0.4219
.nodeset v(xch.xgain.xbuf.x)={vdd-0.5634}
.nodeset v(xch.xgain.xbuf.xrz.rb)={vdd-0.5634}
.nodeset v(xch.xgain.xdiv.bottom1)=0.7960
.nodeset v(xch.xgain.xdiv.bottom2)=0.7463
.nodeset v(xch.xgain.xdiv.bottom3)=0.6965
.nodeset v(xch.xgain.xdiv.bottom4)=0.6468
.nodeset v(xch.xgain.xdiv.bottom5)=0.5970
.nodeset v(xch.xgain.xdiv.bottom6)=0.5473
.nodeset v(xch.xgain.xdiv.bottom7)=0.4975
.nodeset v(xch.xgain.xdiv.bottom8)=0.4478
.nodeset v(xch.xgain.xdiv.bottom9)=0.3980
.nodeset v(xch.xgain.xdiv.bottom10)=0.3483
.nodeset v(xch.xgain.xdiv.bottom11)=0.2985
.nodeset v(xch.xgain.xdiv.bottom12)=0.2488
.nodeset v(xch.xgain.xdiv.bottom13)=0.1990
.nodeset v(xch.xgain.xdiv.bottom14)=0.1493
.nodeset v(xch.xgain.xdiv.bottom15)=0.0995
.nodeset v(xch.xgain.xdiv.bottom16)=0.0498
.nodeset v(xch.xgain.xdiv.tap0)=0.8646
.nodeset v(xch.xgain.xdiv.tap1)=0.8640
.nodeset v(xch.xgain.xdiv.tap2)=0.8634
.nodeset v(xch.xgain.xdiv.tap3)=0.8628
.nodeset v(xch.xgain.xdiv.tap4)=0.8622
.nodeset v(xch.xgain.xdiv.tap5)=0.8616
.nodeset v(xch.xgain.xdiv.tap6)=0.8610
.nodeset v(xch.xgain.xdiv.tap7)=0.8604
.nodeset v(xch.xgain.xdiv.tap8)=0.8598
.nodeset v(xch.xgain.xdiv.tap9)=0.8592
.nodeset v(xch.xgain.xdiv.tap10)=0.8586
.nodeset v(xch.xgain.xdiv.tap11)=0.8579
.nodeset v(xch.xgain.xdiv.tap12)=0.8573
.nodeset v(xch.xgain.xdiv.tap13)=0.8567
.nodeset v(xch.xgain.xdiv.tap14)=0.8561
.nodeset v(xch.xgain.xdiv.tap15)=0.8555
.nodeset v(xch.xgain.xdiv.tap16)=0.8549
.nodeset v(xch.xgain.xdiv.tap17)=0.8543
.nodeset v(xch.xgain.xdiv.tap18)=0.8537
.nodeset v(xch.xgain.xdiv.tap19)=0.8531
.nodeset v(xch.xgain.xdiv.tap20)=0.8525
.nodeset v(xch.xgain.xdiv.tap21)=0.8519
.nodeset v(xch.xgain.xdiv.tap22)=0.8512
.nodeset v(xch.xgain.xdiv.tap23)=0.8506
.nodeset v(xch.xgain.xdiv.tap24)=0.8500
.nodeset v(xch.xgain.xdiv.tap25)=0.8494
.nodeset v(xch.xgain.xdiv.tap26)=0.8488
.nodeset v(xch.xgain.xdiv.tap27)=0.8482
.nodeset v(xch.xgain.xdiv.tap28)=0.8476
.nodeset v(xch.xgain.xdiv.tap29)=0.8470
.nodeset v(xch.xgain.xdiv.tap30)=0.8464
.nodeset v(xch.xgain.xdiv.tap31)=0.8458
.nodeset v(xch.xgain.xdiv.top1)={vdd-0.6484}
.nodeset v(xch.xgain.xdiv.top2)={vdd-0.6962}
.nodeset v(xch.xgain.xdiv.top3)={vdd-0.7441}
.nodeset v(xch.xgain.xdiv.top4)={vdd-0.7919}
.nodeset v(xch.xgain.xdiv.top5)={vdd-0.8397}
.nodeset v(xch.xgain.xdiv.top6)={vdd-0.8875}
.nodeset v(xch.xgain.xdiv.xrbottom0.rb)=0.8451
.nodeset v(xch.xgain.xdiv.xrbottom1.rb)=0.7953
.nodeset v(xch.xgain.xdiv.xrbottom2.rb)=0.7456
.nodeset v(xch.xgain.xdiv.xrbottom3.rb)=0.6958
.nodeset v(xch.xgain.xdiv.xrbottom4.rb)=0.6461
.nodeset v(xch.xgain.xdiv.xrbottom5.rb)=0.5963
.nodeset v(xch.xgain.xdiv.xrbottom6.rb)=0.5466
.nodeset v(xch.xgain.xdiv.xrbottom7.rb)=0.4968
.nodeset v(xch.xgain.xdiv.xrbottom8.rb)=0.4471
.nodeset v(xch.xgain.xdiv.xrbottom9.rb)=0.3973
.nodeset v(xch.xgain.xdiv.xrbottom10.rb)=0.3476
.nodeset v(xch.xgain.xdiv.xrbottom11.rb)=0.2978
.nodeset v(xch.xgain.xdiv.xrbottom12.rb)=0.2481
.nodeset v(xch.xgain.xdiv.xrbottom13.rb)=0.1983
.nodeset v(xch.xgain.xdiv.xrbottom14.rb)=0.1486
.nodeset v(xch.xgain.xdiv.xrbottom15.rb)=0.0988
.nodeset v(xch.xgain.xdiv.xrbottom16.rb)=0.0491
.nodeset v(xch.xgain.xdiv.xrstep0.rb)=0.8644
.nodeset v(xch.xgain.xdiv.xrstep1.rb)=0.8638
.nodeset v(xch.xgain.xdiv.xrstep2.rb)=0.8632
.nodeset v(xch.xgain.xdiv.xrstep3.rb)=0.8626
.nodeset v(xch.xgain.xdiv.xrstep4.rb)=0.8620
.nodeset v(xch.xgain.xdiv.xrstep5.rb)=0.8614
.nodeset v(xch.xgain.xdiv.xrstep6.rb)=0.8608
.nodeset v(xch.xgain.xdiv.xrstep7.rb)=0.8602
.nodeset v(xch.xgain.xdiv.xrstep8.rb)=0.8596
.nodeset v(xch.xgain.xdiv.xrstep9.rb)=0.8589
.nodeset v(xch.xgain.xdiv.xrstep10.rb)=0.8583
.nodeset v(xch.xgain.xdiv.xrstep11.rb)=0.8577
.nodeset v(xch.xgain.xdiv.xrstep12.rb)=0.8571
.nodeset v(xch.xgain.xdiv.xrstep13.rb)=0.8565
.nodeset v(xch.xgain.xdiv.xrstep14.rb)=0.8559
.nodeset v(xch.xgain.xdiv.xrstep15.rb)=0.8553
.nodeset v(xch.xgain.xdiv.xrstep16.rb)=0.8547
.nodeset v(xch.xgain.xdiv.xrstep17.rb)=0.8541
.nodeset v(xch.xgain.xdiv.xrstep18.rb)=0.8535
.nodeset v(xch.xgain.xdiv.xrstep19.rb)=0.8529
.nodeset v(xch.xgain.xdiv.xrstep20.rb)=0.8523
.nodeset v(xch.xgain.xdiv.xrstep21.rb)=0.8516
.nodeset v(xch.xgain.xdiv.xrstep22.rb)=0.8510
.nodeset v(xch.xgain.xdiv.xrstep23.rb)=0.8504
.nodeset v(xch.xgain.xdiv.xrstep24.rb)=0.8498
.nodeset v(xch.xgain.xdiv.xrstep25.rb)=0.8492
.nodeset v(xch.xgain.xdiv.xrstep26.rb)=0.8486
.nodeset v(xch.xgain.xdiv.xrstep27.rb)=0.8480
.nodeset v(xch.xgain.xdiv.xrstep28.rb)=0.8474
.nodeset v(xch.xgain.xdiv.xrstep29.rb)=0.8468
.nodeset v(xch.xgain.xdiv.xrstep30.rb)=0.8462
.nodeset v(xch.xgain.xdiv.xrtop0.rb)={vdd-0.6013}
.nodeset v(xch.xgain.xdiv.xrtop1.rb)={vdd-0.6491}
.nodeset v(xch.xgain.xdiv.xrtop2.rb)={vdd-0.6969}
.nodeset v(xch.xgain.xdiv.xrtop3.rb)={vdd-0.7447}
.nodeset v(xch.xgain.xdiv.xrtop4.rb)={vdd-0.7926}
.nodeset v(xch.xgain.xdiv.xrtop5.rb)={vdd-0.8404}
.nodeset v(xch.xgain.xdiv.xrtop6.rb)={vdd-0.8882}
.nodeset v(xch.xgain.xrf1.rb)=0.4821
.nodeset v(xch.xgain.xrf2.rb)=0.5069
.nodeset v(xch.xgain.xrf3.rb)=0.5318
.nodeset v(xch.xgain.xrf4.rb)=0.5566
.nodeset v(xch.xgain.xrf5.rb)=0.5815
.nodeset v(xch.xgain.xrf6.rb)=0.6064
.nodeset v(xch.xgain.xrf7.rb)=0.6312
.nodeset v(xch.xgain.xrf8.rb)=0.6561
.nodeset v(xch.xgain.xrf9.rb)=0.6809
.nodeset v(xch.xgain.xrf10.rb)=0.7058
.nodeset v(xch.xgain.xrf11.rb)=0.7306
.nodeset v(xch.xgain.xrf12.rb)=0.7555
.nodeset v(xch.xgain.xrg1.rb)=0.7804
.nodeset v(xch.xgain.xrg2.rb)=0.8052
.nodeset v(xch.xgain.xrg3.rb)=0.8301
.nodeset v(xch.xtestbuf.xamp.bl)=0.1477
.nodeset v(xch.xtestbuf.xamp.br)=0.1730
.nodeset v(xch.xtestbuf.xamp.cz)={vdd-0.0000}
.nodeset v(xch.xtestbuf.xamp.fl)={vdd-0.0455}
.nodeset v(xch.xtestbuf.xamp.fr)={vdd-0.0133}
.nodeset v(xch.xtestbuf.xamp.hs)={vdd-0.1638}
.nodeset v(xch.xtestbuf.xamp.m)=0.1759
.nodeset v(xch.xtestbuf.xamp.nb)=0.0000
.nodeset v(xch.xtestbuf.xamp.nc)=0.3335
.nodeset v(xch.xtestbuf.xamp.pb)={vdd-0.0000}
.nodeset v(xch.xtestbuf.xamp.pc)={vdd-0.0171}
.nodeset v(xch.xtestbuf.xamp.tail)=0.0906
.nodeset v(xch.xtestbuf.xamp.x)={vdd-0.0000}
.nodeset v(xch.xtestbuf.xamp.xrz.rb)={vdd-0.0000}
.nodeset v(xch.xtripdac.bottom1)=0.3775
.nodeset v(xch.xtripdac.bottom2)=0.3644
.nodeset v(xch.xtripdac.bottom3)=0.3514
.nodeset v(xch.xtripdac.bottom4)=0.3384
.nodeset v(xch.xtripdac.bottom5)=0.3254
.nodeset v(xch.xtripdac.bottom6)=0.3124
.nodeset v(xch.xtripdac.bottom7)=0.2994
.nodeset v(xch.xtripdac.bottom8)=0.2863
.nodeset v(xch.xtripdac.bottom9)=0.2733
.nodeset v(xch.xtripdac.bottom10)=0.2603
.nodeset v(xch.xtripdac.bottom11)=0.2473
.nodeset v(xch.xtripdac.bottom12)=0.2343
.nodeset v(xch.xtripdac.bottom13)=0.2213
.nodeset v(xch.xtripdac.bottom14)=0.2083
.nodeset v(xch.xtripdac.bottom15)=0.1952
.nodeset v(xch.xtripdac.bottom16)=0.1822
.nodeset v(xch.xtripdac.bottom17)=0.1692
.nodeset v(xch.xtripdac.bottom18)=0.1562
.nodeset v(xch.xtripdac.bottom19)=0.1432
.nodeset v(xch.xtripdac.bottom20)=0.1302
.nodeset v(xch.xtripdac.bottom21)=0.1171
.nodeset v(xch.xtripdac.bottom22)=0.1041
.nodeset v(xch.xtripdac.bottom23)=0.0911
.nodeset v(xch.xtripdac.bottom24)=0.0781
.nodeset v(xch.xtripdac.bottom25)=0.0651
.nodeset v(xch.xtripdac.bottom26)=0.0521
.nodeset v(xch.xtripdac.bottom27)=0.0390
.nodeset v(xch.xtripdac.bottom28)=0.0260
.nodeset v(xch.xtripdac.bottom29)=0.0130
.nodeset v(xch.xtripdac.tap0)=0.5866
.nodeset v(xch.xtripdac.tap1)=0.5718
.nodeset v(xch.xtripdac.tap2)=0.5573
.nodeset v(xch.xtripdac.tap3)=0.5431
.nodeset v(xch.xtripdac.tap4)=0.5291
.nodeset v(xch.xtripdac.tap5)=0.5153
.nodeset v(xch.xtripdac.tap6)=0.5018
.nodeset v(xch.xtripdac.tap7)=0.4884
.nodeset v(xch.xtripdac.tap8)=0.4754
.nodeset v(xch.xtripdac.tap9)=0.4625
.nodeset v(xch.xtripdac.tap10)=0.4499
.nodeset v(xch.xtripdac.tap11)=0.4375
.nodeset v(xch.xtripdac.tap12)=0.4253
.nodeset v(xch.xtripdac.tap13)=0.4134
.nodeset v(xch.xtripdac.tap14)=0.4018
.nodeset v(xch.xtripdac.tap15)=0.3905
.nodeset v(xch.xtripdac.top1)={vdd-0.6136}
.nodeset v(xch.xtripdac.top2)={vdd-0.6267}
.nodeset v(xch.xtripdac.top3)={vdd-0.6397}
.nodeset v(xch.xtripdac.top4)={vdd-0.6527}
.nodeset v(xch.xtripdac.top5)={vdd-0.6658}
.nodeset v(xch.xtripdac.top6)={vdd-0.6788}
.nodeset v(xch.xtripdac.top7)={vdd-0.6919}
.nodeset v(xch.xtripdac.top8)={vdd-0.7049}
.nodeset v(xch.xtripdac.top9)={vdd-0.7179}
.nodeset v(xch.xtripdac.top10)={vdd-0.7310}
.nodeset v(xch.xtripdac.top11)={vdd-0.7440}
.nodeset v(xch.xtripdac.top12)={vdd-0.7570}
.nodeset v(xch.xtripdac.top13)={vdd-0.7701}
.nodeset v(xch.xtripdac.top14)={vdd-0.7831}
.nodeset v(xch.xtripdac.top15)={vdd-0.7962}
.nodeset v(xch.xtripdac.top16)={vdd-0.8092}
.nodeset v(xch.xtripdac.top17)={vdd-0.8222}
.nodeset v(xch.xtripdac.top18)={vdd-0.8353}
.nodeset v(xch.xtripdac.top19)={vdd-0.8483}
.nodeset v(xch.xtripdac.top20)={vdd-0.8614}
.nodeset v(xch.xtripdac.top21)={vdd-0.8744}
.nodeset v(xch.xtripdac.top22)={vdd-0.8874}
.nodeset v(xch.xtripdac.top23)=0.8995
.nodeset v(xch.xtripdac.top24)=0.8865
.nodeset v(xch.xtripdac.top25)=0.8734
.nodeset v(xch.xtripdac.top26)=0.8604
.nodeset v(xch.xtripdac.top27)=0.8474
.nodeset v(xch.xtripdac.top28)=0.8343
.nodeset v(xch.xtripdac.top29)=0.8213
.nodeset v(xch.xtripdac.top30)=0.8082
.nodeset v(xch.xtripdac.top31)=0.7952
.nodeset v(xch.xtripdac.top32)=0.7822
.nodeset v(xch.xtripdac.top33)=0.7691
.nodeset v(xch.xtripdac.top34)=0.7561
.nodeset v(xch.xtripdac.top35)=0.7430
.nodeset v(xch.xtripdac.top36)=0.7300
.nodeset v(xch.xtripdac.top37)=0.7170
.nodeset v(xch.xtripdac.top38)=0.7039
.nodeset v(xch.xtripdac.top39)=0.6909
.nodeset v(xch.xtripdac.top40)=0.6778
.nodeset v(xch.xtripdac.top41)=0.6648
.nodeset v(xch.xtripdac.top42)=0.6518
.nodeset v(xch.xtripdac.top43)=0.6387
.nodeset v(xch.xtripdac.top44)=0.6257
.nodeset v(xch.xtripdac.top45)=0.6126
.nodeset v(xch.xtripdac.top46)=0.5996
.nodeset v(xch.xtripdac.xrbottom0.rb)=0.3894
.nodeset v(xch.xtripdac.xrbottom1.rb)=0.3764
.nodeset v(xch.xtripdac.xrbottom2.rb)=0.3634
.nodeset v(xch.xtripdac.xrbottom3.rb)=0.3504
.nodeset v(xch.xtripdac.xrbottom4.rb)=0.3374
.nodeset v(xch.xtripdac.xrbottom5.rb)=0.3243
.nodeset v(xch.xtripdac.xrbottom6.rb)=0.3113
.nodeset v(xch.xtripdac.xrbottom7.rb)=0.2983
.nodeset v(xch.xtripdac.xrbottom8.rb)=0.2853
.nodeset v(xch.xtripdac.xrbottom9.rb)=0.2723
.nodeset v(xch.xtripdac.xrbottom10.rb)=0.2593
.nodeset v(xch.xtripdac.xrbottom11.rb)=0.2462
.nodeset v(xch.xtripdac.xrbottom12.rb)=0.2332
.nodeset v(xch.xtripdac.xrbottom13.rb)=0.2202
.nodeset v(xch.xtripdac.xrbottom14.rb)=0.2072
.nodeset v(xch.xtripdac.xrbottom15.rb)=0.1942
.nodeset v(xch.xtripdac.xrbottom16.rb)=0.1812
.nodeset v(xch.xtripdac.xrbottom17.rb)=0.1682
.nodeset v(xch.xtripdac.xrbottom18.rb)=0.1551
.nodeset v(xch.xtripdac.xrbottom19.rb)=0.1421
.nodeset v(xch.xtripdac.xrbottom20.rb)=0.1291
.nodeset v(xch.xtripdac.xrbottom21.rb)=0.1161
.nodeset v(xch.xtripdac.xrbottom22.rb)=0.1031
.nodeset v(xch.xtripdac.xrbottom23.rb)=0.0901
.nodeset v(xch.xtripdac.xrbottom24.rb)=0.0770
.nodeset v(xch.xtripdac.xrbottom25.rb)=0.0640
.nodeset v(xch.xtripdac.xrbottom26.rb)=0.0510
.nodeset v(xch.xtripdac.xrbottom27.rb)=0.0380
.nodeset v(xch.xtripdac.xrbottom28.rb)=0.0250
.nodeset v(xch.xtripdac.xrbottom29.rb)=0.0120
.nodeset v(xch.xtripdac.xrstep0.rb)=0.5855
.nodeset v(xch.xtripdac.xrstep1.rb)=0.5708
.nodeset v(xch.xtripdac.xrstep2.rb)=0.5563
.nodeset v(xch.xtripdac.xrstep3.rb)=0.5420
.nodeset v(xch.xtripdac.xrstep4.rb)=0.5280
.nodeset v(xch.xtripdac.xrstep5.rb)=0.5142
.nodeset v(xch.xtripdac.xrstep6.rb)=0.5007
.nodeset v(xch.xtripdac.xrstep7.rb)=0.4874
.nodeset v(xch.xtripdac.xrstep8.rb)=0.4743
.nodeset v(xch.xtripdac.xrstep9.rb)=0.4614
.nodeset v(xch.xtripdac.xrstep10.rb)=0.4488
.nodeset v(xch.xtripdac.xrstep11.rb)=0.4364
.nodeset v(xch.xtripdac.xrstep12.rb)=0.4243
.nodeset v(xch.xtripdac.xrstep13.rb)=0.4124
.nodeset v(xch.xtripdac.xrstep14.rb)=0.4008
.nodeset v(xch.xtripdac.xrtop0.rb)={vdd-0.6016}
.nodeset v(xch.xtripdac.xrtop1.rb)={vdd-0.6147}
.nodeset v(xch.xtripdac.xrtop2.rb)={vdd-0.6277}
.nodeset v(xch.xtripdac.xrtop3.rb)={vdd-0.6407}
.nodeset v(xch.xtripdac.xrtop4.rb)={vdd-0.6538}
.nodeset v(xch.xtripdac.xrtop5.rb)={vdd-0.6668}
.nodeset v(xch.xtripdac.xrtop6.rb)={vdd-0.6799}
.nodeset v(xch.xtripdac.xrtop7.rb)={vdd-0.6929}
.nodeset v(xch.xtripdac.xrtop8.rb)={vdd-0.7059}
.nodeset v(xch.xtripdac.xrtop9.rb)={vdd-0.7190}
.nodeset v(xch.xtripdac.xrtop10.rb)={vdd-0.7320}
.nodeset v(xch.xtripdac.xrtop11.rb)={vdd-0.7451}
.nodeset v(xch.xtripdac.xrtop12.rb)={vdd-0.7581}
.nodeset v(xch.xtripdac.xrtop13.rb)={vdd-0.7711}
.nodeset v(xch.xtripdac.xrtop14.rb)={vdd-0.7842}
.nodeset v(xch.xtripdac.xrtop15.rb)={vdd-0.7972}
.nodeset v(xch.xtripdac.xrtop16.rb)={vdd-0.8103}
.nodeset v(xch.xtripdac.xrtop17.rb)={vdd-0.8233}
.nodeset v(xch.xtripdac.xrtop18.rb)={vdd-0.8363}
.nodeset v(xch.xtripdac.xrtop19.rb)={vdd-0.8494}
.nodeset v(xch.xtripdac.xrtop20.rb)={vdd-0.8624}
.nodeset v(xch.xtripdac.xrtop21.rb)={vdd-0.8755}
.nodeset v(xch.xtripdac.xrtop22.rb)={vdd-0.8885}
.nodeset v(xch.xtripdac.xrtop23.rb)=0.8985
.nodeset v(xch.xtripdac.xrtop24.rb)=0.8854
.nodeset v(xch.xtripdac.xrtop25.rb)=0.8724
.nodeset v(xch.xtripdac.xrtop26.rb)=0.8593
.nodeset v(xch.xtripdac.xrtop27.rb)=0.8463
.nodeset v(xch.xtripdac.xrtop28.rb)=0.8333
.nodeset v(xch.xtripdac.xrtop29.rb)=0.8202
.nodeset v(xch.xtripdac.xrtop30.rb)=0.8072
.nodeset v(xch.xtripdac.xrtop31.rb)=0.7941
.nodeset v(xch.xtripdac.xrtop32.rb)=0.7811
.nodeset v(xch.xtripdac.xrtop33.rb)=0.7681
.nodeset v(xch.xtripdac.xrtop34.rb)=0.7550
.nodeset v(xch.xtripdac.xrtop35.rb)=0.7420
.nodeset v(xch.xtripdac.xrtop36.rb)=0.7289
.nodeset v(xch.xtripdac.xrtop37.rb)=0.7159
.nodeset v(xch.xtripdac.xrtop38.rb)=0.7029
.nodeset v(xch.xtripdac.xrtop39.rb)=0.6898
.nodeset v(xch.xtripdac.xrtop40.rb)=0.6768
.nodeset v(xch.xtripdac.xrtop41.rb)=0.6637
.nodeset v(xch.xtripdac.xrtop42.rb)=0.6507
.nodeset v(xch.xtripdac.xrtop43.rb)=0.6377
.nodeset v(xch.xtripdac.xrtop44.rb)=0.6246
.nodeset v(xch.xtripdac.xrtop45.rb)=0.6116
.nodeset v(xch.xtripdac.xrtop46.rb)=0.5985
