.subckt slivet_gain vdd vss vref vtemp vamp ib trim0 trim1 trim2 trim3 trim4

* bias split
XMd1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.6, gm/gds 286, vgs 0.62 at 0.25 uA/um
XMd2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.6 at 0.25 uA/um
XMn1 pbias ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of ib, gm/id 17.6 at 0.25 uA/um
XMp0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 8.7, gm/gds 234, vsg 0.67 at 0.25 uA/um (0.77 at -40 C)
XMp1a ibamp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, ib to the amplifier; gm/id 8.7 at 0.25 uA/um
XMp1b ibamp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 8.7 at 0.25 uA/um
XMp2a ibbuf pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, ib to the follower; gm/id 8.7 at 0.25 uA/um
XMp2b ibbuf pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 8.7 at 0.25 uA/um

* amplifier
Xamp vdd vss vtemp fb vamp ibamp vdd slivet_ota

* rf, 12 units of 150 kohm, and rg, 3 units, for a gain of 5
* 150 kohm units because at ff 150 C a 1 Mohm load halved the gain of the output stage
XRf1 vamp rf1 vss sky130_fd_pr__res_high_po w=0.35 l=149.56
XRf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=149.56
XRf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=149.56
XRf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=149.56
XRf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=149.56
XRf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=149.56
XRf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=149.56
XRf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=149.56
XRf9 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=149.56
XRf10 rf9 rf10 vss sky130_fd_pr__res_high_po w=0.35 l=149.56
XRf11 rf10 rf11 vss sky130_fd_pr__res_high_po w=0.35 l=149.56
XRf12 rf11 fb vss sky130_fd_pr__res_high_po w=0.35 l=149.56

XRg1 fb rg1 vss sky130_fd_pr__res_high_po w=0.35 l=149.56
XRg2 rg1 rg2 vss sky130_fd_pr__res_high_po w=0.35 l=149.56
XRg3 rg2 vofs vss sky130_fd_pr__res_high_po w=0.35 l=149.56

* offset tap and its follower
Xdiv vdd vss vref tap vofs trim0 trim1 trim2 trim3 trim4 slivet_gain_trimdiv
Xbuf vdd vss tap vofs vofs ibbuf vdd slivet_ota

.ends slivet_gain

* trim divider, typed out by scripts/trimdiv.py
.subckt slivet_gain_trimdiv vdd vss vref tap well trim0 trim1 trim2 trim3 trim4

* top end, 7 x 47.84 kohm
XRtop0 vref top1 vss sky130_fd_pr__res_high_po w=0.35 l=47.04
XRtop1 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=47.04
XRtop2 top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=47.04
XRtop3 top3 top4 vss sky130_fd_pr__res_high_po w=0.35 l=47.04
XRtop4 top4 top5 vss sky130_fd_pr__res_high_po w=0.35 l=47.04
XRtop5 top5 top6 vss sky130_fd_pr__res_high_po w=0.35 l=47.04
XRtop6 top6 tap0 vss sky130_fd_pr__res_high_po w=0.35 l=47.04

* steps, 0.619 kohm
XRstep0 tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep1 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep2 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep3 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep4 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep5 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep6 tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep7 tap7 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep8 tap8 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep9 tap9 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep10 tap10 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep11 tap11 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep12 tap12 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep13 tap13 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep14 tap14 tap15 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep15 tap15 tap16 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep16 tap16 tap17 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep17 tap17 tap18 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep18 tap18 tap19 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep19 tap19 tap20 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep20 tap20 tap21 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep21 tap21 tap22 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep22 tap22 tap23 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep23 tap23 tap24 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep24 tap24 tap25 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep25 tap25 tap26 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep26 tap26 tap27 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep27 tap27 tap28 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep28 tap28 tap29 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep29 tap29 tap30 vss sky130_fd_pr__res_high_po w=1.41 l=1.48
XRstep30 tap30 tap31 vss sky130_fd_pr__res_high_po w=1.41 l=1.48

* bottom end, 17 x 49.76 kohm
XRbottom0 tap31 bottom1 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom1 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom2 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom3 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom4 bottom4 bottom5 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom5 bottom5 bottom6 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom6 bottom6 bottom7 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom7 bottom7 bottom8 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom8 bottom8 bottom9 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom9 bottom9 bottom10 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom10 bottom10 bottom11 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom11 bottom11 bottom12 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom12 bottom12 bottom13 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom13 bottom13 bottom14 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom14 bottom14 bottom15 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom15 bottom15 bottom16 vss sky130_fd_pr__res_high_po w=0.35 l=48.97
XRbottom16 bottom16 vss vss sky130_fd_pr__res_high_po w=0.35 l=48.97

* trim complements
XMinv0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static only, vt 0.99 at l 0.5, 27 C keeps leakage low at 150 C
XMinv0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, vt 0.62 at l 0.5, 27 C
XMinv1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static only, vt 0.99 at l 0.5, 27 C keeps leakage low at 150 C
XMinv1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, vt 0.62 at l 0.5, 27 C
XMinv2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static only, vt 0.99 at l 0.5, 27 C keeps leakage low at 150 C
XMinv2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, vt 0.62 at l 0.5, 27 C
XMinv3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static only, vt 0.99 at l 0.5, 27 C keeps leakage low at 150 C
XMinv3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, vt 0.62 at l 0.5, 27 C
XMinv4p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static only, vt 0.99 at l 0.5, 27 C keeps leakage low at 150 C
XMinv4n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static only, vt 0.62 at l 0.5, 27 C

* tree level 0
* pmos only, with the well on vofs: an nmos switch leaked 6 nA out of the taps at 150 C through its drain junctions
XMp0_0 sel0_0 trim0 tap0 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_1 sel0_0 trimb0 tap1 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_2 sel0_1 trim0 tap2 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_3 sel0_1 trimb0 tap3 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_4 sel0_2 trim0 tap4 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_5 sel0_2 trimb0 tap5 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_6 sel0_3 trim0 tap6 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_7 sel0_3 trimb0 tap7 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_8 sel0_4 trim0 tap8 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_9 sel0_4 trimb0 tap9 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_10 sel0_5 trim0 tap10 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_11 sel0_5 trimb0 tap11 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_12 sel0_6 trim0 tap12 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_13 sel0_6 trimb0 tap13 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_14 sel0_7 trim0 tap14 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_15 sel0_7 trimb0 tap15 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_16 sel0_8 trim0 tap16 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_17 sel0_8 trimb0 tap17 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_18 sel0_9 trim0 tap18 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_19 sel0_9 trimb0 tap19 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_20 sel0_10 trim0 tap20 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_21 sel0_10 trimb0 tap21 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_22 sel0_11 trim0 tap22 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_23 sel0_11 trimb0 tap23 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_24 sel0_12 trim0 tap24 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_25 sel0_12 trimb0 tap25 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_26 sel0_13 trim0 tap26 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_27 sel0_13 trimb0 tap27 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_28 sel0_14 trim0 tap28 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_29 sel0_14 trimb0 tap29 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_30 sel0_15 trim0 tap30 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp0_31 sel0_15 trimb0 tap31 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap

* tree level 1
XMp1_0 sel1_0 trim1 sel0_0 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_1 sel1_0 trimb1 sel0_1 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_2 sel1_1 trim1 sel0_2 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_3 sel1_1 trimb1 sel0_3 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_4 sel1_2 trim1 sel0_4 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_5 sel1_2 trimb1 sel0_5 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_6 sel1_3 trim1 sel0_6 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_7 sel1_3 trimb1 sel0_7 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_8 sel1_4 trim1 sel0_8 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_9 sel1_4 trimb1 sel0_9 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_10 sel1_5 trim1 sel0_10 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_11 sel1_5 trimb1 sel0_11 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_12 sel1_6 trim1 sel0_12 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_13 sel1_6 trimb1 sel0_13 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_14 sel1_7 trim1 sel0_14 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp1_15 sel1_7 trimb1 sel0_15 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap

* tree level 2
XMp2_0 sel2_0 trim2 sel1_0 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp2_1 sel2_0 trimb2 sel1_1 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp2_2 sel2_1 trim2 sel1_2 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp2_3 sel2_1 trimb2 sel1_3 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp2_4 sel2_2 trim2 sel1_4 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp2_5 sel2_2 trimb2 sel1_5 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp2_6 sel2_3 trim2 sel1_6 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp2_7 sel2_3 trimb2 sel1_7 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap

* tree level 3
XMp3_0 sel3_0 trim3 sel2_0 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp3_1 sel3_0 trimb3 sel2_1 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp3_2 sel3_1 trim3 sel2_2 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp3_3 sel3_1 trimb3 sel2_3 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap

* tree level 4
XMp4_0 tap trim4 sel3_0 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap
XMp4_1 tap trimb4 sel3_1 well sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only; vt 0.49 at l 0.35, -40 C leaves 0.3 V of drive from a 0.8 V tap

.ends slivet_gain_trimdiv
