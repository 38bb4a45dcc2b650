.subckt slivet_gain vdd vss vref vtemp vamp ib trim0 trim1 trim2 trim3 trim4

* bias split
XMd1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn1 pbias ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1a ibamp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1b ibamp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2a ibbuf pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2b ibbuf pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier
Xamp vdd vss vtemp fb vamp ibamp vdd slivet_ota

* rf, 9 units
XRf1 vamp rf1 vss sky130_fd_pr__res_high_po w=0.35 l=159.85
XRf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=159.85
XRf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=159.85
XRf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=159.85
XRf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=159.85
XRf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=159.85
XRf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=159.85
XRf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=159.85
XRf9 rf8 fb vss sky130_fd_pr__res_high_po w=0.35 l=159.85

* rg, 5 units
XRg1 fb rg1 vss sky130_fd_pr__res_high_po w=0.35 l=159.85
XRg2 rg1 rg2 vss sky130_fd_pr__res_high_po w=0.35 l=159.85
XRg3 rg2 rg3 vss sky130_fd_pr__res_high_po w=0.35 l=159.85
XRg4 rg3 rg4 vss sky130_fd_pr__res_high_po w=0.35 l=159.85
XRg5 rg4 vofs vss sky130_fd_pr__res_high_po w=0.35 l=159.85

* offset tap and its buffer
Xdiv vdd vss vref tap trim0 trim1 trim2 trim3 trim4 slivet_gain_trimdiv
Xbuf vdd vss tap vofs vofs ibbuf vdd slivet_ota

.ends slivet_gain

* trim divider, typed out by scripts/trimdiv.py
.subckt slivet_gain_trimdiv vdd vss vref tap trim0 trim1 trim2 trim3 trim4

* top end, 9 x 50.43 kohm
XRtop0 vref top1 vss sky130_fd_pr__res_high_po w=0.35 l=49.64
XRtop1 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=49.64
XRtop2 top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=49.64
XRtop3 top3 top4 vss sky130_fd_pr__res_high_po w=0.35 l=49.64
XRtop4 top4 top5 vss sky130_fd_pr__res_high_po w=0.35 l=49.64
XRtop5 top5 top6 vss sky130_fd_pr__res_high_po w=0.35 l=49.64
XRtop6 top6 top7 vss sky130_fd_pr__res_high_po w=0.35 l=49.64
XRtop7 top7 top8 vss sky130_fd_pr__res_high_po w=0.35 l=49.64
XRtop8 top8 tap0 vss sky130_fd_pr__res_high_po w=0.35 l=49.64

* steps, 1.32 kohm
XRstep0 tap0 tap1 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep1 tap1 tap2 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep2 tap2 tap3 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep3 tap3 tap4 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep4 tap4 tap5 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep5 tap5 tap6 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep6 tap6 tap7 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep7 tap7 tap8 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep8 tap8 tap9 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep9 tap9 tap10 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep10 tap10 tap11 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep11 tap11 tap12 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep12 tap12 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep13 tap13 tap14 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep14 tap14 tap15 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep15 tap15 tap16 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep16 tap16 tap17 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep17 tap17 tap18 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep18 tap18 tap19 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep19 tap19 tap20 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep20 tap20 tap21 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep21 tap21 tap22 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep22 tap22 tap23 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep23 tap23 tap24 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep24 tap24 tap25 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep25 tap25 tap26 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep26 tap26 tap27 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep27 tap27 tap28 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep28 tap28 tap29 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep29 tap29 tap30 vss sky130_fd_pr__res_high_po w=1.41 l=4.52
XRstep30 tap30 tap31 vss sky130_fd_pr__res_high_po w=1.41 l=4.52

* bottom end, 14 x 50.37 kohm
XRbottom0 tap31 bottom1 vss sky130_fd_pr__res_high_po w=0.35 l=49.58
XRbottom1 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.35 l=49.58
XRbottom2 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=0.35 l=49.58
XRbottom3 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=0.35 l=49.58
XRbottom4 bottom4 bottom5 vss sky130_fd_pr__res_high_po w=0.35 l=49.58
XRbottom5 bottom5 bottom6 vss sky130_fd_pr__res_high_po w=0.35 l=49.58
XRbottom6 bottom6 bottom7 vss sky130_fd_pr__res_high_po w=0.35 l=49.58
XRbottom7 bottom7 bottom8 vss sky130_fd_pr__res_high_po w=0.35 l=49.58
XRbottom8 bottom8 bottom9 vss sky130_fd_pr__res_high_po w=0.35 l=49.58
XRbottom9 bottom9 bottom10 vss sky130_fd_pr__res_high_po w=0.35 l=49.58
XRbottom10 bottom10 bottom11 vss sky130_fd_pr__res_high_po w=0.35 l=49.58
XRbottom11 bottom11 bottom12 vss sky130_fd_pr__res_high_po w=0.35 l=49.58
XRbottom12 bottom12 bottom13 vss sky130_fd_pr__res_high_po w=0.35 l=49.58
XRbottom13 bottom13 vss vss sky130_fd_pr__res_high_po w=0.35 l=49.58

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
XMn0_0 sel0_0 trimb0 tap0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_0 sel0_0 trim0 tap0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_1 sel0_0 trim0 tap1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_1 sel0_0 trimb0 tap1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_2 sel0_1 trimb0 tap2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_2 sel0_1 trim0 tap2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_3 sel0_1 trim0 tap3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_3 sel0_1 trimb0 tap3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_4 sel0_2 trimb0 tap4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_4 sel0_2 trim0 tap4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_5 sel0_2 trim0 tap5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_5 sel0_2 trimb0 tap5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_6 sel0_3 trimb0 tap6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_6 sel0_3 trim0 tap6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_7 sel0_3 trim0 tap7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_7 sel0_3 trimb0 tap7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_8 sel0_4 trimb0 tap8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_8 sel0_4 trim0 tap8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_9 sel0_4 trim0 tap9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_9 sel0_4 trimb0 tap9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_10 sel0_5 trimb0 tap10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_10 sel0_5 trim0 tap10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_11 sel0_5 trim0 tap11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_11 sel0_5 trimb0 tap11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_12 sel0_6 trimb0 tap12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_12 sel0_6 trim0 tap12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_13 sel0_6 trim0 tap13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_13 sel0_6 trimb0 tap13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_14 sel0_7 trimb0 tap14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_14 sel0_7 trim0 tap14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_15 sel0_7 trim0 tap15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_15 sel0_7 trimb0 tap15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_16 sel0_8 trimb0 tap16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_16 sel0_8 trim0 tap16 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_17 sel0_8 trim0 tap17 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_17 sel0_8 trimb0 tap17 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_18 sel0_9 trimb0 tap18 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_18 sel0_9 trim0 tap18 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_19 sel0_9 trim0 tap19 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_19 sel0_9 trimb0 tap19 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_20 sel0_10 trimb0 tap20 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_20 sel0_10 trim0 tap20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_21 sel0_10 trim0 tap21 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_21 sel0_10 trimb0 tap21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_22 sel0_11 trimb0 tap22 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_22 sel0_11 trim0 tap22 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_23 sel0_11 trim0 tap23 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_23 sel0_11 trimb0 tap23 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_24 sel0_12 trimb0 tap24 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_24 sel0_12 trim0 tap24 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_25 sel0_12 trim0 tap25 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_25 sel0_12 trimb0 tap25 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_26 sel0_13 trimb0 tap26 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_26 sel0_13 trim0 tap26 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_27 sel0_13 trim0 tap27 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_27 sel0_13 trimb0 tap27 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_28 sel0_14 trimb0 tap28 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_28 sel0_14 trim0 tap28 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_29 sel0_14 trim0 tap29 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_29 sel0_14 trimb0 tap29 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_30 sel0_15 trimb0 tap30 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_30 sel0_15 trim0 tap30 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn0_31 sel0_15 trim0 tap31 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp0_31 sel0_15 trimb0 tap31 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C

* tree level 1
XMn1_0 sel1_0 trimb1 sel0_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_0 sel1_0 trim1 sel0_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_1 sel1_0 trim1 sel0_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_1 sel1_0 trimb1 sel0_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_2 sel1_1 trimb1 sel0_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_2 sel1_1 trim1 sel0_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_3 sel1_1 trim1 sel0_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_3 sel1_1 trimb1 sel0_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_4 sel1_2 trimb1 sel0_4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_4 sel1_2 trim1 sel0_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_5 sel1_2 trim1 sel0_5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_5 sel1_2 trimb1 sel0_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_6 sel1_3 trimb1 sel0_6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_6 sel1_3 trim1 sel0_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_7 sel1_3 trim1 sel0_7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_7 sel1_3 trimb1 sel0_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_8 sel1_4 trimb1 sel0_8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_8 sel1_4 trim1 sel0_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_9 sel1_4 trim1 sel0_9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_9 sel1_4 trimb1 sel0_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_10 sel1_5 trimb1 sel0_10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_10 sel1_5 trim1 sel0_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_11 sel1_5 trim1 sel0_11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_11 sel1_5 trimb1 sel0_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_12 sel1_6 trimb1 sel0_12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_12 sel1_6 trim1 sel0_12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_13 sel1_6 trim1 sel0_13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_13 sel1_6 trimb1 sel0_13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_14 sel1_7 trimb1 sel0_14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_14 sel1_7 trim1 sel0_14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn1_15 sel1_7 trim1 sel0_15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp1_15 sel1_7 trimb1 sel0_15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C

* tree level 2
XMn2_0 sel2_0 trimb2 sel1_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp2_0 sel2_0 trim2 sel1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn2_1 sel2_0 trim2 sel1_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp2_1 sel2_0 trimb2 sel1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn2_2 sel2_1 trimb2 sel1_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp2_2 sel2_1 trim2 sel1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn2_3 sel2_1 trim2 sel1_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp2_3 sel2_1 trimb2 sel1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn2_4 sel2_2 trimb2 sel1_4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp2_4 sel2_2 trim2 sel1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn2_5 sel2_2 trim2 sel1_5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp2_5 sel2_2 trimb2 sel1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn2_6 sel2_3 trimb2 sel1_6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp2_6 sel2_3 trim2 sel1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn2_7 sel2_3 trim2 sel1_7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp2_7 sel2_3 trimb2 sel1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C

* tree level 3
XMn3_0 sel3_0 trimb3 sel2_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp3_0 sel3_0 trim3 sel2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn3_1 sel3_0 trim3 sel2_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp3_1 sel3_0 trimb3 sel2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn3_2 sel3_1 trimb3 sel2_2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp3_2 sel3_1 trim3 sel2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn3_3 sel3_1 trim3 sel2_3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp3_3 sel3_1 trimb3 sel2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C

* tree level 4
XMn4_0 tap trimb4 sel3_0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp4_0 tap trim4 sel3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C
XMn4_1 tap trim4 sel3_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.73 at l 0.15, 27 C
XMp4_1 tap trimb4 sel3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate load only, vt 0.35 at l 0.35, 27 C

.ends slivet_gain_trimdiv
