* operating point of the core in the channel at tt, 27 C, 1.80 V, TRIM 16, TRIP 8, without its logic and selected nodes, typed out by scripts/nodeset.py
.nodeset v(xcore.d1)=0.5971
.nodeset v(xcore.d2)=0.6000
.nodeset v(xcore.f1)=0.8508
.nodeset v(xcore.f2)=0.8508
.nodeset v(xcore.f3)=0.8508
.nodeset v(xcore.g)=0.8508
.nodeset v(xcore.m1b)=0.1190
.nodeset v(xcore.m1c)=0.0507
.nodeset v(xcore.m2b)=0.2143
.nodeset v(xcore.m2c)=0.1461
.nodeset v(xcore.m2d)=0.0956
.nodeset v(xcore.m2e)=0.0536
.nodeset v(xcore.m2f)=0.0170
.nodeset v(xcore.nb)=0.5567
.nodeset v(xcore.pg)={vdd-0.6106}
.nodeset v(xcore.pu1)={vdd-0.0056}
.nodeset v(xcore.pu2)={vdd-0.0116}
.nodeset v(xcore.pu3)={vdd-0.0184}
.nodeset v(xcore.pu4)={vdd-0.0259}
.nodeset v(xcore.pu5)={vdd-0.0346}
.nodeset v(xcore.pu6)={vdd-0.0448}
.nodeset v(xcore.pu7)={vdd-0.0573}
.nodeset v(xcore.pu8)={vdd-0.0738}
.nodeset v(xcore.pu9)={vdd-0.0990}
.nodeset v(xcore.rdyb)=0.0000
.nodeset v(xcore.rdycap)={vdd-0.0000}
.nodeset v(xcore.sc)={vdd-0.2546}
.nodeset v(xcore.sense)=0.0001
.nodeset v(xcore.sg)={vdd-0.2527}
.nodeset v(xcore.sn)={vdd-0.2027}
.nodeset v(xcore.sp1)={vdd-0.2002}
.nodeset v(xcore.sp2)={vdd-0.1981}
.nodeset v(xcore.st)={vdd-0.0000}
.nodeset v(xcore.vcn)={vdd-0.6143}
.nodeset v(xcore.vcp)={vdd-0.7896}
.nodeset v(xcore.xrf1.rb)=0.8508
.nodeset v(xcore.xrf2.rb)=0.8508
.nodeset v(xcore.xrf3.rb)=0.8508
.nodeset v(xcore.xrf4.rb)=0.8508
