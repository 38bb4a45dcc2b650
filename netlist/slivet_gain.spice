.subckt slivet_gain vdd vss vref vtemp vamp ib trim0 trim1 trim2 trim3 trim4

* both amplifier outputs rejoin their loads here, where the loop bench opens them
Xstage vdd vss vref vtemp vamp vamp vofs vofs ib trim0 trim1 trim2 trim3 trim4 slivet_gain_stage

.ends slivet_gain

.subckt slivet_gain_stage vdd vss vref vtemp drive vamp follow vofs ib trim0 trim1 trim2 trim3 trim4

* bias split
XMd1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.3, vgs 0.62 at 0.25 uA/um, L 4, 27 C
XMd2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.3, gm/gds 286 at 0.25 uA/um
XMn1a ibamp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, ib out of the amplifier's bias diode
XMn1b ibamp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.3 at 0.25 uA/um
XMn2a ibbuf ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, ib out of the follower's bias diode
XMn2b ibbuf ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 17.3 at 0.25 uA/um

* amplifier
Xamp vdd vss vtemp fb drive ibamp slivet_ota

* rf, 13 units of 250 kohm, and rg, 5 units, for a gain of 3.6
XRf1 vamp rf1 vss sky130_fd_pr__res_high_po w=0.35 l=249.92 $ 250 kohm units: 4.5 mohm in all loads vamp with 0.3 uA at most
XRf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRf9 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRf10 rf9 rf10 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRf11 rf10 rf11 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRf12 rf11 rf12 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRf13 rf12 fb vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XCf vamp fb sky130_fd_pr__cap_mim_m3_1 w=49.5 l=49.5 $ 4.9 pf across 3.25 mohm: the stage's pole at 10 kHz

XRg1 fb rg1 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRg2 rg1 rg2 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRg3 rg2 rg3 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRg4 rg3 rg4 vss sky130_fd_pr__res_high_po w=0.35 l=249.92
XRg5 rg4 vofs vss sky130_fd_pr__res_high_po w=0.35 l=249.92

* offset tap and its follower
Xdiv vdd vss vref tap vofs trim0 trim1 trim2 trim3 trim4 slivet_gain_trimdiv
* the follower's m6 works at vds = vofs, 52 to 76 mV, at the edge of triode at 27 C and in it at 150 C, where its stage gain falls to 1 or 2
* the loop still keeps 44 dB or more, and the follower's error moves by 0.13 mV at most from -40 to 150 C
Xbuf vdd vss tap vofs follow ibbuf slivet_ota
XCtap tap vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf holds the tap still at the follower's crossover, where the pair's input capacitance kicks it: without it the margin falls from 60 to 56 deg

.ends slivet_gain_stage

* trim divider, typed out by scripts/trimdiv.py
.subckt slivet_gain_trimdiv vdd vss vref tap well trim0 trim1 trim2 trim3 trim4

* top end, 11 x 51.11 kohm
XRtop0 vref top1 vss sky130_fd_pr__res_high_po w=0.35 l=50.32
XRtop1 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=50.32
XRtop2 top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=50.32
XRtop3 top3 top4 vss sky130_fd_pr__res_high_po w=0.35 l=50.32
XRtop4 top4 top5 vss sky130_fd_pr__res_high_po w=0.35 l=50.32
XRtop5 top5 top6 vss sky130_fd_pr__res_high_po w=0.35 l=50.32
XRtop6 top6 top7 vss sky130_fd_pr__res_high_po w=0.35 l=50.32
XRtop7 top7 top8 vss sky130_fd_pr__res_high_po w=0.35 l=50.32
XRtop8 top8 top9 vss sky130_fd_pr__res_high_po w=0.35 l=50.32
XRtop9 top9 top10 vss sky130_fd_pr__res_high_po w=0.35 l=50.32
XRtop10 top10 tap0 vss sky130_fd_pr__res_high_po w=0.35 l=50.32

* steps, 0.382 kohm
* wide and short so that the head, which has no temperature coefficient, is a fifth of each step
XRstep0 tap0 tap1 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep1 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep2 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep3 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep4 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep5 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep6 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep7 tap7 tap8 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep8 tap8 tap9 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep9 tap9 tap10 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep10 tap10 tap11 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep11 tap11 tap12 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep12 tap12 tap13 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep13 tap13 tap14 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep14 tap14 tap15 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep15 tap15 tap16 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep16 tap16 tap17 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep17 tap17 tap18 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep18 tap18 tap19 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep19 tap19 tap20 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep20 tap20 tap21 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep21 tap21 tap22 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep22 tap22 tap23 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep23 tap23 tap24 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep24 tap24 tap25 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep25 tap25 tap26 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep26 tap26 tap27 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep27 tap27 tap28 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep28 tap28 tap29 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep29 tap29 tap30 vss sky130_fd_pr__res_high_po w=5.73 l=5.45
XRstep30 tap30 tap31 vss sky130_fd_pr__res_high_po w=5.73 l=5.45

* bottom end, 1 x 25.97 kohm
XRbottom0 tap31 vss vss sky130_fd_pr__res_high_po w=0.35 l=25.09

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
* nmos in an isolated p-well on vofs, in deep n-well: with the well on vss their drain junctions pulled the taps down 0.15 mV at 150 C
XMn0_0 sel0_0 trimb0 tap0 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_1 sel0_0 trim0 tap1 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_2 sel0_1 trimb0 tap2 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_3 sel0_1 trim0 tap3 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_4 sel0_2 trimb0 tap4 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_5 sel0_2 trim0 tap5 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_6 sel0_3 trimb0 tap6 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_7 sel0_3 trim0 tap7 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_8 sel0_4 trimb0 tap8 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_9 sel0_4 trim0 tap9 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_10 sel0_5 trimb0 tap10 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_11 sel0_5 trim0 tap11 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_12 sel0_6 trimb0 tap12 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_13 sel0_6 trim0 tap13 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_14 sel0_7 trimb0 tap14 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_15 sel0_7 trim0 tap15 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_16 sel0_8 trimb0 tap16 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_17 sel0_8 trim0 tap17 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_18 sel0_9 trimb0 tap18 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_19 sel0_9 trim0 tap19 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_20 sel0_10 trimb0 tap20 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_21 sel0_10 trim0 tap21 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_22 sel0_11 trimb0 tap22 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_23 sel0_11 trim0 tap23 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_24 sel0_12 trimb0 tap24 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_25 sel0_12 trim0 tap25 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_26 sel0_13 trimb0 tap26 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_27 sel0_13 trim0 tap27 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_28 sel0_14 trimb0 tap28 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_29 sel0_14 trim0 tap29 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_30 sel0_15 trimb0 tap30 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn0_31 sel0_15 trim0 tap31 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V

* tree level 1
XMn1_0 sel1_0 trimb1 sel0_0 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_1 sel1_0 trim1 sel0_1 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_2 sel1_1 trimb1 sel0_2 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_3 sel1_1 trim1 sel0_3 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_4 sel1_2 trimb1 sel0_4 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_5 sel1_2 trim1 sel0_5 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_6 sel1_3 trimb1 sel0_6 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_7 sel1_3 trim1 sel0_7 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_8 sel1_4 trimb1 sel0_8 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_9 sel1_4 trim1 sel0_9 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_10 sel1_5 trimb1 sel0_10 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_11 sel1_5 trim1 sel0_11 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_12 sel1_6 trimb1 sel0_12 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_13 sel1_6 trim1 sel0_13 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_14 sel1_7 trimb1 sel0_14 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn1_15 sel1_7 trim1 sel0_15 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V

* tree level 2
XMn2_0 sel2_0 trimb2 sel1_0 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn2_1 sel2_0 trim2 sel1_1 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn2_2 sel2_1 trimb2 sel1_2 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn2_3 sel2_1 trim2 sel1_3 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn2_4 sel2_2 trimb2 sel1_4 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn2_5 sel2_2 trim2 sel1_5 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn2_6 sel2_3 trimb2 sel1_6 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn2_7 sel2_3 trim2 sel1_7 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V

* tree level 3
XMn3_0 sel3_0 trimb3 sel2_0 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn3_1 sel3_0 trim3 sel2_1 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn3_2 sel3_1 trimb3 sel2_2 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn3_3 sel3_1 trim3 sel2_3 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V

* tree level 4
XMn4_0 tap trimb4 sel3_0 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V
XMn4_1 tap trim4 sel3_1 well sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load only; vt 0.69 at l 0.5, -40 C leaves 0.8 V of drive at 1.62 V

.ends slivet_gain_trimdiv
