* operating point of the channel at tt, 27 C, 1.80 V, TRIM 16, TRIP 8, without its logic and selected nodes, typed out by scripts/nodeset.py
.nodeset v(xch.clr)=0.0000
.nodeset v(xch.ib_comp)=0.4857
.nodeset v(xch.ib_gain)=0.6271
.nodeset v(xch.ib_test)=1.8000
.nodeset v(xch.ready)=1.8000
.nodeset v(xch.vamp)=0.8345
.nodeset v(xch.vtemp)=0.8496
.nodeset v(xch.xcomp.extra)=1.3131
.nodeset v(xch.xcomp.left)=1.3114
.nodeset v(xch.xcomp.pbias)=1.2105
.nodeset v(xch.xcomp.right)=0.4541
.nodeset v(xch.xcomp.second)=0.0013
.nodeset v(xch.xcomp.secondb)=1.8000
.nodeset v(xch.xcomp.stack)=1.8000
.nodeset v(xch.xcomp.tail)=1.3131
.nodeset v(xch.xcomp.trip)=0.0000
.nodeset v(xch.xcomp.tripb)=1.8000
.nodeset v(xch.xcore.d1)=0.5966
.nodeset v(xch.xcore.d2)=0.5995
.nodeset v(xch.xcore.f1)=0.8496
.nodeset v(xch.xcore.f2)=0.8496
.nodeset v(xch.xcore.f3)=0.8496
.nodeset v(xch.xcore.g)=0.8496
.nodeset v(xch.xcore.m1b)=0.1187
.nodeset v(xch.xcore.m1c)=0.0505
.nodeset v(xch.xcore.m2b)=0.2137
.nodeset v(xch.xcore.m2c)=0.1457
.nodeset v(xch.xcore.m2d)=0.0953
.nodeset v(xch.xcore.m2e)=0.0535
.nodeset v(xch.xcore.m2f)=0.0170
.nodeset v(xch.xcore.nb)=0.5562
.nodeset v(xch.xcore.pg)=1.1899
.nodeset v(xch.xcore.pu1)=1.7944
.nodeset v(xch.xcore.pu2)=1.7883
.nodeset v(xch.xcore.pu3)=1.7816
.nodeset v(xch.xcore.pu4)=1.7740
.nodeset v(xch.xcore.pu5)=1.7653
.nodeset v(xch.xcore.pu6)=1.7551
.nodeset v(xch.xcore.pu7)=1.7425
.nodeset v(xch.xcore.pu8)=1.7260
.nodeset v(xch.xcore.pu9)=1.7008
.nodeset v(xch.xcore.rdyb)=0.0000
.nodeset v(xch.xcore.rdycap)=1.8000
.nodeset v(xch.xcore.sc)=1.5462
.nodeset v(xch.xcore.sense)=0.0001
.nodeset v(xch.xcore.sg)=1.5480
.nodeset v(xch.xcore.sn)=1.5979
.nodeset v(xch.xcore.sp1)=1.6005
.nodeset v(xch.xcore.sp2)=1.6026
.nodeset v(xch.xcore.st)=1.8000
.nodeset v(xch.xcore.vcn)=1.1848
.nodeset v(xch.xcore.vcp)=1.0117
.nodeset v(xch.xcore.xrf1.rb)=0.8496
.nodeset v(xch.xcore.xrf2.rb)=0.8496
.nodeset v(xch.xcore.xrf3.rb)=0.8496
.nodeset v(xch.xcore.xrf4.rb)=0.8496
.nodeset v(xch.xgain.fb)=0.8496
.nodeset v(xch.xgain.ibamp)=0.6317
.nodeset v(xch.xgain.ibbuf)=0.6317
.nodeset v(xch.xgain.pbias)=1.1466
.nodeset v(xch.xgain.rf1)=0.8357
.nodeset v(xch.xgain.rf2)=0.8370
.nodeset v(xch.xgain.rf3)=0.8382
.nodeset v(xch.xgain.rf4)=0.8395
.nodeset v(xch.xgain.rf5)=0.8408
.nodeset v(xch.xgain.rf6)=0.8420
.nodeset v(xch.xgain.rf7)=0.8433
.nodeset v(xch.xgain.rf8)=0.8445
.nodeset v(xch.xgain.rf9)=0.8458
.nodeset v(xch.xgain.rf10)=0.8471
.nodeset v(xch.xgain.rf11)=0.8483
.nodeset v(xch.xgain.rg1)=0.8509
.nodeset v(xch.xgain.rg2)=0.8521
.nodeset v(xch.xgain.tap)=0.8534
.nodeset v(xch.xgain.vofs)=0.8534
.nodeset v(xch.xgain.xamp.cz)=1.0628
.nodeset v(xch.xgain.xamp.m)=1.0664
.nodeset v(xch.xgain.xamp.nbias)=0.6298
.nodeset v(xch.xgain.xamp.tail)=0.3531
.nodeset v(xch.xgain.xamp.x)=1.0628
.nodeset v(xch.xgain.xamp.xrz.rb)=1.0628
.nodeset v(xch.xgain.xbuf.cz)=1.0619
.nodeset v(xch.xgain.xbuf.m)=1.0663
.nodeset v(xch.xgain.xbuf.nbias)=0.6298
.nodeset v(xch.xgain.xbuf.tail)=0.3562
.nodeset v(xch.xgain.xbuf.x)=1.0619
.nodeset v(xch.xgain.xbuf.xrz.rb)=1.0619
.nodeset v(xch.xgain.xdiv.bottom1)=0.7945
.nodeset v(xch.xgain.xdiv.bottom2)=0.7448
.nodeset v(xch.xgain.xdiv.bottom3)=0.6952
.nodeset v(xch.xgain.xdiv.bottom4)=0.6455
.nodeset v(xch.xgain.xdiv.bottom5)=0.5959
.nodeset v(xch.xgain.xdiv.bottom6)=0.5462
.nodeset v(xch.xgain.xdiv.bottom7)=0.4965
.nodeset v(xch.xgain.xdiv.bottom8)=0.4469
.nodeset v(xch.xgain.xdiv.bottom9)=0.3972
.nodeset v(xch.xgain.xdiv.bottom10)=0.3476
.nodeset v(xch.xgain.xdiv.bottom11)=0.2979
.nodeset v(xch.xgain.xdiv.bottom12)=0.2483
.nodeset v(xch.xgain.xdiv.bottom13)=0.1986
.nodeset v(xch.xgain.xdiv.bottom14)=0.1490
.nodeset v(xch.xgain.xdiv.bottom15)=0.0993
.nodeset v(xch.xgain.xdiv.bottom16)=0.0497
.nodeset v(xch.xgain.xdiv.tap0)=0.8633
.nodeset v(xch.xgain.xdiv.tap1)=0.8627
.nodeset v(xch.xgain.xdiv.tap2)=0.8621
.nodeset v(xch.xgain.xdiv.tap3)=0.8615
.nodeset v(xch.xgain.xdiv.tap4)=0.8608
.nodeset v(xch.xgain.xdiv.tap5)=0.8602
.nodeset v(xch.xgain.xdiv.tap6)=0.8596
.nodeset v(xch.xgain.xdiv.tap7)=0.8590
.nodeset v(xch.xgain.xdiv.tap8)=0.8584
.nodeset v(xch.xgain.xdiv.tap9)=0.8577
.nodeset v(xch.xgain.xdiv.tap10)=0.8571
.nodeset v(xch.xgain.xdiv.tap11)=0.8565
.nodeset v(xch.xgain.xdiv.tap12)=0.8559
.nodeset v(xch.xgain.xdiv.tap13)=0.8553
.nodeset v(xch.xgain.xdiv.tap14)=0.8547
.nodeset v(xch.xgain.xdiv.tap15)=0.8540
.nodeset v(xch.xgain.xdiv.tap16)=0.8534
.nodeset v(xch.xgain.xdiv.tap17)=0.8528
.nodeset v(xch.xgain.xdiv.tap18)=0.8522
.nodeset v(xch.xgain.xdiv.tap19)=0.8516
.nodeset v(xch.xgain.xdiv.tap20)=0.8509
.nodeset v(xch.xgain.xdiv.tap21)=0.8503
.nodeset v(xch.xgain.xdiv.tap22)=0.8497
.nodeset v(xch.xgain.xdiv.tap23)=0.8491
.nodeset v(xch.xgain.xdiv.tap24)=0.8485
.nodeset v(xch.xgain.xdiv.tap25)=0.8478
.nodeset v(xch.xgain.xdiv.tap26)=0.8472
.nodeset v(xch.xgain.xdiv.tap27)=0.8466
.nodeset v(xch.xgain.xdiv.tap28)=0.8460
.nodeset v(xch.xgain.xdiv.tap29)=0.8454
.nodeset v(xch.xgain.xdiv.tap30)=0.8447
.nodeset v(xch.xgain.xdiv.tap31)=0.8441
.nodeset v(xch.xgain.xdiv.top1)=1.1514
.nodeset v(xch.xgain.xdiv.top2)=1.1034
.nodeset v(xch.xgain.xdiv.top3)=1.0554
.nodeset v(xch.xgain.xdiv.top4)=1.0074
.nodeset v(xch.xgain.xdiv.top5)=0.9593
.nodeset v(xch.xgain.xdiv.top6)=0.9113
.nodeset v(xch.xgain.xdiv.xrbottom0.rb)=0.8434
.nodeset v(xch.xgain.xdiv.xrbottom1.rb)=0.7937
.nodeset v(xch.xgain.xdiv.xrbottom2.rb)=0.7441
.nodeset v(xch.xgain.xdiv.xrbottom3.rb)=0.6944
.nodeset v(xch.xgain.xdiv.xrbottom4.rb)=0.6448
.nodeset v(xch.xgain.xdiv.xrbottom5.rb)=0.5951
.nodeset v(xch.xgain.xdiv.xrbottom6.rb)=0.5455
.nodeset v(xch.xgain.xdiv.xrbottom7.rb)=0.4958
.nodeset v(xch.xgain.xdiv.xrbottom8.rb)=0.4462
.nodeset v(xch.xgain.xdiv.xrbottom9.rb)=0.3965
.nodeset v(xch.xgain.xdiv.xrbottom10.rb)=0.3469
.nodeset v(xch.xgain.xdiv.xrbottom11.rb)=0.2972
.nodeset v(xch.xgain.xdiv.xrbottom12.rb)=0.2476
.nodeset v(xch.xgain.xdiv.xrbottom13.rb)=0.1979
.nodeset v(xch.xgain.xdiv.xrbottom14.rb)=0.1482
.nodeset v(xch.xgain.xdiv.xrbottom15.rb)=0.0986
.nodeset v(xch.xgain.xdiv.xrbottom16.rb)=0.0489
.nodeset v(xch.xgain.xdiv.xrstep0.rb)=0.8631
.nodeset v(xch.xgain.xdiv.xrstep1.rb)=0.8625
.nodeset v(xch.xgain.xdiv.xrstep2.rb)=0.8619
.nodeset v(xch.xgain.xdiv.xrstep3.rb)=0.8612
.nodeset v(xch.xgain.xdiv.xrstep4.rb)=0.8606
.nodeset v(xch.xgain.xdiv.xrstep5.rb)=0.8600
.nodeset v(xch.xgain.xdiv.xrstep6.rb)=0.8594
.nodeset v(xch.xgain.xdiv.xrstep7.rb)=0.8588
.nodeset v(xch.xgain.xdiv.xrstep8.rb)=0.8581
.nodeset v(xch.xgain.xdiv.xrstep9.rb)=0.8575
.nodeset v(xch.xgain.xdiv.xrstep10.rb)=0.8569
.nodeset v(xch.xgain.xdiv.xrstep11.rb)=0.8563
.nodeset v(xch.xgain.xdiv.xrstep12.rb)=0.8557
.nodeset v(xch.xgain.xdiv.xrstep13.rb)=0.8550
.nodeset v(xch.xgain.xdiv.xrstep14.rb)=0.8544
.nodeset v(xch.xgain.xdiv.xrstep15.rb)=0.8538
.nodeset v(xch.xgain.xdiv.xrstep16.rb)=0.8532
.nodeset v(xch.xgain.xdiv.xrstep17.rb)=0.8526
.nodeset v(xch.xgain.xdiv.xrstep18.rb)=0.8520
.nodeset v(xch.xgain.xdiv.xrstep19.rb)=0.8513
.nodeset v(xch.xgain.xdiv.xrstep20.rb)=0.8507
.nodeset v(xch.xgain.xdiv.xrstep21.rb)=0.8501
.nodeset v(xch.xgain.xdiv.xrstep22.rb)=0.8495
.nodeset v(xch.xgain.xdiv.xrstep23.rb)=0.8489
.nodeset v(xch.xgain.xdiv.xrstep24.rb)=0.8482
.nodeset v(xch.xgain.xdiv.xrstep25.rb)=0.8476
.nodeset v(xch.xgain.xdiv.xrstep26.rb)=0.8470
.nodeset v(xch.xgain.xdiv.xrstep27.rb)=0.8464
.nodeset v(xch.xgain.xdiv.xrstep28.rb)=0.8458
.nodeset v(xch.xgain.xdiv.xrstep29.rb)=0.8451
.nodeset v(xch.xgain.xdiv.xrstep30.rb)=0.8445
.nodeset v(xch.xgain.xdiv.xrtop0.rb)=1.1987
.nodeset v(xch.xgain.xdiv.xrtop1.rb)=1.1507
.nodeset v(xch.xgain.xdiv.xrtop2.rb)=1.1027
.nodeset v(xch.xgain.xdiv.xrtop3.rb)=1.0546
.nodeset v(xch.xgain.xdiv.xrtop4.rb)=1.0066
.nodeset v(xch.xgain.xdiv.xrtop5.rb)=0.9586
.nodeset v(xch.xgain.xdiv.xrtop6.rb)=0.9106
.nodeset v(xch.xgain.xrf1.rb)=0.8345
.nodeset v(xch.xgain.xrf2.rb)=0.8357
.nodeset v(xch.xgain.xrf3.rb)=0.8370
.nodeset v(xch.xgain.xrf4.rb)=0.8382
.nodeset v(xch.xgain.xrf5.rb)=0.8395
.nodeset v(xch.xgain.xrf6.rb)=0.8408
.nodeset v(xch.xgain.xrf7.rb)=0.8420
.nodeset v(xch.xgain.xrf8.rb)=0.8433
.nodeset v(xch.xgain.xrf9.rb)=0.8446
.nodeset v(xch.xgain.xrf10.rb)=0.8458
.nodeset v(xch.xgain.xrf11.rb)=0.8471
.nodeset v(xch.xgain.xrf12.rb)=0.8483
.nodeset v(xch.xgain.xrg1.rb)=0.8496
.nodeset v(xch.xgain.xrg2.rb)=0.8509
.nodeset v(xch.xgain.xrg3.rb)=0.8521
.nodeset v(xch.xtestbuf.xamp.bl)=0.0934
.nodeset v(xch.xtestbuf.xamp.br)=0.1061
.nodeset v(xch.xtestbuf.xamp.cz)=1.8000
.nodeset v(xch.xtestbuf.xamp.fl)=1.7416
.nodeset v(xch.xtestbuf.xamp.fr)=1.7956
.nodeset v(xch.xtestbuf.xamp.hs)=1.6626
.nodeset v(xch.xtestbuf.xamp.m)=0.1351
.nodeset v(xch.xtestbuf.xamp.nb)=0.0000
.nodeset v(xch.xtestbuf.xamp.nc)=0.2223
.nodeset v(xch.xtestbuf.xamp.pb)=1.8000
.nodeset v(xch.xtestbuf.xamp.pc)=1.7394
.nodeset v(xch.xtestbuf.xamp.tail)=0.7937
.nodeset v(xch.xtestbuf.xamp.x)=1.8000
.nodeset v(xch.xtestbuf.xamp.xrz.rb)=1.8000
.nodeset v(xch.xtripdac.bottom1)=0.3774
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
.nodeset v(xch.xtripdac.tap5)=0.5151
.nodeset v(xch.xtripdac.tap6)=0.5015
.nodeset v(xch.xtripdac.tap7)=0.4882
.nodeset v(xch.xtripdac.tap8)=0.4752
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
.nodeset v(xch.xtripdac.top10)=1.0689
.nodeset v(xch.xtripdac.top11)=1.0559
.nodeset v(xch.xtripdac.top12)=1.0428
.nodeset v(xch.xtripdac.top13)=1.0298
.nodeset v(xch.xtripdac.top14)=1.0167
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
.nodeset v(xch.xtripdac.top27)=0.8471
.nodeset v(xch.xtripdac.top28)=0.8341
.nodeset v(xch.xtripdac.top29)=0.8210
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
.nodeset v(xch.xtripdac.xrbottom1.rb)=0.3762
.nodeset v(xch.xtripdac.xrbottom2.rb)=0.3632
.nodeset v(xch.xtripdac.xrbottom3.rb)=0.3502
.nodeset v(xch.xtripdac.xrbottom4.rb)=0.3372
.nodeset v(xch.xtripdac.xrbottom5.rb)=0.3242
.nodeset v(xch.xtripdac.xrbottom6.rb)=0.3112
.nodeset v(xch.xtripdac.xrbottom7.rb)=0.2982
.nodeset v(xch.xtripdac.xrbottom8.rb)=0.2852
.nodeset v(xch.xtripdac.xrbottom9.rb)=0.2722
.nodeset v(xch.xtripdac.xrbottom10.rb)=0.2591
.nodeset v(xch.xtripdac.xrbottom11.rb)=0.2461
.nodeset v(xch.xtripdac.xrbottom12.rb)=0.2331
.nodeset v(xch.xtripdac.xrbottom13.rb)=0.2201
.nodeset v(xch.xtripdac.xrbottom14.rb)=0.2071
.nodeset v(xch.xtripdac.xrbottom15.rb)=0.1941
.nodeset v(xch.xtripdac.xrbottom16.rb)=0.1811
.nodeset v(xch.xtripdac.xrbottom17.rb)=0.1681
.nodeset v(xch.xtripdac.xrbottom18.rb)=0.1550
.nodeset v(xch.xtripdac.xrbottom19.rb)=0.1420
.nodeset v(xch.xtripdac.xrbottom20.rb)=0.1290
.nodeset v(xch.xtripdac.xrbottom21.rb)=0.1160
.nodeset v(xch.xtripdac.xrbottom22.rb)=0.1030
.nodeset v(xch.xtripdac.xrbottom23.rb)=0.0900
.nodeset v(xch.xtripdac.xrbottom24.rb)=0.0770
.nodeset v(xch.xtripdac.xrbottom25.rb)=0.0640
.nodeset v(xch.xtripdac.xrbottom26.rb)=0.0509
.nodeset v(xch.xtripdac.xrbottom27.rb)=0.0379
.nodeset v(xch.xtripdac.xrbottom28.rb)=0.0249
.nodeset v(xch.xtripdac.xrbottom29.rb)=0.0119
.nodeset v(xch.xtripdac.xrstep0.rb)=0.5851
.nodeset v(xch.xtripdac.xrstep1.rb)=0.5704
.nodeset v(xch.xtripdac.xrstep2.rb)=0.5559
.nodeset v(xch.xtripdac.xrstep3.rb)=0.5417
.nodeset v(xch.xtripdac.xrstep4.rb)=0.5277
.nodeset v(xch.xtripdac.xrstep5.rb)=0.5140
.nodeset v(xch.xtripdac.xrstep6.rb)=0.5004
.nodeset v(xch.xtripdac.xrstep7.rb)=0.4871
.nodeset v(xch.xtripdac.xrstep8.rb)=0.4741
.nodeset v(xch.xtripdac.xrstep9.rb)=0.4612
.nodeset v(xch.xtripdac.xrstep10.rb)=0.4486
.nodeset v(xch.xtripdac.xrstep11.rb)=0.4362
.nodeset v(xch.xtripdac.xrstep12.rb)=0.4241
.nodeset v(xch.xtripdac.xrstep13.rb)=0.4122
.nodeset v(xch.xtripdac.xrstep14.rb)=0.4006
.nodeset v(xch.xtripdac.xrtop0.rb)=1.1983
.nodeset v(xch.xtripdac.xrtop1.rb)=1.1852
.nodeset v(xch.xtripdac.xrtop2.rb)=1.1722
.nodeset v(xch.xtripdac.xrtop3.rb)=1.1592
.nodeset v(xch.xtripdac.xrtop4.rb)=1.1461
.nodeset v(xch.xtripdac.xrtop5.rb)=1.1331
.nodeset v(xch.xtripdac.xrtop6.rb)=1.1200
.nodeset v(xch.xtripdac.xrtop7.rb)=1.1070
.nodeset v(xch.xtripdac.xrtop8.rb)=1.0939
.nodeset v(xch.xtripdac.xrtop9.rb)=1.0809
.nodeset v(xch.xtripdac.xrtop10.rb)=1.0678
.nodeset v(xch.xtripdac.xrtop11.rb)=1.0548
.nodeset v(xch.xtripdac.xrtop12.rb)=1.0417
.nodeset v(xch.xtripdac.xrtop13.rb)=1.0287
.nodeset v(xch.xtripdac.xrtop14.rb)=1.0156
.nodeset v(xch.xtripdac.xrtop15.rb)=1.0026
.nodeset v(xch.xtripdac.xrtop16.rb)=0.9895
.nodeset v(xch.xtripdac.xrtop17.rb)=0.9765
.nodeset v(xch.xtripdac.xrtop18.rb)=0.9635
.nodeset v(xch.xtripdac.xrtop19.rb)=0.9504
.nodeset v(xch.xtripdac.xrtop20.rb)=0.9374
.nodeset v(xch.xtripdac.xrtop21.rb)=0.9243
.nodeset v(xch.xtripdac.xrtop22.rb)=0.9113
.nodeset v(xch.xtripdac.xrtop23.rb)=0.8982
.nodeset v(xch.xtripdac.xrtop24.rb)=0.8852
.nodeset v(xch.xtripdac.xrtop25.rb)=0.8721
.nodeset v(xch.xtripdac.xrtop26.rb)=0.8591
.nodeset v(xch.xtripdac.xrtop27.rb)=0.8460
.nodeset v(xch.xtripdac.xrtop28.rb)=0.8330
.nodeset v(xch.xtripdac.xrtop29.rb)=0.8199
.nodeset v(xch.xtripdac.xrtop30.rb)=0.8069
.nodeset v(xch.xtripdac.xrtop31.rb)=0.7938
.nodeset v(xch.xtripdac.xrtop32.rb)=0.7808
.nodeset v(xch.xtripdac.xrtop33.rb)=0.7678
.nodeset v(xch.xtripdac.xrtop34.rb)=0.7547
.nodeset v(xch.xtripdac.xrtop35.rb)=0.7417
.nodeset v(xch.xtripdac.xrtop36.rb)=0.7286
.nodeset v(xch.xtripdac.xrtop37.rb)=0.7156
.nodeset v(xch.xtripdac.xrtop38.rb)=0.7025
.nodeset v(xch.xtripdac.xrtop39.rb)=0.6895
.nodeset v(xch.xtripdac.xrtop40.rb)=0.6764
.nodeset v(xch.xtripdac.xrtop41.rb)=0.6634
.nodeset v(xch.xtripdac.xrtop42.rb)=0.6503
.nodeset v(xch.xtripdac.xrtop43.rb)=0.6373
.nodeset v(xch.xtripdac.xrtop44.rb)=0.6242
.nodeset v(xch.xtripdac.xrtop45.rb)=0.6112
.nodeset v(xch.xtripdac.xrtop46.rb)=0.5981
